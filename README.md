# Dromo

Dromo is a Python library of gdstk layout generators and SPICE schematic writers for SKY130
analog blocks. Its first block is xo32k, a sub-nanowatt 32.768 kHz crystal oscillator built
on the 4T-2C capacitively coupled positive-feedback gm-cell. It runs from a 0.3 V harvested
rail beside a 1.8 V digital domain.

## Set-up and the two commands

On a fresh machine with the tools below, these two commands do all the set-up that they need
(a project-local Python environment in `.venv`, from `requirements.txt`):

    make signoff    # build every layout and netlist, then signoff run signoff/xo32k.toml
    make test       # the unit tests

`make build` writes the GDS files to `build/gds/` and the schematics to `build/spice/`, and
`make rules` runs our layout rules check (deep n-well and guard rings, MIM dummy rings) on the
GDS files. `make -j2 kept` searches the steady point of each corner again from its kept start and
writes the start that the steady and line benches take (`tests/cases/steady_start_*.json`). CI runs `.ci/run`, which calls `make test`, builds from source, runs the rules check
and the sign-off whole, and prints `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | benches and unit tests; the steady and line benches load its shared library, `libngspice` |
| Magic, Netgen, KLayout | called by `signoff` |
| Python 3.11 with venv | the generators, the rules check (the `klayout` package) and tests |
| the sky130A PDK under `$PDK_ROOT` | layer numbers, rules and models |

`signoff` is a tool that the project needs and does not contain. Only a run whose last line
is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `dromo/` | `tech` (layers and rules), `geometry`, `primitives` (transistor, tap ring, inverter, pseudo-resistor), `tiles` (transistors in their wells and rings), `matched` (pair and mirror), `guard` (guard rings), `chain` (series chains of long devices), `mim`, `cells` (the primitives as cells), `blocks` (layouts), `schematics` and `netlist` (the SPICE writer), `regulator` (the regulator's schematic), `regulator_layout` and `channel` (its layout and the router of its channel), `top` (the xo_top schematic), `rules` (the layout rules check), `design` (sizes), `sizing` (negative resistance, loads, Gm,eq), `corners` and `spice` (model headers and ngspice runs), `ngspice` (one ngspice process through its shared library), `steady`, `search`, `newton`, `periodic`, `dcpath` and `side` (the steady search and its side run of Rf), `kept` (its kept starts), `build` |
| `study/` | the sizing study's scripts: `python -m study.devices` and `python -m study.tables` write `doc/data/` and `doc/study_tables.md`; `python -m study.bias` and `python -m study.header` print the tables of `doc/regulator.md`; `python -m study.extracted` times a steady evaluation with the extracted cells; `python -m study.consumers CORNER` splits the current at a kept start by consumer and rail |
| `benches/` | benches run by `signoff`: the decks `gm`, `zin` and `powerup` and the command benches `steady.py` and `line.py` feed rows, and `op` prints the operating point (`signoff sim signoff/xo32k.toml op --schematic`) |
| `signoff/` | `xo32k.toml`, the locked limits and the open items in `pending` |
| `tests/` | pytest; `cases/` holds inputs that we wrote, `faults/` the planted patches |
| `doc/` | design notes (`study.md` for the sizes, `primitives.md` for the cells and the rules check, `regulator.md` for the regulator, `steady.md` for the steady search), the design review table and `attempts/` for rows not yet met |
