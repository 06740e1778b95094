# Primitives

The blocks are drawn from seven primitive generators. Each takes electrical parameters (device,
finger width and length, fingers or units, a pattern string) and draws from the rule values in
`dromo/tech.py`. Each primitive is also a cell of its own in `signoff/xo32k.toml`, at the size that
a block uses, with a schematic from `dromo/schematics.py` written through the netlist writer.
xo_core takes MN, Rf and C1, C2 from the same functions in `dromo/cells.py`, so the cell that is
signed off alone is the one placed in the core. The transistor tiles (`tiles.nmos_tile`,
`tiles.pmos_tile`), the matched rows and `primitives.inverter` take the kit device as well, and
draw lvtn only for the lvt devices, so the regulator's standard-threshold switches come from the
same code. The triode chain takes lvt devices only.

| Primitive | Generator | Cell | Size | Ports | Used by |
|---|---|---|---|---|---|
| Interdigitated pair with dummies | `matched.pair` | pair_servo | pfet_01v8 5/7 um, 2 units (4 fingers) a side, ABBA | DA, DB, GA, GB, S, B | the balance servo's input pair (xo_top) |
| Current mirror with end dummies | `matched.mirror` | mirror_bias_n | nfet_01v8_lvt 2/4 um, 1 unit to 4, OOROO | IN, OUT, S, B | the bias's diode and the sink on VCTRL (xo_regulator) |
| | | mirror_bias_p | pfet_01v8_lvt 0.42/20 um, 2 units to 2, ORRO | IN, OUT, S, B | the bias's mirror on VDD18 (regulator) |
| Deep n-well NMOS tile | `tiles.nmos_dnw_tile` | dnw_mn | MN, 220 fingers of 10/1.25 um in 4 rows | D, G, S, B, NW, SUB | xo_core |
| N-well and p-tap guard rings | `guard.guard_rings` | guard_nfet | MFN's nFET (2 x 4.2/0.5 um) in its bulk ring, an nwell guard ring and a p-tap ring | D, G, S, SUB, NWG | domain separation in the squarer |
| MIM array with dummy ring | `mim.mim_array` | mim_c12 | 4 x 4 units of 11 x 11 um, C1 and C2 common-centroid | BP, BN, FB | xo_core |
| | | mim_load | 4 x 11 units of 11 x 11 um (10.94 pF nominal) | XOUT, VSS | COUT of xo_top |
| Pseudo-resistor | `primitives.pseudo_resistor` | pseudo_rf | two pfet_01v8_lvt 0.42/1.0 um | A, B, MID | Rf in xo_core |
| Triode chain | `chain.triode_chain` | chain_bias | 300 nfet_01v8_lvt of 0.42/20 um in series, 4 a row | A, B, G, SUB | the bias resistor (regulator) |

The squarer is not designed yet. The regulator is (doc/regulator.md), and it draws its rows
from these generators, with standard-threshold devices where its schematic has them. The pair
has 140 um2 of gate a device, which is the area that the plan gives for a 3-sigma servo offset
of 5 mV. It is pfet_01v8, because an lvt pair sits in triode at ff_hot, and pair_servo takes its
sizes from the balance servo's in `dromo/design.py`. mirror_bias_n is one unit of the bias's diode side mirrored into four, as the
regulator's sink on VCTRL is. mirror_bias_p and chain_bias are the bias's own pFET mirror and
resistor. mim_load holds COUT's tt value from the study (10.87 pF, 44 units). The xo_top
schematic takes 39 units for COUT and 15 for CIN, and neither is listed separately.

## Matched rows

The pair and the mirror share one row generator. A pattern symbol is a unit of two fingers around
its drain, so neighbouring units share a source region and every source region lies on S. One
dummy finger closes each end of the row, with its gate on the bulk ring and both of its regions on
S. Each device's gates and drains come out on buses of their own on met2, the gates above the row
and the drains below it. The mirror's reference is diode-connected on met1 in its own drain column.

The default pattern of a pair is ABBA repeated when the units a side are even, which puts both
centroids at the centre of the row, and ABAB otherwise. A mirror's reference sits in the middle of
its output units. With an odd reference count and an odd output count no row is symmetric, and the
extra output unit goes to the right. That is why mirror_bias_p has two reference units.

Magic gives the whole source area of a shorted dummy to one of the two dummies, while our
schematic splits it by region as it is drawn. Both dummies sit between S and B, so the total
junction on S is the same and LVS matches, but the extracted netlist differs from the schematic in
that split.

## Guard rings

`guard_rings` places a finished tile and draws closed rings around it from the inside out. An n
ring is an n-tap ring inside an nwell frame whose inner edge keeps 1.27 um (nwell.2a) from the
tile's outline, implants and wells included. A p ring keeps difftap.3 plus the implant enclosure, so
that its psdm stays off any nsdm inside. A met2 bridge can join two p-taps on the substrate, such
as the tile's bulk ring and the outer ring, because two p-taps of different nets on one substrate
would be shorted through it.

## Triode chain

A chain is a stack of gates on one diffusion, with no contact between neighbouring gates, so a row
of k gates is k devices in series. The regions between gates are 0.21 um long (poly.2) and are
split between their two devices in the schematic, as Magic extracts them. Contacts sit only at the
two ends of a row, and met1 joins the rows into a serpentine. Two rows share each poly strap, and a
p-tap strip runs between row pairs to keep every n-diff within LU.2.1 of a tap. With its gates at
VDD18, chain_bias measures 50.5 Mohm at tt with 10 mV across it (`tests/test_chain.py`).

## Refused input

Every generator checks its parameters before it draws, and raises a `ValueError` that names the
parameter. It refuses a device outside the lvt nFET and pFET (`matched`), a width or length off the
0.005 um grid, a finger below 0.42 um or a gate below 0.35 um, a count that is not a positive
integer and a pattern with other symbols or counts. `python -m dromo.build` makes each cell whole
before it opens the file, so a refused size leaves no GDS and no schematic. A drawn cell's
schematic is also written only with w and l on the grid.

## Layout rules check

Extraction cannot see a bulk-driven nFET whose p-well leaks into the substrate, or a MIM array
without its dummy ring, so `dromo/rules.py` checks both on the GDS with KLayout's Python module.
`make rules` runs it on every file in `build/gds/`, and `.ci/run` fails if it fails.

- An nFET gate is poly over diff in nsdm, outside nwell. It is bulk-driven if it lies in deep
  n-well, or in a p-well that nwell rings at the surface and whose own p-taps are not joined in
  metal to the p-taps outside the ring. A bulk-driven gate must lie in deep n-well, and that deep
  n-well must lie in the hole of one closed p-tap ring on the substrate. Shapes are merged but never
  grown, so a ring with a slot of one grid step has no hole.
- The capm shapes on one met3 bottom plate form an array. A dummy is a capm whose met4 is tied by
  via3 to the bottom plate outside every capm. Each side of every other unit must face a unit or a
  tied dummy at the array's spacing, along its whole length.
- Each violation is one line with the cell, the rule (`dnw`, `guard_ring`, `mim_dummy`,
  `mim_plate`, `mim_shape`, `file`, `empty`) and the place in um. The last line is the verdict. A
  missing, garbled or empty file fails.

The fault guard_ring_gap deletes the top side of MN's guard ring in a copy. The check then prints a
`guard_ring` line for dnw_mn, xo_core and xo_core_plain, and signoff counts the fault as caught.
The fault poly_diff_spacing puts a poly stub 0.05 um from the pseudo-resistor's diffusion, and
Magic's poly.4 rule fails on pseudo_rf and both cores.

## Sign-off figures

From `signoff run signoff/xo32k.toml --only drc,lvs,pex` on c1e0c64 with the mirror and chain
sizes of this note. Every cell passes drc, lvs and pex. pair_servo was lvt then; as pfet_01v8 it
passes the same three checks, and its figures were not taken again.

| Cell | Devices matched | Area (um2) | Wiring capacitance (fF) |
|---|---|---|---|
| pair_servo | 10 | 731 | 146 |
| mirror_bias_n | 12 | 305 | 30 |
| mirror_bias_p | 10 | 871 | 215 |
| dnw_mn | 220 | 5,793 | 1,667 |
| guard_nfet | 2 | 131 | 14 |
| mim_c12 | 16 | 2,626 | 299 |
| mim_load | 44 | 6,889 | 677 |
| pseudo_rf | 2 | 19 | 4 |
| chain_bias | 300 | 6,277 | 657 |

Devices are counted as netgen matched them, one a finger or a MIM unit, dummies included.
