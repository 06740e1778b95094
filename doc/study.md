# Core sizing study

The core is the 4T-2C gm-cell with its bulks as the main knobs. A balance servo holds the
trip point at VCORE/2 by moving the n-well of MP (BP, from VSS to VDD18), and the amplitude
loop throttles the core through the p-well of MN (BN, from VSS to VDD) and the header. Both
bulks are driven through pulls of 100 Mohm. With that scheme the width ratio is set for
ss_cold, and ss_cold start-up is bounded by the capacitance that the core puts on XIN.

| Device | Kind | Size | Drawn as |
|---|---|---|---|
| MN | nfet_01v8_lvt | 2200/1.25 um | 220 fingers of 10 um in four rows, isolated p-well |
| MP | pfet_01v8_lvt | 300/0.35 um | 30 fingers of 10 um, n-well of its own |
| MFN, MFP | nfet_01v8_lvt, pfet_01v8_lvt | 8.4/0.5 and 0.42/0.5 um | unchanged |
| Rf | pfet_01v8_lvt, two in series | 0.42/1.0 um each | unchanged |
| C1, C2 | cap_mim_m3_1 | 8 units of 11 x 11 um, 2.0 pF | unchanged |
| CIN, COUT | cap_mim_m3_1, in xo_top | 3.62 and 10.87 pF at tt | 15 and 39 units of 11 x 11 um on the xo_top schematic (doc/regulator.md) |
| Bulk pulls | in the regulator and servo | 100 Mohm | BN: one bias unit from the switched VDD; BP: the balance servo's output (doc/regulator.md) |

Every figure here comes from `python -m study.tables` on commit 63ce8b5 unless it says otherwise.
The Slow loops table and the Rf figures come from the same command on e6cca9c, where the other
tables came out unchanged. The script writes all of its tables to `doc/study_tables.md`, and the
table names below are its headings. The device data behind the choices is in `doc/devices.md`.

## Method

`study/core.py` runs the schematic of xo_core, with each finger's drain and source geometry
as Magic extracts it, in one ngspice process a corner with gmin at 1e-18 S. The bulks are
pulled from their sources through 100 Mohm. BP's source is set by an ideal high-gain stand-in
for the servo, which puts XOUT at VCORE/2, and where that would need a source outside VSS to
VDD18 it is bisected inside that range; the error left over is printed in each table
("off VCORE/2"). Two one-point `.ac` runs give the cell's full 2 x 2 admittance at 32.768 kHz,
gate-drain overlap included. `dromo.sizing` then adds the 1 pF pin capacitance, the MIM at
its corner value and C0 across the pins, and returns the negative resistance that the motional
branch sees.

The MIM is split 1 to 3 between XIN and XOUT and sized so that the crystal sees its rated
6 pF at the tt steady point (VCORE 0.15 V, BN at VSS). XIN already carries most of the
device capacitance (5.5 to 8 pF at start-up), and the extra capacitance at XOUT keeps gds from
shunting the output at ff_hot.

The coefficient of the simple form, 1.09e11 ohm/S at 12 pF a pin, and the critical Gm of
0.32 uS at tt are held to hand calculations in `tests/test_sizing.py`, and the full-matrix
figure to an `.ac` run on a linear stand-in with a bridging capacitor.

## Fixed bulk levels

With both bulk sources held where the servo puts them at the tt start-up point (BP's at
0.63 V, BN's at VDD), the core reproduces findings 23 and 24 of the design review on our own
sizes.

- At tt and VCORE 0.15 V it draws 22.4 nA with XOUT 14 mV below VCORE/2, so the core alone
  takes most of the 30 nA row.
- At ss_cold the trip point falls 64 mV below VCORE/2 at full VCORE and rneg_ratio is 0.68.
- At ff_hot, as VCORE falls, XOUT rises to within 28 mV of VCORE at 0.15 V, gm/gds is 1.49 and
  rneg_ratio 0.61. At 0.12 V it is below zero.

Finding 25 shows in every row: 0.88 to 1.28 pF of the capacitance at XIN is bridging
overlap, which the full matrix counts like C0.

## Balance servo and the amplitude knob

With the servo in place the same core behaves at every corner.

| Point | Corner | VCORE | BN | I | Gm,eq | rneg_ratio |
|---|---|---|---|---|---|---|
| start-up | tt | 0.295 V | 0.237 V | 326 nA | 18.6 uS | 9.52 |
| start-up | ss_cold | 0.295 V | 0.297 V | 31 nA | 2.13 uS | 5.34 |
| start-up | ff_hot | 0.200 V | 0.087 V | 529 nA | 23.6 uS | 5.24 |
| throttled | tt | 0.150 V | 0 V | 5.75 nA | 0.325 uS | 1.07 |
| throttled | ff_hot | 0.150 V | 0 V | 176 nA | 7.48 uS | 6.29 |

The throttled tt point sits at the critical Gm with 5.75 nA, inside the core's 10 nA budget,
so the current is cut by body bias and not by VCORE alone. The servo's range holds. BP runs
from 0.04 V at the ss_cold start-up point to 1.86 V at ff_hot with VCORE 0.3 V, inside 1.98 V.
At ss_cold with BN's source at VDD the servo reaches VSS below VCORE 0.25 V, and XOUT then sits
up to 17 mV under VCORE/2 (at 0.12 V). Note that at ff_hot a BN pulled from VDD only reaches
0.09 V, because the forward-biased junctions absorb the pull's current.

## Widths, ratio and length

The pfet_01v8_lvt at L = 0.35 um is far the stronger device per micrometre (14 times the nfet
of the same length at ss_cold, 185 times at tt and 419 times at ff_hot, at |Vgs| = |Vds| =
0.15 V and zero bias, from `doc/data/devices.csv` on 135ffa5), and its spread of 30 over the
corners is the smallest of any length tabulated there (94 to 155 at the others). MP is
therefore short and narrow, and the servo absorbs the spread, which is 12, 216 and 619 against
MN at 1.25 um. MN sets the current and nearly all the
capacitance at XIN. Its length trades gm/Id against gate capacitance, and the table
"Widths and lengths" gives the two corners that pull in opposite directions.

| Wn/Ln | MIM XIN, XOUT | ss_cold start-up | best ff_hot start-up |
|---|---|---|---|
| 2000/1.0 | 4.22, 12.66 pF | 4.65 | 6.46 |
| 2200/1.0 | 3.97, 11.90 pF | 5.12 | 5.50 |
| 2400/1.0 | 3.72, 11.16 pF | 5.56 | 4.69 |
| 2200/1.25 | 3.63, 10.88 pF | 5.36 | 5.24 |
| 2200/1.5 | 3.32, 9.96 pF | 5.43 | 5.01 |

More width helps ss_cold and hurts ff_hot, where gds at the VCORE that gives the Gm window
shunts XOUT. 2200/1.25 gives the best lower of the two, 5.24, with 2,855 um2 of gate. Both
margins are thin, and wiring capacitance after extraction will take some of them.

## Boost and loop gain

The boost is not reachable with this cell while L stays below 1 at every point. The largest
gmb/gds over the points of the table "Boost and loop gain" is 5.49, at ss_cold and VCORE
0.5 V, so a fixed Af keeps L below 1 everywhere only up to 0.182. At the throttled points of
VCORE 0.12 and 0.15 V gm/gds lies between 4 and 7, and 1.2 there needs an in-phase Af of 0.65
to 0.86. With Af at its limit the boost there is 1.042 to 1.056. The boost that the gm bench measures on this schematic is 1.07 to
1.15 at start-up, but it comes from XIN reaching the bulks through the gate-to-bulk
capacitance, which raises Re y21. The in-phase feedback from FB is degenerative at
32.768 kHz, as `tests/test_sizing.py` shows. The row stays pending with the gm bench's figure,
and the first attempt is recorded in `doc/attempts/gm_boost.md`.

Equation (1) of the reference paper (An 80 mV 0.54 nW, 32 kHz Crystal Oscillator Using
Capacitive Positive Feedback, section III.A) gives 51 uS on the tt start-up point where the
`.ac` gives 19.8 uS, so the check within 0.7x to 1.4x fails and is listed as
`miss:xo_core_equation_1`. The two forms differ by gm L/(1 - L), and at the paper's own
operating point equation (1) already gives 1.29 where the admittance form gives 1.05.

The bulk loop was the cause of the relaxation in finding 12. With 100 Mohm pulls the kick
of `tests/test_settle.py` settles at all three corners, and with 1 Gohm it still relaxes at
tt. The magnitude bound of `dromo.sizing` is more cautious than the transient and stays
above 1 (1.38 near 940 Hz at tt), so that check is listed as `miss:bulk_loop_bound` until the
pull or the feedback inverter is chosen to meet it as well.

## Start-up current

The header must pass enough at ss_cold to keep its drop at 5 mV and must cap the current at
ff_hot, where rneg_ratio reaches 5 only near VCORE 0.2 V with BN pulled from VDD.

| Corner | Core current at the start-up point | rneg_ratio at least 5 |
|---|---|---|
| tt | 326 nA at 0.295 V | VCORE 0.15 V and up, 35 nA and up |
| ss_cold | 31 nA at 0.295 V | header saturation current of 151 nA or more, for the 5 mV drop |
| ff_hot | 1.79 uA at 0.295 V | about 400 to 800 nA, VCORE 0.18 to 0.23 V |

The 151 nA at ss_cold is the header's saturation current at full drive, which its width sets,
while at ff_hot the header limits the core. So the bias needs to be accurate at ff_hot only, and
its spread over the corners is free (doc/regulator.md). An earlier version of this note read the
two as a ratio of 2.6 to 5 that the bias had to rise by. The bias is a subthreshold
beta-multiplier on VDD18 with a triode nfet_01v8_lvt resistor (finding 26 rules out the 0.3 V
rail), now drawn on the schematic. Starting with BN's source at VSS at ff_hot widens the window
there (rneg_ratio 4.7 to 7.3 from 0.12 to 0.3 V), so the regulator's start level for BN is a
second knob, which is not built yet.

## Minimum VDD at ss_cold

With BN at VDD and a 5 mV header drop, ss_cold reaches rneg_ratio 1 at VCORE 0.205 V and 5 at
0.288 V, so VDD must be at least 0.21 V and 0.293 V. The nominal 0.3 V leaves 7 mV.

## Slow loops

| Corner | Rf lag | bulk pulls | filter, 4 pF | servo must be slower than | and faster than |
|---|---|---|---|---|---|
| tt | 376 ms | 218 and 254 us | 133 ms | 2.5 ms | 13 ms |
| ss_cold | 981 s | 225 and 703 us | 372 s | 7.0 ms | 37 s |
| ff_hot | 0.89 ms | 208 and 86 us | 0.29 ms | 2.1 ms | 29 us |

Rf, with the diffusion areas that the schematic writes and read from its admittance at 1 mHz,
measures 3.3e10 ohm at tt, 9.3e13 ohm at ss_cold and only 7.3e7 ohm at ff_hot. The first table
gave its devices no diffusion areas and read 5.5e12 ohm at ss_cold, and the ss_cold lag was 58 s. At tt and ss_cold a servo whose crossover lies a factor of 10
from the bulk pulls on one side and from the regulator's filter on the other fits. At
ff_hot it does not, because the filter and Rf are faster than the bulk pulls. A filter built
from an lvt pseudo-resistor cannot keep the three loops apart there, and the regulator's
filter resistor must be a device that stays above about 1e11 ohm at ff_hot. The servo senses
XOUT's mean, so Rf's lag is a lead in its loop (finding 29) and does not enter this order.

## Without VDD18

Without VDD18 the n-well can reach VDD at most. With BP at VDD, BN at VSS and VCORE at VDD,
the core draws 359 nA at tt and 13.5 uA at ff_hot with XOUT 57 and 95 mV above VCORE/2. The
header must therefore be held off until VDD18 is good (finding 30).

## What was not run

- The steady point was not found by a steady search. The throttled rows are operating points
  at a chosen VCORE and BN, and the swing, duty and line rows were not estimated.
- No extracted netlist, no crossing of the ranges and no mismatch sample entered the study.
- The load that the crystal sees was solved at the tt steady point only. Its change between
  VDD 0.25 and 0.5 V, which the line row limits to 0.45 pF, was not computed.
- The header, the bias and the servo were stand-ins, and the p-well to deep n-well junction is
  not in the schematic.
