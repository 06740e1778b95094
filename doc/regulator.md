# Amplitude regulator

The regulator is being built part by part. Its bias is designed and characterised on the
schematic (`dromo/regulator.py`, `xo_bias`), and its resistor is a signed-off cell (chain_bias).
The header, its replica servo, the amplitude detector and filter, the balance servo and the bulk
pulls are not built yet, so xo_top does not exist and every start-up row stays pending.

## What the bias must deliver

With a replica servo the header passes a fixed multiple of the bias current whenever the core
can take it, and it is fully on whenever the core cannot. That splits the start-up window of
doc/study.md into two separate demands.

- At ss_cold the core takes 31 nA at the start-up point, and the header is fully on. Its drop
  must stay at 5 mV, which is a matter of the header's width, not of the bias.
- At ff_hot the core would take 1.79 uA, so the header limits it, and that limit must lie between
  about 400 and 800 nA.
- At tt any limit above 35 nA keeps rneg_ratio at 5 or more.

So the bias has to be accurate at ff_hot only, within about a third either way, and its spread
over the corners does not matter beyond that. doc/study.md said that the start-up current must rise
by 2.6 to 5 times from ss_cold to ff_hot. That took the header's saturation current at ss_cold,
which its width sets, for a demand on the bias, and is corrected there.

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
against 3.3e10 ohm at tt and 5.5e12 ohm at ss_cold (doc/study_tables.md, Slow loops) gives 0.7 s
and about 2 minutes, and the bias would stay off that long. With the precharge, the bias reaches
90 % of its current 2 to 3.5 ms after a 100 us ramp of VDD18 (the table above), and
`tests/test_bias.py` holds the ss_cold ramp.

## Header and the absent VDD18

`python -m study.header` on c1e0c64 gave these figures for 10 um devices.

| Corner | header at full drive, 5 mV (nA/um) | header off, gate at VDD (nA/um) | footer on (kohm um) | footer off, gate at 0 (pA/um) |
|---|---|---|---|---|
| tt | 8.157 | 0.2126 | 1.99 | 0.0654 |
| ss_cold | 0.09187 | 0.0001518 | 1.89 | 0.00189 |
| ff_hot | 74.02 | 48.44 | 2.22 | 3.22 |

The header is pfet_01v8_lvt at L 0.35 um. It must be 337 um wide to pass the ss_cold core's
31 nA with 5 mV of drop, and at that width it leaks 16 uA at ff_hot with its gate at VDD. While
VDD18 is absent no node can take its gate above VDD, so the weak pull on VCTRL that the plan
proposes cannot hold vdd18_absent_current (30 nA) at ff_hot. We propose a footer, an nfet_01v8
between the core's sources and VSS with its gate on the VDD18 power-good. A 10 um footer drops
0.4 mV at the ff_hot start-up current and leaks 32 pA with its gate at 0. It needs xo_core's
sources apart from its substrate taps, and it is not built yet.

## Not built yet

- The header with its replica, the servo on VDD18 that drives VCTRL, and their loop's
  compensation. For 600 nA at ff_hot the header passes 531 times the ff_hot branch current.
- The amplitude detector and the Rp-C filter, the balance servo on BP and its VCORE/2
  reference, the bulk pulls and the power-good.
- The bias's layout. The beta pair has two sources, so it is not the common-source row of
  `matched.mirror`.
- Mismatch and the crossings of the bias. The ff_hot accuracy of a third is the figure to hold.
