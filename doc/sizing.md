# First sizes of xo_core

These are hand-calculated starting sizes for the 4T-2C gm-cell. The margin study replaces
them. Numbers marked "plan" come from the first ngspice sweep of the kit's models recorded in
the project plan. Numbers marked "hand" are worked below and no simulator made them.

| Device | Kind | W/L (um) | Drawn as |
|---|---|---|---|
| MN | nfet_01v8_lvt | 400/0.5 | 40 fingers of 10 um in an isolated p-well |
| MP | pfet_01v8_lvt | 20/0.5 | 4 fingers of 5 um in an n-well of its own |
| MFN | nfet_01v8_lvt | 8.4/0.5 | 2 fingers of 4.2 um |
| MFP | pfet_01v8_lvt | 0.42/0.5 | 1 finger |
| Rf | pfet_01v8_lvt, two in series | 0.42/1.0 each | one n-well on the middle node |
| C1, C2 | cap_mim_m3_1 | 8 units of 11 x 11 each | interleaved 4 x 4 array with a dummy ring |

## Gm needed

With a total capacitance C at each pin and the crystal's shunt capacitance C0 = 1.35 pF,

    Rneg = -Gm / (w^2 (C + 2 C0)^2),   w = 2 pi x 32768 Hz = 2.059e5 rad/s

At tt, C is 12 pF (10.5 pF of MIM, 1 pF of pin capacitance and about 0.5 pF of devices), so
(C + 2 C0) = 14.7 pF, w^2 (C + 2 C0)^2 = 4.239e10 x 2.161e-22 = 9.16e-12 S^2, and the
coefficient is 1.09e11 ohm/S (hand). The crystal's Rm of 35 kohm then needs a critical
Gm of 0.32 uS, and a ratio of 5 needs 1.60 uS (hand). At ss_cold the MIM is 12 % larger and
MN adds 0.65 pF (plan), so C is about 13.4 pF and a ratio of 5 needs 1.92 uS (plan).

## Pierce pair

The plan's drain currents per micrometre at Vds = 0.15 V, bulk at its own rail, tt:

| Device | Vgs = 0.15 V | Vgs = 0.30 V | Slope |
|---|---|---|---|
| nfet_01v8_lvt | 28 pA | 1.8 nA | 83 mV/decade |
| pfet_01v8_lvt | 3.2 nA | 61 nA | 117 mV/decade |

With MN 400 um and MP 20 um, VCORE = 0.3 V and zero body bias, the trip point lies x above
0.15 V where 400 x 28 pA x 10^(x/83 mV) = 20 x 3.2 nA x 10^(-x/117 mV), which gives
x = 37 mV and a drain current of 31 nA (hand). Each device's gm is Id ln(10) over its slope,
0.86 uS for MN and 0.61 uS for MP, so Gm is about 1.47 uS (hand), just under the 1.60 uS that
a ratio of 5 needs at tt. The plan's sweep with both bulks pulled to the opposite rail gave
2.75 uS at tt (plan), a factor of 1.7 over the row. We therefore keep the plan's 400/0.5 and
20/0.5 and bias the bulks forward. The bias network is not part of xo_core. The bulks are
ports (BP, BN), and the gm bench pulls them through 1 GOhm toward the opposite rails, which
stands in for the long-device pull that the study sizes.

MN is the wide device because its slope is the smaller one, so it gives more gm for the same
current. L = 0.5 um keeps the drain conductance low, since a 0.35 um gate would raise the
current and gds together. Note that a lower gm/gds helps the boost, so the study weighs L again.

At ss_cold the same pair reaches only 0.06 uS (plan), against 1.92 uS needed. No width closes
that gap, because each micrometre of MN adds gate capacitance, which raises the Gm needed.
This is design review finding 6 and stays with the study.

## Feedback inverter

MFP and MFN are a replica of the Pierce pair scaled down by 47.6, with MFP at the minimum
width of 0.42 um. A replica has the same trip point, so its output FB sits near mid-rail when
XOUT sits at the Pierce pair's trip point, and both devices stay in saturation. Its
transconductance is about 1.47 uS / 47.6 = 31 nS (hand, zero body bias).

At 32.768 kHz, FB is loaded by C1 in series with MP's bulk capacitance and by C2 in series
with MN's. MN's isolated p-well carries its source and drain junctions, the p-well to deep
n-well junction and the subthreshold gate-to-bulk capacitance, about 0.7 pF together (hand).
MP's n-well carries about 0.1 pF (hand). With C1 = C2 = 2 pF the load at FB is about 0.7 pF,
w C = 0.14 uS, and the gain from XOUT to the bulks is about 31 nS / 0.14 uS x 0.74 = 0.16 for
BN and 0.2 for BP (hand). This is near the paper's Af of about 0.25 (An 80 mV 0.54 nW, 32 kHz
Crystal Oscillator Using Capacitive Positive Feedback, section III.A).

Two hazards follow from the same numbers.

- FB is a transconductor loaded by a capacitor, so at 32.768 kHz the bulk signal lags XOUT by
  about 90 degrees. Only its in-phase part lowers Re y22, so the measured boost can be far
  below 1 + L gds / (gm - gds). The gm bench measures the real part.
- Between the bulk's high-pass corner, 1 / (2 pi R (C + Cb)) = 59 Hz for a 1 GOhm pull, and the
  FB pole at gds / (2 pi C), a few hundred hertz, the feedback inverter has its full intrinsic
  gain of about 16. The bulk loop is then positive feedback with a gain well above 1, which can
  latch the bulks or start a slow relaxation. `tests/test_settle.py` shows it: after a 1.7 mV
  kick on XOUT the schematic of these sizes relaxes over 161 mV at tt and 189 mV at ff. The
  study must hold the loop gain below 1 at every frequency, not at 32.768 kHz alone.

## Rf

Rf must be far above 1 / (w C) at each pin, 400 kohm at 12 pF, and its leakage must not shift
the trip point. Two 0.42/1.0 pfets in series, each with gate and bulk on the middle node, give
a small-signal resistance of order 10 GOhm at tt (plan: 3e10 ohm for a minimum
pseudo-resistor). It sets XIN = XOUT at DC and loads the crystal by less than 0.1 %.

## C1 and C2

The bulk capacitances above are 0.1 to 0.7 pF, so 2 pF keeps the coupling C / (C + Cb) at
0.74 or better, and w C2 = 0.41 uS. The kit's model gives 2.0 fF/um2 over (w + 0.15 um)
(l + 0.15 um), so an 11 um unit is 248.6 fF and eight units make 1.99 pF for each capacitor
(hand, from the model's parameters). The array with its dummy ring measures 51.1 x 51.4 um (the bounding box that mim_array draws),
2,626 um2, against the 3,000 um2 budget for both.

The first measurements of these sizes are in `doc/gm_bench.md`.
