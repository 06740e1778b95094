# Device data for the sizing study

MN and MP of the Pierce inverter run in weak inversion from VCORE, with their bulks as the
main knobs. `study/devices.py` tabulates the kit's nfet_01v8_lvt and pfet_01v8_lvt models
for that use, per um of width, at the three locked corners. It writes two tables, and each
table's first line names the command and the commit that made it.

- `doc/data/devices.csv` holds the small-signal figures at the trip point.
- `doc/data/junctions.csv` holds the current of a forward-biased bulk with diffusion drawn.

Every figure below is from `.venv/bin/python -m study.devices` on commit 135ffa5 unless it
says otherwise.

## Bias point

Each device is biased as one half of the inverter at its trip point. The source sits at its
rail (VSS for the nfet, VCORE for the pfet), and gate and drain both sit at VCORE/2, so that
|Vgs| = |Vds| = VCORE/2. The script fails if the model sees a Vgs or Vds more than 1 mV from
that value.

- One finger of 10 um, at L = 0.35, 0.5, 0.75, 1.0, 1.25, 1.5 and 2.0 um.
- VCORE = 0.12, 0.15, 0.2, 0.25, 0.3 and 0.5 V.
- nfet: BN from 0 to 0.3 V in steps of 0.05 V.
- pfet: BP at 0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.4 V and the corner's VDD18, plus
  BP = VCORE (zero bias), so that both devices can be compared at zero bias. Levels more than
  0.35 V below VCORE are left out.

These instances carry no diffusion areas, so id is the channel current alone. The junctions
are in the second table.

| Column | Meaning | Unit |
|---|---|---|
| corner, device, l_um | corner name, kit device, gate length | um |
| vcore, vbulk | core rail, bulk voltage against VSS (BN or BP) | V |
| id_per_um | drain current | A/um |
| gm_over_id, gm_over_gds, gmb_over_gds | ratios of the model's gm, gds and gmbs | 1/V, 1, 1 |
| gm_per_um, gds_per_um, gmb_per_um | conductances | S/um |
| cgg_per_um | total gate capacitance, overlaps included | F/um |
| cgd_per_um | magnitude of dQg/dVd, overlap included | F/um |

The model reports cgg and cgd without the overlap terms, so the script adds cgso, cgdo and
cgbo. `tests/test_devices.py` holds both sums to the gate current of an .ac analysis at
32.768 kHz within 1 %. Note that the kit's pfet_01v8_lvt has cgdo = 2e-11 F/m, twelve times
below the nfet_01v8_lvt, so the pfet's cgd is only about 0.02 fF/um.

## Junction current

The second table gives the current of the source and drain junctions of one 10 um finger with
its gate, source and drain at 0 V and its bulk forward-biased by 0.05 to 0.35 V. The
diffusion is the per-finger share of a long interdigitated row. Each 0.28 um region between
two fingers (SD_INNER) serves both of them, so a finger owns half a region on each side.

| Instance parameter | Value for W = 10 um | Rule |
|---|---|---|
| as, ad | 1.4 um2 | W x 0.28 um / 2 |
| ps, pd | 10.28 um | W + 0.28 um |

ps and pd include the gate edge because the kit's models use permod = 1, which subtracts it
again. This is the same geometry that `dromo.schematics.diffusion` gives an inner finger. The
single-finger convention (as = W x 0.28 um, ps = 2 (W + 0.28 um)) would double the area.

A row of n fingers has two end regions of 0.285 um (SD_OUTER) whose outer edges add sidewall.
Its current is (n + k) times the tabulated current of one finger, with k = 2.5 for the nfet
and k = 21.5 for the pfet at W = 10 um (hand, from the kit's jss and jsws). The area and
sidewall currents share one temperature factor and one emission coefficient in the model, so
k holds at every corner and bias. The pfet's junction current is mostly sidewall, which is why
its k is large.

The current is read from the model's own ibs and ibd, because i() of the bulk source is the
residue of a node sum and loses its last digits near 1e-17 A. It includes the gmin of 1e-18 S
across each junction, which is more than 1 % of the value only for the pfet at ss_cold (19 %
at 0.05 V, 7 % at 0.1 V). The p-well to deep n-well and n-well to substrate diodes are not
part of the MOS model and are not in the table.

## Diffusion units in ngspice 45

ngspice 45 applies the kit's `.option scale=1u` to a MOS instance's as, ad, ps and pd as well
as to w and l. Areas are therefore given in um2 and perimeters in um. `tests/test_devices.py`
holds the bulk current of the finger above at 0.2 V forward at tt to the hand value from the
kit's jss, jsws, njs, xtis, tnom and dwc within 1 %, for both devices. Both agree to better
than 0.01 %. Unscaled areas would have given about 1e12 times the hand value. The plan's
finding that diode areas are not scaled was not rechecked here.

## Figures for sizing

Drain current per um and gm/gds at L = 0.5 um. The nfet has BN = 0 (zero bias). The pfet is
given at BP = 0 (forward bias by VCORE) and at BP = VCORE (zero bias).

| Corner | VCORE | nfet id | pfet id, BP 0 | pfet id, BP VCORE | nfet gm/gds | pfet gm/gds, BP 0 | pfet gm/gds, BP VCORE |
|---|---|---|---|---|---|---|---|
| tt | 0.15 V | 3.73e-12 A | 1.78e-10 A | 5.62e-11 A | 12.8 | 4.1 | 4.3 |
| tt | 0.3 V | 3.53e-11 A | 4.31e-9 A | 5.32e-10 A | 36.1 | 8.9 | 10.2 |
| ss_cold | 0.15 V | 7.73e-14 A | 2.55e-13 A | 5.28e-14 A | 16.4 | 5.2 | 5.3 |
| ss_cold | 0.3 V | 1.09e-12 A | 1.82e-11 A | 8.03e-13 A | 40.7 | 11.5 | 12.4 |
| ff_hot | 0.15 V | 1.18e-10 A | 2.40e-8 A | 1.19e-8 A | 9.1 | 2.5 | 2.8 |
| ff_hot | 0.3 V | 7.63e-10 A | 1.93e-7 A | 5.82e-8 A | 30.8 | 5.7 | 7.2 |

Ratio of pfet to nfet current per um, L = 0.5 um, BN = 0:

| Corner | VCORE 0.15 V, BP 0 | VCORE 0.15 V, BP VCORE | VCORE 0.3 V, BP 0 | VCORE 0.3 V, BP VCORE |
|---|---|---|---|---|
| tt | 48 | 15 | 122 | 15 |
| ss_cold | 3.3 | 0.68 | 17 | 0.74 |
| ff_hot | 203 | 101 | 253 | 76 |

Bulk current per um of a 10 um finger:

| Corner | nfet, 0.1 V | nfet, 0.2 V | nfet, 0.3 V | pfet, 0.1 V | pfet, 0.2 V | pfet, 0.3 V |
|---|---|---|---|---|---|---|
| tt | 8.41e-15 A | 1.79e-13 A | 3.65e-12 A | 1.24e-16 A | 2.27e-15 A | 3.96e-14 A |
| ss_cold | 1.95e-17 A | 6.94e-16 A | 2.41e-14 A | 2.87e-19 A | 8.03e-18 A | 2.31e-16 A |
| ff_hot | 2.78e-12 A | 3.68e-11 A | 4.54e-10 A | 4.62e-14 A | 5.44e-13 A | 5.91e-12 A |

We draw these conclusions for the study.

- The plan's weak-inversion table is for W = 1 um, and `tests/test_devices.py` reproduces its
  28 pA/um and 3.2 nA/um at tt within 20 %. A 10 um finger behaves differently. The nfet
  carries about a quarter more per um (35.3 pA/um), and the pfet carries a sixth (0.53 nA/um).
  At zero bias the pfet to nfet ratio is therefore 0.7 at ss_cold, 15 at tt and 76 to 101 at
  ff_hot, where the plan has 8, 114 and 260. Any width ratio must be worked out at the finger
  width that is drawn.
- The spread of that ratio over the corners is about 100 to 150, against 32 in the plan. The
  balance servo on BP has to absorb it.
- At VCORE 0.15 V the pfet's gm/gds is 2.5 to 5.3 and the nfet's is 9 to 16, so the pfet
  sets the output conductance of the pair.
- The pfet's current falls steeply with length. At tt and VCORE 0.15 V (zero bias) L = 0.35 um
  gives 12 times the current of L = 0.5 um, while the nfet gives 0.94 times.
- The nfet's forward-biased junction carries 60 to 100 times the pfet's per um. At ff_hot and
  0.3 V a 400 um MN in 40 fingers draws 0.19 uA (hand, from the table and k).

## What was run

- `.venv/bin/python -m study.devices` on 135ffa5: six ngspice processes, one per corner and
  device, each with one op per bias point (42 for the nfet and 68 for the pfet at each length)
  and seven for the junction. It wrote 2310 rows and 42 rows in 6 s on one core.
- `.venv/bin/python -m pytest tests/test_devices.py`: one ngspice process at tt for the
  junction units, the plan's two 1 um points, the table point and the capacitance sums, and
  the table reader's failures.

Not run: finger widths other than 10 um in the tables, the sf and fs corners, mismatch,
extracted layouts, the well diodes and the diode area check.
