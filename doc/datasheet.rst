Datasheet
=========

chord_carry cells are built from sg13_lv devices with 0.13 um channels and run at 1.2 V. Every cell is 3.78 um high and a whole number of 0.48 um CoreSite sites wide, with the origin at the lower left. SPICE ports follow the kit's order (outputs, inputs, VDD, VSS). Signal pins are on Metal1, and each holds a Via1 landing centred on a Metal2 track at a multiple of 0.48 um from the cell origin.

cc_maj3_1
---------

cc_maj3_1 is a three-input majority gate with X = A&B | B&C | A&C, at drive strength 1.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40

   * - pin
     - direction
     - description
   * - X
     - output
     - majority of A, B and C
   * - A
     - input
     - data input
   * - B
     - input
     - data input
   * - C
     - input
     - data input
   * - VDD
     - inout
     - supply, 1.2 V
   * - VSS
     - inout
     - ground

The pins are listed in SPICE order.

Circuit
~~~~~~~

The cell is a mirror majority gate followed by an output inverter. The pull-down of the majority stage is (A | B) in series with (C | A & B), between VSS and the inner node z. Majority is self-dual, so the pull-up is the same network built of PMOS devices, between VDD and z. The middle node of the series network is m in the pull-down and mp in the pull-up. The inverter turns z into X.

.. list-table::
   :header-rows: 1
   :widths: 16 26 10 10

   * - stage
     - devices
     - w (um)
     - l (um)
   * - majority pull-down
     - XMN1 to XMN5, sg13_lv_nmos
     - 0.74
     - 0.13
   * - majority pull-up
     - XMP1 to XMP5, sg13_lv_pmos
     - 1.12
     - 0.13
   * - output inverter
     - XMN6 and XMP6
     - 0.74 and 1.12
     - 0.13

The cell holds 12 transistors, as the textbook form AB | C(A | B) would. That form is not used because of the layout. With every device of a row in one diffusion strip, z lies between the two diffusion regions of m (and of mp in the PMOS row), and only the form above lets z leave the stack without Metal1 crossing the m and mp wires. The cost is a path three devices high for the A & B case in both networks. The lowest device of that path is paralleled by the other device of the (A | B) pair, which also conducts in that case.

Layout
~~~~~~

The cell is drawn by the stick-diagram generator. Its gate columns from left to right are A, A, B, C, B and the inverter input z, holding the device pairs XMN1/XMP1 to XMN6/XMP6. Each row is one diffusion strip without a break, with the regions VSS, m, k, z, m, VSS and X in the NMOS row and VDD, mp, kp, z, mp, VDD and X in the PMOS row. The cell is 8 sites wide, 3.84 um x 3.78 um = 14.515 um\ :sup:`2` inside its prBoundary. This is the figure cc_maj3_1.area_um2 that the lvs check reports in ``signoff run signoff/chord_carry.toml``.

The signal pins land on the Metal2 tracks below. The generator checks the landings and the edge margins of the row template whenever ``make`` draws the cell.

.. list-table::
   :header-rows: 1
   :widths: 8 20

   * - pin
     - Metal2 track, x (um)
   * - A
     - 0.48
   * - B
     - 1.44
   * - C
     - 1.92
   * - X
     - 3.36

lclayout trial
~~~~~~~~~~~~~~

lclayout did not route the cell, so the cell is drawn. The trial tool that ``make lclayout-trial`` runs (``python -m chord_carry.trial``) was run with the cell and a plain inverter (``python -m chord_carry.trial cc_maj3_1 tests/cases/inv_trial.spice``). It allows 3 placement candidates, 200 routing iterations a candidate and 60 s a cell. cc_maj3_1 was run a second time with 1000 iterations (``python -m chord_carry.trial cc_maj3_1 --iterations 1000 --timeout 200``).

.. list-table::
   :header-rows: 1
   :widths: 12 10 40 8

   * - cell
     - iterations
     - result
     - time (s)
   * - cc_maj3_1
     - 200
     - "routing failed on 1 placement(s), reached maximum iterations (200); failed to create layout: Out of placement candidates"
     - 10.7
   * - cc_maj3_1
     - 1000
     - the same failure at 1000 iterations
     - 44.6
   * - inv_trial
     - 200
     - routed, passed lclayout's LVS, and passed the row template's margin and landing checks at 3 sites
     - 1.4

Times are wall-clock and vary by about a second between runs. A repeat of the first command took 9.1 s for cc_maj3_1 and 1.4 s for the inverter, with the same results. No DRC or LVS was run on the inverter's row cell.

lclayout's placer offered one placement only, with the columns A, A, B, C, B and z. In that placement the strap that joins z in the two rows divides the cell, and m, mp and B must all cross it. The lclayout technology file allows horizontal Metal1 only on the rails and on three rows in the channel between the diffusions (y 1.26, 1.68 and 2.10 um).

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

cc_maj3_1 is compared with the kit composition nand2_1(nand2_1(A, B), o21ai_1(A, B, C)). Its area of 23.59 um\ :sup:`2` (2 x 7.2576 + 9.072) is taken from the area attributes of the kit's typical Liberty file (sg13g2_stdcell_typ_1p20V_25C).

.. list-table::
   :header-rows: 1
   :widths: 16 30 10

   * - kit cell
     - connection
     - area (um\ :sup:`2`)
   * - sg13g2_nand2_1
     - Y=ab A=A B=B
     - 7.2576
   * - sg13g2_o21ai_1
     - Y=abc A1=A A2=B B1=C
     - 9.072
   * - sg13g2_nand2_1
     - Y=X A=ab B=abc
     - 7.2576

Delay, energy and their ratios to the kit composition have not been measured. They come with characterisation and the maj3_1 bench, which are not written yet, so no figures are given here.

Sign-off
~~~~~~~~

The state below is from ``signoff run signoff/chord_carry.toml``, whose verdict is SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 10 8 42

   * - check
     - result
     - detail
   * - drc
     - pass
     - No violation. Density rules were not run on the cell, and antenna rules are not run.
   * - abutment
     - pass
     - No violation on 339 side-by-side junctions in 23 rows, beside every cell of the kit.
   * - lvs
     - pass
     - 12 devices and 6 ports match, and the port order is that of the LEF's pins.
   * - pex
     - pass
     - 3.258 fF and no resistors of wiring in the extracted netlist.
   * - lef
     - pass
     - 6 pins, 3.84 by 3.78 um, and no metal outside a PIN or OBS.
   * - original
     - pass
     - The cell differs from all 168 kit cells.
   * - maj3_1_area
     - fail
     - 18.965 um\ :sup:`2` against a limit of 18.6 um\ :sup:`2`.

The area row fails because signoff measures a row cell by the bounding box of every layer, so the NWell and rail overhang count (4.32 um x 4.39 um = 18.96 um\ :sup:`2`). The row is on the pending list with a reason starting with 'tool:'. The project's own test (tests/test_area.py) holds the prBoundary area, 14.515 um\ :sup:`2`, to the limit.

The lvs check also holds a second item for the cell, which fails because the check reads the schematic of every listed cell and the undrawn cells have none yet. The logic check waits for the Verilog model, and the bench rows (transitions, errors, delay and the kit ratios) wait for the maj3_1 bench. All of these are on the pending list.

Cells not drawn yet
-------------------

The cells below are listed in the library with method "none". None has a schematic or a layout yet.

.. list-table::
   :header-rows: 1
   :widths: 12 30 38

   * - cell
     - function
     - planned circuit
   * - cc_xorxnor_1
     - X = A ^ B, Y = !(A ^ B)
     - module 1 of the hybrid adder, both outputs buffered by inverters
   * - cc_fa_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - hybrid adder: module 1, XOR sum stage with one output inverter, complementary CMOS carry
   * - cc_fa_2
     - as cc_fa_1, drive 2
     - cc_fa_1 with two-finger output stages
   * - cc_ha_1
     - S = A ^ B, CO = A & B
     - static 14-transistor adder, S = NOR(NOR(A, B), A & B), CO from NAND2 and inverter
   * - cc_xor3_1
     - X = A ^ B ^ C
     - modules 1 and 2 of the hybrid adder
   * - cc_fa28_1
     - as cc_fa_1
     - 28-transistor complementary CMOS mirror adder, the reference
   * - cc_cmp42_1
     - S = A ^ B ^ C ^ D ^ CI, CO = maj(A, B, C), CY = maj(A ^ B ^ C, D, CI)
     - two adder cores, the inner sum kept unbuffered inside the cell

The hybrid adder and its modules follow Section III of "A Review of 0.18-um Full Adder Performances for Tree Structured Arithmetic Circuits".
