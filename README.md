# chord_carry

chord_carry is a library of arithmetic standard cells for IHP SG13G2. It holds the cells that the kit's sg13g2_stdcell lacks and that compressor-tree multipliers are built from: full and half adders, a majority gate, a dual-output XOR/XNOR, a 3-input XOR and a 4:2 compressor. The cells use sg13_lv devices at 1.2 V. They are 3.78 um high and a whole number of 0.48 um CoreSite sites wide, and they abut the kit's own cells in its rows in every flip.

| cell | function | state |
|---|---|---|
| cc_maj3_1 | X = A&B \| B&C \| A&C | drawn |
| cc_xorxnor_1 | X = A ^ B, Y = !(A ^ B) | drawn |
| cc_fa_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | schematic, not laid out |
| cc_fa_2 | as cc_fa_1, drive 2 | listed, method "none" |
| cc_ha_1 | S = A ^ B, CO = A & B | drawn |
| cc_xor3_1 | X = A ^ B ^ C | drawn, with Metal2 jumpers |
| cc_fa28_1 | as cc_fa_1, 28-transistor mirror adder | listed, method "none" |
| cc_cmp42_1 | 4:2 compressor, S, CY and CO from A, B, C, D and CI | listed, method "none" |

cc_maj3_1, cc_xorxnor_1, cc_ha_1 and cc_xor3_1 are drawn. cc_fa_1 has a schematic but no layout yet. The other cells are listed in cells/library.toml with method "none" and have no schematic or layout yet. The cells are described in the datasheet in doc/.

## Building and testing

PDK_ROOT must point at the folder that holds ihp-sg13g2. The Makefile sets PDK=ihp-sg13g2 for everything it runs, whatever PDK holds in the calling shell.

```
make          # every view: layout, LEF, Liberty at both corners and Verilog, under build/
make test     # pytest, then signoff run signoff/chord_carry.toml
```

Both commands create their Python environments on first use: `.venv` for the package (klayout and pytest from PyPI) and `.venv-lclayout` for lclayout.

| target | action |
|---|---|
| `make extract` | `signoff extract signoff/chord_carry.toml` on every laid-out cell |
| `make kit-netlists` | `signoff extract` on the kit cells that the benches of the laid-out cells use (driver, loads, kit compositions), one cell at a time, so that the benches that signoff starts together find them made |
| `make characterise` | `python -m chord_carry.characterise` on the extracted netlists at both corners, into build/characterise |
| `make lib` | Liberty files from the characterisation, into build/lib |
| `make verilog` | Verilog models with delays from the committed typical Liberty, into build/verilog |
| `make views` | copies the rebuilt LEF and Liberty over lef/ and lib/ and writes verilog/ |
| `make lclayout-trial` | tries every lclayout placer on each cell with a schematic, adopts the results into the row, runs the kit's DRC deck on them and measures them against the area rows (`python -m chord_carry.trial`); writes only build/trial |
| `make block` | writes the multiplier netlist (`python -m chord_carry.multiplier write`) and places and routes it with OpenROAD-flow-scripts from $FLOW_HOME into build/block |
| `make block-sim` | the product of all 65,536 input pairs in Icarus Verilog, on the generated and on the routed netlist |
| `make block-report` | cell counts, cell area against the Liberty areas, wire length, vias and violations before repair of the detailed route, and setup and hold slack at both corners from OpenSTA (`python -m chord_carry.block`) |
| `make block-path` | the typical corner's critical path in ngspice against its STA delay (`python -m chord_carry.pathsim`) |
| `make shuttle-drc` | the kit's filler on a copy of the routed GDS, kept to the die, then the kit's DRC deck with its extra rules, density and antenna (`python -m chord_carry.shuttle`); a marker fails it unless signoff/pending holds library:drc:shuttle |
| `make clean` | removes build/ |

The transitions benches run under `signoff run`, once a corner, as `python -m chord_carry.bench CELL`. By hand, `python -m chord_carry.bench cc_maj3_1 --corner typ_1p20V_25C` runs one on build/extracted and writes its decks and a details.json of every transition into build/bench/CELL/CORNER. `python -m chord_carry.tree CELL` runs the twelve-adder tree bench of Section IV-A of the review with the same options. `python -m chord_carry.cascade CELL` runs the cascade bench of an adder, four cells in a ripple beside four kit compositions, with the first adder taken through all 56 transitions. It prints the energy of the four adders and, from the first adder's own supply and drivers, power_first_uw and pdp_first_fj, and takes the same options; `--netlist cells/cc_fa_1.spice` runs it on a schematic. `python -m chord_carry.sideload cc_ha_1 S CO` re-simulates every S arc from a settled start with CO loaded at its min_capacitance, at the largest CO load in the multiplier block and at its max_capacitance, and prints the worst distance from the Liberty arc as a share of 5 % or 2 ps (misfit), which the ha_1_co_load bench holds to 1. The transitions and cascade benches also print glitches and kit_glitches, the output pulses past half the supply in vectors whose settled output does not change (doc/datasheet.rst, Glitches).

Only the last line `SIGNOFF PASS` of `signoff run` counts as signed off. `SIGNOFF OPEN` means that every failure is on signoff/pending, the list of what is not met yet.

## Tools and packages

These tools must be on PATH: `signoff` (the project's sign-off), magic, netgen, ngspice, klayout (used by signoff and by the kit's DRC script), iverilog (the Verilog models' tests and the block's gate-level check), openroad, yosys and sta (the block), python3 (3.11 or later) and make. FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts.

| package | version | environment | use |
|---|---|---|---|
| klayout | 0.30, the current release | .venv | stick-diagram generator, row template, LEF writer, tests |
| pytest | current | .venv | tests |
| lclayout | 0.0.18 | .venv-lclayout | layout from a stored placement, the trial |
| klayout | 0.28.17.post1 | .venv-lclayout | required by lclayout 0.0.18 |

lclayout has its own environment because version 0.0.18 needs klayout 0.28. Under klayout 0.30 its notch filling stops on PolygonWithProperties. Every package named here installs from PyPI, so no substitute package is used.

## Layout

A cell is laid out in one of two ways, and its method in cells/library.toml says which. A drawn cell is built by the project's stick-diagram generator (chord_carry/stick.py) from cells/CELL.draw.py, which lists the schematic's devices in column order and the Metal1 path of each net. A drawing can break both diffusion strips between two columns, split a column's poly so that its NMOS and PMOS devices take different gate nets, give the fingers of one strip different widths (the wider diffusion steps down Gat.e before a narrower gate), and join gate columns with poly above the PMOS or below the NMOS fingers as well as on a Metal1 row. A drawing can also join two points of a net's Metal1 through a vertical Metal2 jumper, centred on a Metal2 track that holds no pin, with Via1 at both ends. A horizontal Metal2 piece needs an explicit mark, and the build prints the length and tracks of every piece. The generator refuses a drawing that breaks a Metal1, Metal2, Via1, contact, poly or Activ rule it checks (among them Act.c past a gate beside a narrower finger), and one that leaves a diffusion region without a contact of its net unless the region is a series node of a net found nowhere else. An lclayout cell is placed from a stored placement (cells/CELL.place.json) and routed by lclayout. Both are finished on the row template in tech/row.py, which draws the rails, taps and wells and checks the edge margins and the Via1 landings of the pins on the Metal2 tracks. The build stops when a cell has both a drawing and a placement.

A cell's method follows one rule. A cell is laid out by lclayout when lclayout routes it, the adopted cell passes the row template's checks and the kit's DRC deck, and its prBoundary area meets the cell's area row in signoff/chord_carry.limits.toml. Otherwise the cell is drawn. cells/library.toml gives the reason for each cell's method (method_reason) and the trial run behind it (trial), and the datasheet gives the trial's table. The trial never writes to cells/. A placement enters cells/ only in the same change that sets the cell's method to lclayout.

Adoption of an lclayout cell grows every Metal1 shape it adds (end caps, Via1 landings, minimum areas) outwards to the kit's 5 nm drawing grid, and it fails when any shape leaves that grid or GatPoly comes within Gat.d of a tap.

## Folders

| folder | contents |
|---|---|
| cells/ | library.toml, and each cell's schematic (.spice) with its drawing (.draw.py) or stored placement (.place.json) |
| tech/ | row template and lclayout technology file |
| chord_carry/ | Python package: build driver, stick-diagram generator, lclayout driver and trial, runner of the kit's DRC deck, LEF writer, ngspice runner, characteriser, Liberty and Verilog writers, transitions and cascade benches, the wire-resistance study (`python -m chord_carry.wires`), the multiplier generator, the block's report, path simulation and shuttle DRC, and the sizing loop (`python -m chord_carry.sizing CELL`, outside CI) |
| lef/ | committed LEF, generated by the build, with antenna gate and diffusion areas measured on each cell's layout |
| lib/ | committed Liberty at typ_1p20V_25C and slow_1p08V_125C, generated by the build |
| verilog/ | committed Verilog models, generated by the build |
| signoff/ | sign-off configuration, locked limits and pending list |
| block/ | ORFS configuration of the multiplier block: config.mk, constraint.sdc, routing tracks, metal fill, the dont_touch script and the STA script |
| doc/ | reference manual: datasheet, multiplier block, sizing study and design review |
| tests/ | pytest, with inputs written for the tests in cases/, files taken from elsewhere in fixtures/, and the planted faults (patches and a script that damages a built layout) in faults/ |

## CI

.ci/run installs the system packages it uses when they are missing (make, git, patch, iverilog, python3-venv) and stops unless signoff, magic, netgen, ngspice, klayout, openroad, yosys and sta are on PATH, PDK_ROOT holds ihp-sg13g2 and FLOW_HOME holds OpenROAD-flow-scripts. It then creates both Python environments, runs `make -j$(nproc) all` (layout, LEF, extraction, characterisation, Liberty, Verilog, the benches' kit netlists and the routed block), then the tests, the block's gate-level check, report, critical path and shuttle DRC, and the sign-off, and prints signoff/pending. The time of each stage is printed as it ends.
