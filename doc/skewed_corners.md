# xo32k at the skewed process corners

The balance servo holds XOUT's mean at VCORE/2 by moving MP's n-well (BP) between VSS and VDD18.
The locked corners (tt, ss_cold, ff_hot) move both devices the same way, but sf and fs move the
nFET and the pFET against each other, so they decide whether BP's range is enough. Finding 37 of
the design review expected that it is not. We ran the schematic of xo_top at sf and fs at -20 C
and 85 C to see where BP rails, which device leaves saturation and which rows miss. Nothing in
the committed configuration, benches or design was changed.

## Method

The XIN preset and the faster VH diodes came after these runs (doc/startup.md). They leave the
zero-amplitude point of the locked corners where it was (op bench on a051390), and the skewed
corners were not run again. Every run was made on commit 70eb993 in a detached worktree, after
`.venv/bin/python -m dromo.build --out build spice`. The sign-off configuration and its limits were
copied to build/scratch/skew/, with the copy's include pointed at the copied limits and these four
corners added. The crystal parameters are the locked corners' own (xtal_rm 35e3, xtal_cm 3.0e-15,
xtal_c0 1.35e-12, xtal_cl 6.0e-12, xtal_cpin 1.0e-12).

| Corner | Process | VDD | VDD18 | Temperature | R and C | 3 UT |
|---|---|---|---|---|---|---|
| sf_cold | sf | 0.3 V | 1.62 V | -20 C | high | 65.4 mV |
| sf_hot | sf | 0.3 V | 1.98 V | 85 C | low | 92.6 mV |
| fs_cold | fs | 0.3 V | 1.62 V | -20 C | high | 65.4 mV |
| fs_hot | fs | 0.3 V | 1.98 V | 85 C | low | 92.6 mV |

`signoff validate` accepted the copy, and the runs' decks load the kit's sf and fs model corners.
Each run below is named by its bench and stands for

    signoff sim build/scratch/skew/xo32k.toml BENCH --schematic --corner CORNER --samples 0 \
        --out build/scratch/skew/BENCH_CORNER -j 1

from the worktree's root, with no more than three runs at a time. The committed benches op, zin,
gm and powerup ran as they are. Four scratch benches were registered in the copied configuration
only:

- **op_vds** is benches/op.sp with the drain-source voltage of one finger of MN, MP, MFN and MFP
  printed after the operating point, and `show m : vds vgs id` written to a file for all 884
  MOSFETs of xo_top.
- **op_force** is the op bench with an ideal source on BP, stepped from -0.4 V to 2.6 V in
  0.1 V steps, each step an operating point. It tells us where BP would have to sit for XOUT to
  reach VCORE/2.
- **steady_skew** runs benches/steady.py unchanged, except that where tests/cases holds no kept
  start for the corner the search starts from the zero-amplitude point, as
  `python -m dromo.kept CORNER --fresh` does. The committed steady bench exits at every skewed
  corner with `KeptError: no kept start for sf_cold` (and likewise for the others), after about
  90 s. The line bench fails in the same way.
- **line_skew** is the same wrapper around benches/line.py.

The steady searches ran under reltol 1e-4, because the bench loosens it at ss_cold only. The
reference op run at tt (`op`, corner tt) gave BP 0.765 V and XOUT 1.2 mV above VCORE/2, as
expected.

For the trim estimate, MP's finger count in dromo/design.py was changed in the scratch worktree
only, and each netlist was built into its own folder (`dromo.build --out build/scratch/skew/mpN`)
and run with the op bench through a copy of the scratch configuration. Widths of 30 to 2700 um
were tried against the design's 900 um.

## Results

XOUT's offset at the operating point is the op bench's trip_error_mv. At the search's last state
it is XOUT's mean less half of VCORE's mean. MN's Vds is XOUT's mean and MP's is VCORE's mean less
XOUT's. The last state of each search is where it stopped, not a steady point. At sf_cold and
sf_hot XIN's side run still stood 108 and 72 mV below XIN's preset there.

A row with no figure fails as not measured. The supply_current row applies at tt only and
vdd18_absent_current at tt and ff_hot only, so the figures for those rows below are for
comparison only. duty_cycle has no figure anywhere, because the squarer is not built.

### sf_cold

| Figure | Value | Run | Limit | Result |
|---|---|---|---|---|
| BP at the op | 9.2 mV | op | 100 mV from either rail | railed at VSS |
| XOUT offset at the op | -41.4 mV | op | | |
| VCORE and BN at the op | 0.277 V and 0.372 V | op | | |
| MN and MP Vds at the op | 96.9 and 179.8 mV | op_vds | 65.4 mV | both above |
| BP at the last state | 7.6 mV | steady_skew | | railed at VSS |
| XOUT offset at the last state | -117.1 mV | steady_skew | | |
| VCORE and BN at the last state | 285.9 and 348.0 mV | steady_skew | | |
| MN and MP Vds at the last state | 25.9 and 260.0 mV | steady_skew | 65.4 mV | MN below |
| rneg_ratio | 7.74 | zin | at least 5 | met |
| gm_boost | no figure | gm | at least 1.2 | not measured |
| i_vdd_na | 4.8e-5 nA | powerup | at most 30 nA | met |
| swing_mvpp | no figure | steady_skew | 100 to 250 mV | not measured |
| i_total_na | no figure | steady_skew | at most 30 nA | not measured |
| line_ppm_v | no figure | line_skew | at most 50 ppm/V | not measured |
| loop_damping | no figure | steady_skew | at least 0.3 | not measured |

The gm bench bisects its own BP source over 0 to VDD18, and with the source at 0 V XOUT was
still 24.5 mV under VDD/2, outside its 5 mV balance test. The search stopped on its bracket test
with Rnet positive at both ends (+1.41 Rm at 12.5 nA and +0.553 Rm at 251 nA). Its last run had
Im 251 nA, 83.0 mV of swing, Rnet/Rm 0.553 and means of XIN 149.1 mV, XOUT 25.9 mV, VH 124.6 mV,
VCORE 285.9 mV, BP 7.6 mV and BN 348.0 mV. The line search at 0.25 V stopped in the same way
(+1.69 Rm at 12.5 nA, +1.14 Rm at 251 nA, 66.2 mV of swing), so the 0.5 V search was not run.

### sf_hot

| Figure | Value | Run | Limit | Result |
|---|---|---|---|---|
| BP at the op | 0.242 V | op | 100 mV from either rail | in range |
| XOUT offset at the op | -0.57 mV | op | | |
| VCORE and BN at the op | 0.146 V and 0.060 V | op | | |
| MN and MP Vds at the op | 72.4 and 73.5 mV | op_vds | 92.6 mV | both below |
| BP at the last state | 85.0 mV | steady_skew | | 85 mV from VSS |
| XOUT offset at the last state | -29.2 mV | steady_skew | | |
| VCORE and BN at the last state | 141.4 and 46.8 mV | steady_skew | | |
| MN and MP Vds at the last state | 41.5 and 99.9 mV | steady_skew | 92.6 mV | MN below |
| rneg_ratio | 7.64 | zin | at least 5 | met |
| gm_boost | 1.094 | gm | at least 1.2 | missed |
| i_vdd_na | 0.048 nA | powerup | at most 30 nA | met |
| swing_mvpp | no figure | steady_skew | 100 to 250 mV | not measured |
| i_total_na | no figure | steady_skew | at most 30 nA | not measured |
| line_ppm_v | no figure | line_skew | at most 50 ppm/V | not measured |
| loop_damping | no figure | steady_skew | at least 0.3 | not measured |

The balance holds here, but VCORE at the start-up point is only 146 mV, under the 6 UT (185 mV)
that both devices need together, so both sit below 3 UT whatever BP does. The search stopped on
its bracket test (+1.15 Rm at 8.93 nA, +0.0139 Rm at 179 nA). Its last run had Im 179 nA,
112.7 mV of swing, Rnet/Rm 0.0139 and means of XIN 107.2 mV, XOUT 41.5 mV, VH 69.5 mV, VCORE
141.4 mV, BP 85.0 mV and BN 46.8 mV. The line search at 0.25 V stopped the same way (+1.16 Rm at
8.93 nA, +0.142 Rm at 179 nA).

### fs_cold

| Figure | Value | Run | Limit | Result |
|---|---|---|---|---|
| BP at the op | 1.484 V | op | 100 mV from either rail | in range, 136 mV under VDD18 |
| XOUT offset at the op | +5.3 mV | op | | |
| VCORE and BN at the op | 0.297 V and 0.393 V | op | | |
| MN and MP Vds at the op | 153.8 and 143.3 mV | op_vds | 65.4 mV | both above |
| BP at the last state | 1.066 V | steady_skew | | in range |
| XOUT offset at the last state | -43.7 mV | steady_skew | | |
| VCORE and BN at the last state | 293.5 and 384.4 mV | steady_skew | | |
| MN and MP Vds at the last state | 103.1 and 190.4 mV | steady_skew | 65.4 mV | both above |
| rneg_ratio | 9.76 | zin | at least 5 | met |
| gm_boost | no figure | gm | at least 1.2 | not measured |
| i_vdd_na | 1.9e-5 nA | powerup | at most 30 nA | met |
| swing_mvpp | no figure | steady_skew | 100 to 250 mV | not measured |
| i_total_na | no figure | steady_skew | at most 30 nA | not measured |
| line_ppm_v | no figure | line_skew | at most 50 ppm/V | not measured |
| loop_damping | no figure | steady_skew | at least 0.3 | not measured |

The gm bench's BP source reached its top at 1.62 V with XOUT still 11.0 mV above VDD/2. The
search used its 24 evaluations without a root. Its last run had Im 219 nA, 254.3 mV of swing,
Rnet/Rm -3.85 and means of XIN 192.2 mV, XOUT 103.1 mV, VH 147.6 mV, VCORE 293.5 mV, BP 1066 mV
and BN 384.4 mV. BP's residual of -626 pA was still pulling it down. The line search at 0.25 V
also ran out of evaluations (Im 238 nA, 213.0 mV, Rnet -2.89 Rm).

### fs_hot

| Figure | Value | Run | Limit | Result |
|---|---|---|---|---|
| BP at the op | 1.961 V | op | 100 mV from either rail | railed at VDD18 |
| XOUT offset at the op | +41.7 mV | op | | |
| VCORE and BN at the op | 0.185 V and 0.072 V | op | | |
| MN and MP Vds at the op | 134.0 and 50.6 mV | op_vds | 92.6 mV | MP below |
| BP at the last state | 1.897 V | steady_skew | | 83 mV under VDD18 |
| XOUT offset at the last state | +29.1 mV | steady_skew | | |
| VCORE and BN at the last state | 190.6 and 62.5 mV | steady_skew | | |
| MN and MP Vds at the last state | 124.4 and 66.2 mV | steady_skew | 92.6 mV | MP below |
| rneg_ratio | 8.01 | zin | at least 5 | met |
| gm_boost | no figure | gm | at least 1.2 | not measured |
| i_vdd_na | 0.017 nA | powerup | at most 30 nA | met |
| swing_mvpp | no figure | steady_skew | 100 to 250 mV | not measured |
| i_total_na | no figure | steady_skew | at most 30 nA | not measured |
| line_ppm_v | no figure | line_skew | at most 50 ppm/V | not measured |
| loop_damping | no figure | steady_skew | at least 0.3 | not measured |

The gm bench's BP source reached 1.979 V with XOUT 52.9 mV above VDD/2. The search used its 24
evaluations without a root. Its last run had Im 173 nA, 222.1 mV of swing, Rnet/Rm -3.18 and
means of XIN 126.5 mV, XOUT 124.4 mV, VH 95.1 mV, VCORE 190.6 mV, BP 1897 mV and BN 62.5 mV, with
the detector's node DA 2.2 nA off balance. The line search at 0.25 V also ran out of evaluations
(Im 167 nA, 203.8 mV, Rnet -2.35 Rm).

### Rows missed

| Row | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|
| rneg_ratio | 7.74, met | 7.64, met | 9.76, met | 8.01, met |
| gm_boost | not measured | 1.094, missed | not measured | not measured |
| swing | not measured | not measured | not measured | not measured |
| duty_cycle | not measured | not measured | not measured | not measured |
| line_sensitivity | not measured | not measured | not measured | not measured |
| loop_damping | not measured | not measured | not measured | not measured |

The stretch row start_at_0v15, which the zin runs also printed, read 0.074 at sf_cold and 0.027 at
fs_cold against at least 1, and 4.52 at sf_hot and 2.22 at fs_hot.

## Devices under 3 UT at zero amplitude

The op_vds runs list every MOSFET whose |Vds| is under 3 UT at the corner's temperature. Most of
them are meant to be there, at tt as well: Rf and the feed pseudo-resistors, the bias resistor's
300 devices in triode, the power switch, the power-good and start-up logic at their rails, the
mirror dummies, the detector's starve device (fully on at zero amplitude) and the detector's
output device, whose node DA rails high at zero amplitude. The header is also under 3 UT at tt
(48.6 mV), at sf_cold (23.3 mV) and at fs_cold (2.8 mV). The rest follow.

| Device | Role | Below 3 UT at | Should it be saturated |
|---|---|---|---|
| MN (XCMN) | Pierce inverter | sf_hot 72.4 mV | yes |
| MP (XCMP) | Pierce inverter | sf_hot 73.5 mV, fs_hot 50.6 mV | yes |
| MFN (XCMFN) | bulk feedback inverter | sf_cold 0.74 mV, sf_hot 1.06 mV | yes |
| MFP (XCMFP) | bulk feedback inverter | fs_cold 0.05 mV, fs_hot 1.34 mV (and tt 19.7 mV) | yes |
| replica (XRMHR) | header's replica | fs_cold 11.1 mV | yes |
| reference sink (XRMRS) | replica servo | sf_cold 16.0 mV | no, VCTRL falls to VSS there as at ss_cold |
| MOB (XMOB) | balance servo output to VSS | sf_cold 9.2 mV | no, BP at VSS |
| MOP (XMOP) | balance servo output to VDD18 | fs_hot 19.5 mV | no, BP at VDD18 |
| BN sink (XRMNK) | BN pull | sf_hot 59.7 mV, fs_hot 72.2 mV | no, BN near VSS with the header throttled |
| MVH1, MVH2 | VCORE/2 diodes | sf_hot 72.9 mV, fs_hot 92.3 mV | diode-connected |
| MOU, XRMRD, XRMNPMREF, XRBMP2, XRMDC | mirror diodes | fs_hot 64 to 90 mV, sf_hot 78.8 mV (XRMRD) | diode-connected |

The feedback inverter sits within a few millivolts of a rail at every skewed corner. Its gain
(feedback_gain of the op bench) is 0.003 to 0.05 there against 1.26 at tt, so the bulk feedback
does almost nothing at those start-up points. A diode-connected device at 2 to 3 UT carries 5 to
12 % less than its saturated mirror output at the same gate voltage, so those mirrors err by that
much at fs_hot.

## Coarse trim, next attempt

BP rails at sf_cold and fs_hot, and rows fail there, so we record what a coarse trim of MP in
switched segments would need. It was not built, and no run simulated it.

### Where BP would have to sit

The op_force runs give XOUT's offset for each forced BP with MP at 900 um. At sf_cold the offset
crosses zero at BP = -0.29 V (2.1 mV at -0.3 V, -12.9 mV at -0.2 V). At fs_hot XOUT was still
13.5 mV high at 2.6 V, falling by 45.9 mV/V, so the crossing lies near 2.9 V. Finding 37 gave
-0.26 V and 2.28 V with MP at 300 um. The search's last states show that the swing moves the
needed level down at fs_cold (BP 1.066 V, still falling) and at fs_hot, which would ease fs_hot
and make sf_cold worse.

### MP width per volt of BP

Where the servo is in range, the op runs over MP's width give BP's shift per doubling of MP.

| Corner | BP shift per doubling of MP | Width factor per volt | Runs |
|---|---|---|---|
| tt | 0.12 to 0.13 V | 200 to 300 | op with MP 30 to 2700 um |
| fs_cold | 0.14 V | about 140 | op with MP 30 to 900 um |
| sf_hot | 0.09 to 0.12 V | 300 to 2000 | op with MP 300 to 2700 um |
| sf_cold | 0.068 V | about 26,000 | op with MP 300 to 1800 um (9.0 mV of offset a doubling), op_force (132 mV/V) |
| fs_hot | 0.22 V | about 25 | op with MP 600 to 1200 um (8.7 mV a doubling), op_force (40.5 mV/V) |

At the railed corners the shift is XOUT's offset change per doubling of MP with BP at the rail,
over the offset change per volt of forced BP.

### fs_hot

MP must shrink by a factor of 15 to 30. The op runs at fs_hot gave these points.

| MP | BP | XOUT offset | VCORE | Run |
|---|---|---|---|---|
| 900 um | 1.961 V | +41.7 mV | 0.185 V | op |
| 120 um | 1.933 V | +13.4 mV | 0.222 V | op, MP 12 fingers |
| 60 um | 1.891 V | +3.8 mV | 0.232 V | op, MP 6 fingers |
| 30 um | 1.719 V | +0.3 mV | 0.236 V | op, MP 3 fingers |

At 30 um both devices have 118 mV of Vds against 92.6 mV. The same 30 um moves the problem to
sf_hot, where BP falls to 23 mV with XOUT 37 mV low. It leaves tt at BP 0.147 V and fs_cold at
0.793 V. One fixed width cannot serve both hot corners, so the trim must switch.

A thermometer-coded MP of four states, each about three times the last, covers this.

- A fixed part of 30 um (3 fingers of 10/0.35 um, one a row).
- Three switched segments of 60, 210 and 600 um (6, 21 and 60 fingers), giving 30, 90, 300 and
  900 um.
- Each segment's source is switched to VCORE by an nfet_01v8 with its gate on VDD18 logic, like
  the header's power switch (two fingers of 5/0.5 um passed 190 nA at 0.05 mV at tt). The largest
  segment must stay under 1 mV of drop at fs_hot's start-up current of about 330 nA.
- The reset state is all segments on, the committed 900 um. The zin runs give rneg_ratio 7.6 to
  9.8 at all four skewed corners in that state, so the oscillator starts before the trim moves.

One step moves BP by about 0.2 V at tt, 0.34 V at fs_hot and 0.11 V at sf_cold. That is well under
the 1.4 V between the comparator's thresholds, so a step cannot carry BP across both of them.
XIN's capacitance changes by about 0.35 pF per 1000 um of MP (zin at sf_cold with MP 300, 900 and
1800 um gave 9.70, 10.01 and 10.22 pF), so the largest step of 600 um shifts the crystal's pull
by about 6 ppm.

### sf_cold

MP segments cannot reach sf_cold. At 0.068 V a doubling, BP = -0.29 V calls for MP 18 times
wider (about 16,000 um) just to bring BP to VSS, and 52 times (about 47,000 um) to leave 100 mV
of range. The op sweep agrees (XOUT's offset rose from -41.4 mV to -32.5 mV between 900 and
1800 um, 9 mV a doubling). That is 1600 to 4700 fingers, about the block's whole area budget, and
the op at 2700 um already failed to converge at sf_cold (op and zin, MP 270 fingers). At zero
amplitude sf_cold meets the 3 UT rule off centre (MN 96.9 mV against 65.4 mV). Whether it still
does in steady oscillation depends on a steady point that the search did not reach. Moving the
ratio from MN's side at sf_cold would cost start-up Gm and was not run.

sf_hot's low Vds is not a balance problem either. Its VCORE of 146 mV at the start-up point is
under 6 UT, so the fix there lies in the regulator's start-up current.

### Comparator on BP

- Two thresholds, 100 mV above VSS (enable the next segment) and 100 mV below VDD18 (disable
  one), the range that finding 32 asks BP to keep. The upper threshold follows VDD18, because
  VDD18 ranges from 1.62 to 1.98 V.
- The window between the thresholds carries the hysteresis. Each threshold adds 10 to 20 mV
  more against BP's ripple at 32.768 kHz.
- A 3-sigma offset of 20 mV is enough, since the thresholds are margins and not the trip point,
  so small input devices serve.
- It is strobed once a decision from VDD18, so it draws no static current beyond its two
  references. Each reference is a tenth of a bias unit into a long diode, together about 0.2 nA
  from VDD18 (hand estimate).
- BP's node holds 2.4 to 3.0 pF (the search's node table), so the strobe's kickback must stay
  under a few millivolts. That calls for a preamplifier or inputs under 5 fF of overlap.

### Clock

A step changes the swing and the swing moves BP's needed level by 0.4 to 0.6 V (finding 37), so
a decision must wait for the regulation loop to settle, which takes seconds at ss_cold. One
decision every 2^17 cycles (4.0 s) fits. We propose dividing CLK by a 17-stage ripple counter on
VDD18. Its first stages set its current at about 1 nA from VDD18 (hand estimate, C·V·f with
10 fF a stage). The counter can be stopped once a decision changes nothing and restarted by PG.
CLK does not exist yet, because the squarer is not built. A relaxation clock on VDD18 from a bias
unit into a MIM array needs no CLK, but it adds a comparator of its own, and its period spreads
with the bias over the corners.

## What was and was not run

Run at all four skewed corners: op, op_vds, zin, gm, powerup, op_force, steady_skew and line_skew,
and the committed steady and line benches, which exit with KeptError. The op bench was run at tt
for reference, at tt and the four skewed corners with MP at 300, 450, 600, 1200, 1800 and
2700 um, and at tt, sf_hot, fs_cold and fs_hot with MP at 30, 60 and 120 um. zin was run at sf_cold with MP at 300, 1800 and 2700 um.

Not run: mismatch samples (--samples 0), extracted netlists, the 0.5 V line searches (the line
bench stops after its first failed search), the envelope, crystal and ripple benches, and any
netlist with switched MP segments, the comparator or its clock. The resized MP runs change the
whole device, not a switched segment. The comparator and counter currents are hand estimates.

The scratch runs took about 89 minutes of processor time and an hour on the clock. The eight
searches took 61 minutes of it (sf runs about 5 minutes each, fs runs 9 to 11 minutes).
