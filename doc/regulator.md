# Amplitude regulator

The regulator sets the core's start-up current and is to throttle it once the crystal swings.
A pfet_01v8_lvt header between VDD and VCORE takes its gate, VCTRL, from a servo on VDD18 that
makes a one-finger replica of the header carry four units of the bias current. The header
then passes its width ratio, 144, times that whenever the core can take it. Where no VCTRL can
make the replica carry its share, as at ss_cold, the servo drives VCTRL to the ground and the
header is fully on. The bias is a beta-multiplier on VDD18 (section Bias below), so the cell
needs VDD18, and a power switch keeps VDD off the header until VDD18 is good.

`dromo/regulator.py` writes the schematic (`xo_regulator`) and `dromo/regulator_layout.py`
draws it. The cell is clean in DRC, LVS and extraction in `signoff run`, and our rules check
passes on it.

| Port | Function |
|---|---|
| VDD, VSS | 0.3 V rail and ground |
| VDD18 | 1.8 V rail for the bias, the servo, the detector and the power-good |
| VCORE | the header's drain, the core's supply |
| XOUT | sensed by the amplitude detector and its filter |
| BN | the pull on MN's p-well, about one bias unit from the switched VDD |
| VCTRL | the header's gate |
| VF | the filter node, XOUT through a pseudo-resistor into 16 MIM units |
| NB, PB | the bias's gates, for the balance servo in xo_top |
| PG | the power-good |

## Parts

| Part | Devices |
|---|---|
| header | pfet_01v8_lvt, 144 fingers of 2.5/0.35 um in four rows |
| replica | one finger of the same, beside it |
| replica servo | the replica into an nfet_01v8_lvt diode (4 x 5/1 um), mirrored onto a pFET diode on VDD18 and back up into VCTRL, against four bias units sunk from VCTRL |
| VCTRL capacitor | 16 MIM units of 11 x 11 um |
| power switch | nfet_01v8, 2 x 5/0.5 um, from VDD to the header's source |
| power-good | an inverter on the bias's start-up node, a quarter unit charging 8 MIM units on PGD, two more inverters |
| BN pull | one bias unit mirrored by pfet_01v8_lvt 10/2 um from the switched VDD |
| filter | two pfet_01v8_lvt 0.42/1 um as a pseudo-resistor from XOUT to VF, 16 MIM units on VF |
| detector | nfet_01v8_lvt 10/1 um on XOUT and on VF, a 2:5 pFET mirror on VDD18, a source of five bias units steered into VCTRL |

The servo works in current, so VCTRL is its only high-impedance node and the loop needs no
compensation beyond the header's gate and VCTRL's capacitor. That capacitor was one MIM unit
until the steady bench found a period-2 state at ff_hot, in which the detector and the header
followed each cycle's swing; 16 units integrate the detector's current over many cycles
(doc/steady.md). Its output swings from VSS to VDD18.
That matters at ff_hot, where an lvt header with its gate at VDD still passes 48 nA/um and
VCTRL must rise about 0.25 V above VDD. A diode-connected replica on VDD, which we tried first,
cannot do that. In a scratch run that is not kept it left VCTRL at 0.298 V at ff_hot, and the
core took 1.68 uA.

The detector compares the mean current of a subthreshold nFET on XOUT with 2.5 times that of
the same device on VF. At zero amplitude the two are equal, the mirror wins, DA sits at VDD18
and the steering pFET is off. A swing whose I0(a / n UT) exceeds 2.5, about 60 mV of amplitude
at tt, pulls DA down and steers current into VCTRL, which raises it and throttles the header.
That loop is not measured yet, since the steady bench is not built.

## Start-up point

The table gives the operating point of xo_top at zero amplitude, from
`signoff sim signoff/xo32k.toml op --schematic --corner NAME` on 52a24b4. The core current is
the switch's current less the replica's and the BN pull's.

| Corner | VCORE (V) | VCTRL (V) | core (nA) | replica (nA) | bias unit (nA) | I(VDD18) (nA) | BP (V) | BN (V) | XOUT off VCORE/2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.254 | 0.275 | 180.8 | 2.23 | 0.865 | 11.8 | 0.574 | 0.240 | 0.04 |
| ss_cold | 0.296 | 0.031 | 30.7 | 1.47 | 0.686 | 7.6 | 0.044 | 0.294 | -0.05 |
| ff_hot | 0.148 | 0.548 | 319.3 | 2.66 | 1.088 | 17.6 | 1.447 | 0.116 | 0.31 |

At ss_cold the header drops 3.6 mV, inside the 5 mV that doc/study.md allows. At tt and
ff_hot the replica carries 64 % and 61 % of its four units, because the servo's nFET mirror
sees 0.2 V on its diode and more than a volt on its output. The ff_hot current therefore
lies below the 400 to 800 nA that the study gave, and VCORE sits at 0.148 V instead of about
0.2 V, yet rneg_ratio is 7.1 there. I(VDD18) is the bias, the servo's two mirrors of the
replica current and the balance servo, from 7.6 to 17.6 nA. The steady current is to be
measured by the steady bench, where the replica carries far less.

## Negative resistance

The zin bench (`benches/zin.sp`) removes the motional branch, keeps C0 and the pin capacitance,
and drives an AC current across XIN and XOUT at 32.768 kHz. These figures are from
`signoff run signoff/xo32k.toml` in `.ci/run` on a clean clone of 52a24b4, on the schematic of
xo_top.

| Corner | rneg_ratio | Gm,eq (uS) | C at XIN, XOUT, across (pF) | pull_ppm |
|---|---|---|---|---|
| tt | 12.42 | 7.32 | 9.79, 9.98, 2.58 | 58.5 |
| ss_cold | 5.16 | 1.97 | 9.51, 11.30, 2.61 | 25.1 |
| ff_hot | 7.12 | 8.73 | 9.11, 9.33, 2.97 | 69.0 |

Over the 40 mismatch samples at tt the ratio runs from 11.42 to 12.61 (mean 12.35, sigma
0.30). The capacitance across the pins includes C0. pull_ppm is the pulling per pF of added
load at the start-up point, from the capacitance that the motional branch sees there (5.07,
7.74 and 4.66 pF), so it is not yet the figure of the steady point. The stretch row
start_at_0v15 gives 2.97 at tt and 4.28 at ff_hot, and at ss_cold and 0.15 V the operating
point does not converge, so that row is not measured there.

`tests/test_zin.py` holds the ss_cold figure against the Pierce form on the same point's
Gm,eq and pin capacitances, C1 C2 Gm / (w^2 (C1 C2 + Cb (C1 + C2))^2), within 0.8 to 1.25. The
bench reads 5.16 and the form 5.46 there. At tt and ff_hot, where gds and the large Gm,eq take
the point away from the linear form, the form overstates the ratio 1.8 and 3.6 times, so the
test does not use those corners. COUT is 39 units, five fewer than doc/study.md's 44, because the balance
servo's input pair puts about 1.2 pF of gate on XOUT. With 44 units ss_cold read 4.85.

## Power-up

The power-up bench reads I(VDD) at the operating point with VDD18 at 0 at every corner that it
runs. At the hot corner, where the devices are strongest, it also ramps VDD18 from 0 to the
corner's value over 8 cycles after 2 at 0 (about 0.3 ms) and takes the mean I(VDD) over the ramp.
It prints the worse of the two. In the `.ci/run` of bb3b05c the schematic of xo_top draws
0.0006 nA at tt, and 0.039 nA at ff_hot both at the operating point and over the ramp, with the
power-good still low at the end of it. The row allows 30 nA. The earlier bench held VDD18 at 0
for 8 cycles and ramped it over 32 and read the same figures (0.0006 and 0.039 nA in the
`.ci/run` of 52a24b4), at 471 s for tt alone. Scratch copies of the ff_hot deck with 8, 34 and 40
cycles took 167, 185 and 190 s on one core, so the length of the ramp hardly sets its cost.

The power-good follows the bias's start-up node. Once the bias runs, a quarter of a bias unit
charges 2 pF, and PG rises 9.2 ms (tt) and 7.5 ms (ff_hot) after VDD18 starts, from a scratch
transient of 450 cycles that is not part of the benches. A VDD18 ramp longer than about 7 ms
would see the header turn on before it ends. The BN pull sits behind the switch too, because
during the ramp the bias's start-up kick holds NB high, and a pull mirrored from NB onto VDD drew
2.7 uA at ff_hot.

## Layout

The cell is two bands of tiles around a channel of met2 tracks, one a net. The chain of the
bias lies in the lower band, with the filter capacitor over it. The header, the servo's nFETs,
the detector's nFETs, the power-good and the switch sit beside the chain, and the long pFET
mirrors on VDD18 fill the upper band. Every matched pair is a row with end dummies. The cell was
26,213 um2 in the `.ci/run` of 52a24b4. VCTRL's capacitor, now a 4 x 4 array at the end of the
outer lower shelf, made it 34,503 um2 in `signoff run --only drc,lvs,pex` on the change, about
four times what the area table gives its parts.
The mirrors of 0.42/20 um lie in single rows, and folding them is the first saving.

## Bias

A subthreshold beta-multiplier on VDD18 gives I = n UT ln K / R. Its parts are:

| Part | Device | Size |
|---|---|---|
| pFET mirror, each side | pfet_01v8_lvt | 4 fingers of 0.42/20 um |
| diode side | nfet_01v8_lvt | 2 fingers of 2/4 um |
| resistor side, K = 4 | nfet_01v8_lvt | 8 fingers of 2/4 um |
| resistor | nfet_01v8_lvt in triode, gates at VDD18 | 300 of 0.42/20 um in series (chain_bias) |
| resistor gate feed | two pfet_01v8_lvt | 0.42/1 um pseudo-resistor |

The pFET mirror is long and narrow because at ff_hot an lvt pFET of 2/4 um carries a nanoampere
at a gate drive of a few tens of millivolts, in its leakage, and the mirror then no longer sets
the current. A first run with 2/4 um mirrors, which is not kept, read 24 mV of gate drive and a
branch current about 2.4 times the tt value.

| Corner | Branch current (nA) | Drop across R (mV) | R alone (Mohm) | I(VDD18) (nA) | NB (V) | PB (V) | resistor gate (V) | start-up to 90 % (ms) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.880 | 43.8 | 50.5 | 1.72 | 0.236 | 1.462 | 1.800 | 1.94 |
| ss_cold | 0.685 | 36.0 | 51.7 | 1.37 | 0.305 | 1.093 | 1.617 | 2.05 |
| ff_hot | 1.130 | 54.8 | 51.5 | 2.14 | 0.152 | 1.862 | 1.980 | 3.54 |

The table is the output of `python -m study.bias` on c1e0c64. The branch current is the current of
one unit of the diode side with its drain at 0.3 V, which is what every NB mirror of the regulator
will take. The drop across the resistor divided by the resistor's own resistance (`R alone`, with
10 mV across it) agrees with it within 5 % at tt, and the drop lies between 1.2 and 1.6 times
UT ln 4, as `tests/test_bias.py` holds. The bias spreads by 1.6 times from ss_cold to ff_hot, the
PTAT factor and the resistor's small spread. The supply current is two branches, 1.4 to 2.1 nA,
inside the 3 nA that the budget gives the regulator and its bias.

## Start-up

A beta-multiplier also rests with no current, so it needs a start-up. Ours draws nothing once
the bias runs. Node Y has a 5 x 5 um MIM capacitor to VSS, a weak lift from a one-finger copy of the
pFET mirror and a standard-threshold sink held off. While VDD18 rises, the capacitor holds Y low,
which turns on two standard-threshold pFETs from VDD18. One kicks current into the diode side, and
the other precharges the resistor's gate. Once the bias runs, the lift raises Y to VDD18 and both
switches turn off with a gate drive of zero. With no current the lift is off and the sink drains Y,
so the resting state has no DC solution, and `.op` finds the running one at every corner without
a nodeset.

The precharge is needed because of the pseudo-resistor on the resistor's gate. Its 21 pF of gate
against 3.3e10 ohm at tt and 9.3e13 ohm at ss_cold (doc/study_tables.md, Slow loops) gives 0.7 s
and about half an hour, and the bias would stay off that long. With the precharge, the bias reaches
90 % of its current 2 to 3.5 ms after a 100 us ramp of VDD18 (the table above), and
`tests/test_bias.py` holds the ss_cold ramp.

## Header and switch widths

`python -m study.header` on c1e0c64 gave these figures for 10 um devices. The "footer" columns
are the nfet_01v8 that is now the power switch on the supply side.

| Corner | header at full drive, 5 mV (nA/um) | header off, gate at VDD (nA/um) | switch on (kohm um) | switch off, gate at 0 (pA/um) |
|---|---|---|---|---|
| tt | 8.157 | 0.2126 | 1.99 | 0.0654 |
| ss_cold | 0.09187 | 0.0001518 | 1.89 | 0.00189 |
| ff_hot | 74.02 | 48.44 | 2.22 | 3.22 |

The header must be 337 um wide to pass the ss_cold core's 31 nA with 5 mV of drop, and it is
drawn at 360 um. At that width it leaks 16 uA at ff_hot with its gate at VDD, and while VDD18 is
absent no node can take its gate above VDD. So a weak pull on VCTRL cannot hold
vdd18_absent_current, and the switch holds it instead. The switch sits between VDD and the
header's source, so xo_core keeps its sources on its substrate taps. It drops about 0.1 mV at
the ff_hot start-up current in a scratch operating point, and leaks about 30 pA with its gate
at 0.

## Not built yet

- The amplitude loop's gain and damping, which need the steady bench and its search.
- A filter resistor that stays slow at ff_hot (doc/study.md, Slow loops).
- A power-good that waits for BP to settle, not for a fixed time.
- Mismatch of the servo's offset on its own, and the crossings.
