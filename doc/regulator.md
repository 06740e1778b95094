# Amplitude regulator

The regulator sets the core's start-up current and throttles it once the crystal swings.
A pfet_01v8_lvt header between VDD and VCORE takes its gate, VCTRL, from a servo on VDD18 that
makes a one-finger replica of the header carry a reference current. At zero amplitude the
reference is four units of the bias current, and the header passes its width ratio, 144,
times that whenever the core can take it. Where no VCTRL can make the replica carry its share,
as at ss_cold, the servo drives VCTRL to the ground and the header is fully on. Once XOUT
swings, the amplitude detector starves the reference, so the header and, through BN, the
NMOS p-well throttle the core together. The bias is a beta-multiplier on VDD18 (section Bias
below), so the cell needs VDD18, and a power switch keeps VDD off the header until VDD18 is good.

`dromo/regulator.py` writes the schematic (`xo_regulator`) and `dromo/regulator_layout.py`
draws it. The cell is clean in DRC, LVS and extraction in `signoff run`, and our rules check
passes on it. The balance servo, which moves BP, sits in xo_top beside it (section Balance servo).

| Port | Function |
|---|---|
| VDD, VSS | 0.3 V rail and ground |
| VDD18 | 1.8 V rail for the bias, the servo, the detector, the BN pull and the power-good |
| VCORE | the header's drain, the core's supply |
| XOUT | sensed by the amplitude detector |
| VH | VCORE/2 from the balance servo, the detector's reference level |
| BN | MN's p-well, pulled from VDD18 and sunk to VSS |
| VCTRL | the header's gate |
| NB, PB | the bias's gates, for the balance servo in xo_top |
| PG | the power-good |
| PGS | the XIN preset, high from VDD18's ramp until a second delay after PG |

## Parts

| Part | Devices |
|---|---|
| header | pfet_01v8_lvt, 144 fingers of 2.5/0.35 um in four rows |
| replica | one finger of the same, beside it |
| replica servo | the replica into an nfet_01v8_lvt diode (4 x 5/1 um), mirrored onto a pFET diode on VDD18 and back up into VCTRL, against four bias units sunk from VCTRL through the starve device |
| starve device | nfet_01v8_lvt 2/1 um in series with the four-unit sink, gate on the detector's output DA |
| power switch | nfet_01v8, 2 x 5/0.5 um, from VDD to the header's source |
| power-good | an inverter on the bias's start-up node, a quarter unit charging 8 MIM units on PGD, two more inverters |
| BN pull | nfet_01v8_lvt 5/1 um on the replica's diode, a quarter of the replica's current, mirrored onto BN by pfet_01v8_lvt 4 x 0.42/20 um on VDD18 |
| BN sink | nfet_01v8_lvt 0.42/4 um on NB, about a tenth of a bias unit |
| detector | nfet_01v8_lvt 10/1 um on XOUT and on VH, a 2:5 pFET mirror on VDD18 into DA, 16 MIM units on DA |
| XIN preset | an inverter on PG, two quarter-unit pFETs in series charging 16 MIM units on PGE, an inverter onto PGS, and a pfet_01v8 0.42/4 um holding DA at VDD18 while PGE is low |

The servo works in current, so VCTRL and DA are its only high-impedance nodes. The detector
compares the mean current of a subthreshold nFET on XOUT with 2.5 times that of the same device
on VH. At zero amplitude the two are equal, the mirror wins, DA sits at VDD18 and the starve
device passes the four units. A swing whose I0(a / n UT) exceeds 2.5, about 70 mV of amplitude
at tt, pulls DA down, the starve device passes less, and VCTRL rises until the replica carries
only what the starve device lets through. The servo's VDD18 current is then twice the replica's,
so a throttled header costs less from VDD18, not more. The first regulator steered the
detector's current into VCTRL against a fixed sink of four units, which cost those units
whatever the throttle (design review, finding 39).

The detector's reference sits on VH because the balance servo holds XOUT's mean there. The
first regulator took it from VF, XOUT through a pseudo-resistor into 16 MIM units. Under a
large swing the pseudo-resistor rectifies, and VF stood 26 mV above XOUT's mean at tt at
283 mV of swing, which raised the detector's threshold until the swing ran past the row (steady
search at tt on the first build of this change, doc/attempts/steady_root.md).

DA integrates the detector's current on 16 MIM units (4 pF), so it is the loop's one slow node
and the integrator that sets the steady swing. Those units sat on VCTRL before. There, against
the replica's picoamperes at the throttled point, they made a time constant of some seventy
cycles, which the search could not see from the zero-amplitude point, and with no capacitor on
either node DA and the header followed each cycle's swing and the search met period-2 states at
tt and ss_cold (doc/attempts/steady_root.md, third attempt).

The BN pull follows the replica, so at zero amplitude BN sits where MN's p-well junction takes
the pull (0.38 V at ss_cold, where it forward-biases MN more than the old pull from VDD did), and
once the throttled replica carries less than about 0.4 bias units the sink takes BN to VSS.
Finding 39 of the design review puts the core at 5 to 7 nA at tt with BN at VSS against 26 to
37 nA at its old pull's 0.24 V. The pull is a current from VDD18 and not a pFET mirror from
the switched VDD, because that mirror's diode could not pass the pull at ss_cold from 0.3 V and
BN fell 11 mV with the sink in place, which cost 0.37 of rneg_ratio there. A shorter pFET on
VDD (10/0.5 um) passed it at ss_cold but leaked tens of nanoamperes onto BN at ff_hot.

## Balance servo

The balance servo holds XOUT's mean at VH, VCORE/2 from two equal pFET diodes, by moving BP.
Each diode is pfet_01v8_lvt, four fingers of 8/5 um. At 2/20 um, the same area, VH settled with
about 70 ms at ss_cold after power-up, and at 8/5 um it settles with about 16 ms, for 0.26 nA
from VCORE at tt and 13.8 nA at ff_hot (our case 68).
It is one transconductance stage: a pfet_01v8 pair (4 x 5/7 um a side) on a one-unit tail from
VDD18, nfet_01v8 diode loads (4 x 2/20 um), and each side's current mirrored onto BP, the
reference side through a pfet_01v8_lvt mirror on VDD18 (2 x 0.42/20 um). BP is its only
high-impedance node, so at either rail it saturates without winding up an inner node (finding
32 of the design review and our case 54, where the second stage of the old two-stage servo wound
up). The mirror on the reference side has a cascode whose gate is the tail, so its drain sits
near its diode's instead of 1 V higher. The loads are standard-threshold and long, because an
nfet_01v8_lvt of 2/20 um carries 22 % more at 1.1 V of Vds than at 0.3 V and the mirror then
held XOUT 9 mV off VH at ss_cold. The output mirror's own Vds still moves with BP, so XOUT sits
1.2 mV off VCORE/2 at tt, -2.7 mV at ss_cold and 4.7 mV at ff_hot with BP at 1.81 V (the
table below); that is the stage's finite gain.

MP is 900 um (90 fingers of 10/0.35 um in three rows), three times the first sizing, so that BP
has room below it at the steady point. At zero amplitude BP rose from 0.57 V to 0.76 V at tt.
At ss_cold, where the new BN pull forward-biases MN more, BP sits at 0.08 V. At ff_hot it sits
at 1.81 V against a VDD18 of 1.98 V. Each 300 um of MP moves BP by about 0.045 V at ss_cold and
0.1 V at ff_hot, so width alone cannot open both ends (finding 37).

## Start-up point

The table gives the operating point of xo_top at zero amplitude, from
`signoff sim signoff/xo32k.toml op --schematic --corner NAME` on this change. The core current is
the switch's current less the replica's.

| Corner | VCORE (V) | VCTRL (V) | core (nA) | replica (nA) | BN pull (nA) | I(VDD18) (nA) | BP (V) | BN (V) | XOUT off VCORE/2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.251 | 0.275 | 188.2 | 2.23 | 0.89 | 12.7 | 0.765 | 0.245 | 1.2 |
| ss_cold | 0.292 | 0.031 | 65.1 | 1.47 | 0.53 | 7.9 | 0.080 | 0.381 | -2.7 |
| ff_hot | 0.158 | 0.547 | 309.3 | 2.69 | 1.24 | 19.7 | 1.809 | 0.067 | 4.7 |

At ss_cold the header drops 8 mV, more than the 5 mV that doc/study.md allows, because the core
now takes 65 nA there with BN at 0.38 V. At tt and ff_hot the replica carries 64 % and 62 % of
its four units, because the servo's nFET mirror sees 0.2 V on its diode and more than a volt on
its output. I(VDD18) at zero amplitude is the bias, the replica servo, the BN pull, the detector
and the balance servo.

## Negative resistance

The zin bench (`benches/zin.sp`) removes the motional branch, keeps C0 and the pin capacitance,
and drives an AC current across XIN and XOUT at 32.768 kHz. The nominal figures are from
`signoff sim signoff/xo32k.toml zin --schematic --corner NAME --samples 0` (tt, ff_hot) and the
40-sample run at ss_cold, on 1ef3318, on the schematic of xo_top.

| Corner | rneg_ratio | Gm,eq (uS) | C at XIN, XOUT, across (pF) | pull_ppm | at 0.15 V |
|---|---|---|---|---|---|
| tt | 11.89 | 7.62 | 9.77, 10.11, 2.70 | 58.7 | 4.01 |
| ss_cold | 8.28 | 3.94 | 10.13, 11.09, 2.80 | 30.0 | 0.02 |
| ff_hot | 8.80 | 8.55 | 9.02, 9.50, 2.89 | 70.8 | 5.01 |

At ss_cold with VDD at 0.25 V the start-up margin fails the row's 5.

The tt figure read 12.46 on the working tree of adfe166 and 11.89 already on 70eb993, so it
moved with a change between the two and not with the XIN preset. At ss_cold every one of 40
mismatch samples lies above 5 at the project's seed (least 7.57) and at seed 20261223 (least
6.79). The first regulator's ss_cold figure was 5.16, and 12 of our 40 samples and 16 of the
review's draw at seed 20261223 lay below 5 (our case 46, finding 36 of the design review). The
BN pull forward-biases MN at ss_cold to 0.38 V, and the core takes 65 nA there instead of 31 nA.
The 40 samples at tt run in CI. At ff_hot they were last run on adfe166 (least 6.44).

The capacitance across the pins includes C0. pull_ppm is the pulling per pF of added load at
the start-up point, from the capacitance that the motional branch sees there.

`tests/test_zin.py` holds the ss_cold figure against the Pierce form on the same point's
Gm,eq and pin capacitances, C1 C2 Gm / (w^2 (C1 C2 + Cb (C1 + C2))^2).

## Current by consumer

`python -m study.consumers tt` gives every device with a rail pin a rail of its own by consumer,
runs one transient from the kept start of tt, and averages each rail's current over the six
measured cycles. The same transient on the netlist as it is must give each rail's whole current
within 0.1 %, or the tool fails. The search has no root at tt (doc/attempts/steady_root.md), so
the figures below are at the kept start written on adfe166, with Im of 171.9 nA and 194 mV of
swing. There the detector has not tripped and the header is not throttled, so this is a state on
the way up, not the steady point that the budget means.

| Consumer | Rail | At the tt kept start (nA) | Budget at the tt root (nA) |
|---|---|---|---|
| core, header and replica | VDD | 273.9 | 10 (core and bulk junctions) |
| bias | VDD18 | 1.72 | |
| power-good | VDD18 | 0.001 | |
| replica servo | VDD18 | 6.97 | |
| detector | VDD18 | 0.42 | |
| BN pull | VDD18 | 1.78 | |
| balance servo | VDD18 | 1.25 | |
| regulator and servos together | VDD18 | 12.14 | 5 |
| squarer, level shifters, latch, CLK buffer | VDD, VDD18 | not built | 1 and 6 |
| total | both | 286.1 | 22 (row: 30) |

Two figures check by hand. The bias is two branches of one unit, 2 x 0.865 nA = 1.73 nA at the
op bench's unit. The replica servo draws twice the replica's current, and at the op point the
replica carried 1/84 of the core's current, not 1/144, because its drain sits lower than the
header's. 273.9 nA / 85 x 2 = 6.4 nA against 6.97 nA. Of the VDD18 share, the bias, the detector
and the balance servo (3.4 nA) stay whatever the throttle, and the replica servo and the BN pull
fall with the replica's current. At a throttled core of 10 nA the replica servo would draw about
0.24 nA and the BN pull almost nothing, about 3.7 nA in all against the budget's 5 nA. That is
an estimate from these figures, not a run.

## Power-up

The power-up bench reads I(VDD) at the operating point with VDD18 at 0 at every corner that it
runs. At the hot corner, where the devices are strongest, it also ramps VDD18 from 0 to the
corner's value over 8 cycles after 2 at 0 (about 0.3 ms) and takes the mean I(VDD) over the ramp.
It prints the worse of the two. On a051390 (`signoff sim signoff/xo32k.toml powerup
--schematic`) the schematic of xo_top draws 0.0006 nA at tt and 0.047 nA at ff_hot, against
the row's 30 nA. The BN pull comes from VDD18, so with VDD18 absent it draws nothing from VDD,
and its reference is the replica's current, which the switch holds off until PG.

The power-good follows the bias's start-up node. Once the bias runs, a quarter of a bias unit
charges 8 MIM units on PGD, and PG rises 8.2, 10.2 and 7.0 ms after VDD18 starts at tt, ss_cold
and ff_hot (`study/powerup_tran.sp`, doc/startup.md). A VDD18 ramp longer than about 7 ms would
see the header turn on before it ends. The XIN preset then runs a second delay, an eighth of a
unit into 16 units on PGE, and PGS falls 31.0, 39.2 and 24.3 ms after VDD18 starts. Until then
PGS holds the switch from XIN to XOUT in xo_top closed and MGDH holds DA at VDD18, so the core
settles at its trip point with the header at the start-up current (doc/startup.md).

## Layout

The cell is two bands of tiles around a channel of met2 tracks, one a net. The chain of the
bias lies in the lower band. The header, the servo's nFETs, the detector's nFETs, the power-good
and the switch sit beside the chain, and the long pFET mirrors on VDD18, the BN pull's in two
rows, fill the upper band. Every matched pair is a row with end dummies. DA's capacitor lies over
the chain. The XIN preset's inverters and series pair take a shelf of their own below the lower
band beside the chain, and its 16 MIM units sit in the upper band beside the power-good's. The
cell is 25,534 um2 in `signoff run --only drc,lvs,pex` on a531754, against 26,431 um2 before the
preset, because the detector's mirror halves now share one row and the arrays' top-plate wires
leave into the gap between them.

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

- A power-good and XIN preset that wait for BP and VH to settle, not for a fixed time
  (our case 69).
- Mismatch of the balance servo's offset on its own, and the crossings.
- A steady root at any corner with this regulator (doc/attempts/steady_root.md).
