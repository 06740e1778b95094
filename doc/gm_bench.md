# gm bench

`benches/gm.sp` places xo_core and xo_core_plain side by side at the start-up point, with
VCORE = VDD = {vdd}. Each cell sees the oscillator's loads, 4 pF at XIN and 12 pF at XOUT plus
the locked pin capacitance, which is the study's MIM split (doc/study.md). Rf sets each cell's
own DC point (XIN = XOUT at the trip point).

Both cells share two pull sources, each reaching its bulk through 100 Mohm. BN's source sits
at VDD, its start-up level. BP's source stands in for the n-well servo of xo_top: the bench
bisects it between VSS and VDD18 until XOUT of xo_core sits at VDD/2. When that is out of
reach by more than 5 mV the bench prints no gm_boost, so the row fails as not measured.

## Method

The bench injects an AC current into XIN, then into XOUT, and reads both pin voltages in each
case. This gives the 2 x 2 impedance matrix at 32.768 kHz without disturbing the DC point.
Inverting it gives the admittances.

Port currents are taken as flowing into the cell, so an inverting stage has y21 = +gm and
y22 = +gds. Gm,eq, the transconductance less the output conductance, is therefore
Re(y21) - Re(y22). The plan writes it as -Re y21 - Re y22, which with this convention
would give -(gm + gds). We keep the plan's quantity and state the sign here. Rf enters as
-2/Rf. `tests/test_gm_bench.py` holds the printed figures to gm - gds of a linear stand-in
within 2 %, and a stand-in with the sign flipped or the cells swapped fails it, as does one
whose trip point the servo cannot reach.

The plain cell's bulks are held quiet by 1 F on top of the pulls, so that it stands for a
standard inverter. Without that capacitor its bulks would follow XIN through the
gate-to-bulk capacitance, which raises its Gm,eq, and the comparison would then charge that
effect to C1 and C2.

| Figure | Meaning |
|---|---|
| gm_boost | Gm,eq of xo_core over that of xo_core_plain |
| gmeq_ns | Gm,eq of xo_core, nS |
| gmeq_plain_ns | Gm,eq of xo_core_plain, nS |
| bp_mv | BP where the servo stand-in leaves it, mV |
| trip_error_mv | XOUT less VDD/2 there, mV |

## Results at the start-up point

From `signoff run signoff/xo32k.toml` on commit 60c7c36 (extracted netlists,
`build/signoff/xo32k/spec/values.csv`), and from `signoff sim signoff/xo32k.toml gm
--schematic` on the same commit for the schematic column:

| Corner | gm_boost, extracted | gmeq_ns | gmeq_plain_ns | BP | gm_boost, schematic |
|---|---|---|---|---|---|
| tt | 1.104 | 19799 | 17937 | 0.629 V | 1.117 |
| ss_cold | 1.138 | 2295 | 2017 | 0.044 V | 1.154 |
| ff_hot | 1.069 | 86182 | 80637 | 1.725 V | 1.074 |

The boost misses 1.2 at every corner. doc/study.md shows that this cell cannot reach it with
its loop gain below 1, and that most of what is measured here comes from XIN reaching the
bulks through the gate-to-bulk capacitance rather than from the feedback through C1 and C2.

## Not built yet

The row is to be judged at the steady operating point. Once the steady search of xo_top
exists, the bench runs it first at each corner, takes its VCORE and bulk averages, holds them
by sources and prints no gm_boost when the search finds no root. Until then the bench
measures the start-up point only, where gm/gds is 12 to 14 and the boost cannot be judged for
the row (review case 15).
