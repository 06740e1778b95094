# gm bench

`benches/gm.sp` places xo_core and xo_core_plain side by side at the start-up point, with
VCORE = VDD = {vdd}. Each cell sees the oscillator's load on both pins, 10.5 pF plus the
locked pin capacitance. Rf sets each cell's own DC point (XIN = XOUT at the trip point).
Both cells get the same bulk DC network, 1 GOhm from BP to VSS and from BN to VDD, which
stands in for the forward-bias pull that the study will size.

## Method

The bench injects an AC current into XIN, then into XOUT, and reads both pin voltages in each
case. This gives the 2 x 2 impedance matrix at 32.768 kHz without disturbing the DC point.
Inverting it gives the admittances.

Port currents are taken as flowing into the cell, so an inverting stage has y21 = +gm and
y22 = +gds. Gm,eq, the transconductance less the output conductance, is therefore
Re(y21) - Re(y22). The plan writes it as -Re y21 - Re y22, which with this convention
would give -(gm + gds). We keep the plan's quantity and state the sign here. Rf enters as
-2/Rf, below 0.1 nS at tt. `tests/test_gm_bench.py` holds the printed figures to
gm - gds of a linear stand-in within 2 %, and a stand-in with the sign flipped or the cells
swapped fails it.

The plain cell's bulks are held quiet by 1 F on top of the 1 GOhm pulls, so that it stands
for a standard inverter. Without that capacitor its bulks would follow XIN through the
gate-to-bulk capacitance, which raises its Gm,eq, and the comparison would then charge that
effect to C1 and C2.

| Figure | Meaning |
|---|---|
| gm_boost | Gm,eq of xo_core over that of xo_core_plain |
| gmeq_ns | Gm,eq of xo_core, nS |
| gmeq_plain_ns | Gm,eq of xo_core_plain, nS |

## Results at the start-up point

From `signoff run signoff/xo32k.toml` on commit 1d7b1fc (extracted netlists,
`build/signoff/xo32k/spec/values.csv`), and from `signoff sim signoff/xo32k.toml gm
--schematic` on the same commit for the schematic column:

| Corner | gm_boost, extracted | gmeq_ns | gmeq_plain_ns | gm_boost, schematic |
|---|---|---|---|---|
| tt | 1.059 | 4014 | 3790 | 1.156 |
| ss_cold | 1.075 | 94.8 | 88.2 | 1.192 |
| ff_hot | 1.440 | 64809 | 45008 | 1.289 |

The boost misses 1.2 at tt and ss_cold, near the 1.07 that design review finding 1
predicts for gm/gds of about 16. The 1.44 at ff_hot is not taken as a margin. A boost that
large from the small feedback gain of this first sizing points to a loop gain near or above 1
at ff_hot, where the plan requires L below 1. The study measures L at each corner. The schematic carries no diffusion areas, so it has no junction
capacitance or junction current at the bulks, and this is why its boost differs from the
extracted one.

At ss_cold the cell's Gm,eq is 95 nS, against the 1.92 uS that a ratio of 5 needs there
(design review finding 6).
