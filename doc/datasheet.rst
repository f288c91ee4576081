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
   * - A | B to the rails
     - XMN1 and XMN5, XMP1 and XMP5
     - 0.64 and 1.24
     - 0.13
   * - A & B stack
     - XMN2 and XMN3, XMP2 and XMP3
     - 0.74 and 1.22
     - 0.13
   * - C into z
     - XMN4 and XMP4
     - 0.70 and 1.12
     - 0.13
   * - output inverter
     - XMN6 and XMP6
     - 0.82 and 1.02
     - 0.13

The widths are those of the sizing loop of Section IV-B of the review (doc/sizing.rst), which started from the kit inverter's widths (0.74 and 1.12 um) on every device. The cell holds 12 transistors, as the textbook form AB | C(A | B) would. That form is not used because of the layout. With every device of a row in one diffusion strip, z lies between the two diffusion regions of m (and of mp in the PMOS row), and only the form above lets z leave the stack without Metal1 crossing the m and mp wires. The cost is a path three devices high for the A & B case in both networks. The lowest device of that path is paralleled by the other device of the (A | B) pair, which also conducts in that case.

Layout
~~~~~~

The cell is drawn by the stick-diagram generator. Its gate columns from left to right are A, A, B, C, B and the inverter input z, holding the device pairs XMN1/XMP1 to XMN6/XMP6. Each row is one diffusion strip without a break, with the regions VSS, m, k, z, m, VSS and X in the NMOS row and VDD, mp, kp, z, mp, VDD and X in the PMOS row. The cell is 8 sites wide, 3.84 um x 3.78 um = 14.515 um\ :sup:`2` inside its prBoundary. This is the figure cc_maj3_1.area_um2 that the lvs check reports in ``signoff run signoff/chord_carry.toml``.

The signal pins land on the Metal2 tracks below. The generator checks the landings and the edge margins of the row template whenever ``make`` draws the cell. The antenna areas are those of lef/cc_maj3_1.lef, measured on the layout by the build.

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 20

   * - pin
     - Metal2 track, x (um)
     - antenna gate area (um\ :sup:`2`)
     - antenna diffusion area (um\ :sup:`2`)
   * - A
     - 0.48
     - 0.4836
     - none
   * - B
     - 1.44
     - 0.4836
     - none
   * - C
     - 1.92
     - 0.2418
     - none
   * - X
     - 3.36
     - none
     - 0.8835

lclayout trial
~~~~~~~~~~~~~~

cc_maj3_1 is drawn. lclayout routes it with every placer, and the cell it gives is clean in the kit's DRC deck after adoption, but it is 11 sites wide (5.28 um x 3.78 um = 19.96 um\ :sup:`2`) against the area row of 18.6 um\ :sup:`2`. The drawn cell takes 8 sites. lclayout makes a cell one gate pitch wider than its columns, so the six columns of cc_maj3_1 at the 0.72 um gate pitch take 5.04 um, which the row rounds up to 11 sites. At most 10 sites (18.14 um\ :sup:`2`) meet the row.

The trial (``python -m chord_carry.trial cc_maj3_1 tests/cases/inv_trial.spice``, which ``make lclayout-trial`` runs for every cell with a schematic) ran lclayout 0.0.18 once with each placer, with at most 3 placement candidates, 200 routing iterations a candidate and 60 s a run. Each routed cell was put on the row template, run through the kit's DRC deck without density rules and measured by its prBoundary. Every placer offered one placement candidate.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 8 10 8 8

   * - cell
     - placer
     - iterations
     - sites
     - area (um\ :sup:`2`)
     - kit DRC
     - time (s)
   * - cc_maj3_1
     - meta
     - 12
     - 11
     - 19.96
     - clean
     - 3.8
   * - cc_maj3_1
     - hierarchical
     - 24
     - 12
     - 21.77
     - clean
     - 7.3
   * - cc_maj3_1
     - smt
     - 12
     - 11
     - 19.96
     - clean
     - 6.4
   * - cc_maj3_1
     - flat
     - 12
     - 11
     - 19.96
     - clean
     - 4.2
   * - inv_trial
     - each placer
     - 1
     - 3
     - 5.44
     - clean
     - 0.9 to 1.4

Times are lclayout's wall-clock time alone, and the whole trial took 83 s with two runs at a time. The hierarchical placer does not repeat from run to run, although the trial fixes Python's hash seed. In the run above it left an empty column, and in an earlier run of the same command it placed cc_maj3_1 in 11 sites after 12 iterations, as the other placers did. The meta, smt and flat placers gave the same results in every run.

The lclayout technology file has no GatPoly to Metal1 spacing, because the kit has no such rule, so Metal1 can cross a gate column. Horizontal Metal1 can run on the rails and on rows at y 0.84, 1.26, 1.68, 2.10, 2.52 and 2.94 um. Each row is at least 0.48 um from a rail centre, which is half the rail, M1.b and half a wire. With the earlier file, which kept Metal1 off the gate columns (a 1 nm poly to Metal1 keep-out) and had no rows over the diffusions, no placer routed the cell in 200 iterations, and the default placer also failed at 1000.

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

The maj3_1 bench gives the figures below for the sized cell (``python -m chord_carry.bench cc_maj3_1`` at both corners, 2026-12-20 at 10:02, extracted netlists with wire resistance). Every ordered pair of the eight input vectors appears once (56 transitions, 2 ns a vector), each input comes through two sg13g2_inv_1 and the output drives one sg13g2_buf_1, for the cell and for the kit composition alike.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst delay (ps)
     - 132.8
     - 209.6
   * - kit composition's worst delay (ps)
     - 129.1
     - 203.7
   * - energy per transition (fJ)
     - 11.91
     - 9.44
   * - kit composition's energy per transition (fJ)
     - 14.03
     - 11.12
   * - kit_delay_ratio
     - 1.028
     - 1.029
   * - kit_energy_ratio
     - 0.849
     - 0.849
   * - kit_pdp_ratio
     - 0.873
     - 0.873

The delay rows (200 ps and 320 ps) and the energy and PDP rows pass. The delay ratio misses its row of 1.0 by 3 % and stands on the pending list. Before the sizing loop, at the kit inverter's widths, the cell gave 144.0 ps and 227.0 ps (kit_delay_ratio 1.115 and 1.114, kit_pdp_ratio 0.939 at both corners, ``signoff run`` of 2026-12-19 at 23:31).

Sign-off
~~~~~~~~

The state below is from ``signoff run signoff/chord_carry.toml`` of 2026-12-20 at 10:11, after the sizing loop, whose verdict is SIGNOFF OPEN.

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
     - No violation on the junctions that the run laid, as for cc_xorxnor_1 below.
   * - lvs
     - pass
     - 12 devices and 6 ports match, and the port order is that of the LEF's pins.
   * - pex
     - pass
     - 3.239 fF and 34 resistors of wiring in the extracted netlist.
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

The logic, liberty and arcs checks pass at both corners (see Timing and power views). Of the maj3_1 bench rows, only the delay ratio to the kit composition fails, and it is on the pending list.

cc_xorxnor_1
------------

cc_xorxnor_1 gives both X = A ^ B and Y = !(A ^ B) from one pair of inputs, at drive strength 1. Both outputs come through inverters, so neither is a pass-transistor node and each drives a load as a static gate does.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40

   * - pin
     - direction
     - description
   * - X
     - output
     - A ^ B
   * - Y
     - output
     - !(A ^ B)
   * - A
     - input
     - data input, also a source of the pass devices
   * - B
     - input
     - data input, also a source of the pass devices
   * - VDD
     - inout
     - supply, 1.2 V
   * - VSS
     - inout
     - ground

The pins are listed in SPICE order.

Circuit
~~~~~~~

The cell is module 1 of the hybrid adder of Section III-A of "A Review of 0.18-um Full Adder Performances for Tree Structured Arithmetic Circuits", with an inverter on each output. The copy of the paper has no figures, so the circuit was rebuilt from the text. A pMOS pass pair forms p = A ^ B (XMP1 passes B under A, XMP2 passes A under B), and an nMOS pass pair forms pn = !(A ^ B) the same way. The feedback pair restores the weak levels that the pass devices leave: XMP3 pulls pn up while p is low, and XMN3 pulls p down while pn is high. Two series pMOS devices (XMP4, XMP5) drive pn high at A = B = 0, and two series nMOS devices (XMN4, XMN5) drive p low at A = B = 1. These are the transitions from 01 to 00 and from 10 to 11 that the paper names as the slow cases of the six-transistor circuit. The inner node of the series pMOS pair is kp and that of the nMOS pair is k. X is the inverse of pn and Y the inverse of p.

.. list-table::
   :header-rows: 1
   :widths: 16 26 10 10

   * - stage
     - devices
     - w (um)
     - l (um)
   * - pass pairs
     - XMP1, XMP2, XMN1, XMN2
     - 1.12 and 0.74
     - 0.13
   * - feedback pair
     - XMP3, XMN3
     - 0.43 and 0.32
     - 0.13
   * - series restoring devices
     - XMP4, XMP5, XMN4, XMN5
     - 1.12 and 0.74
     - 0.13
   * - output inverters
     - XMN6/XMP6 (X), XMN7/XMP7 (Y)
     - 0.74 and 1.12
     - 0.13

The cell holds 14 transistors: six in the pass and feedback circuit, four restoring devices and four in the inverters. The feedback pair is narrow (XMP3 0.43 um, XMN3 0.32 um), because at full width it fights the pass pairs on every slow transition (see Comparison with the kit). Every other device has the width of the kit's inverter. No state of A and B sets a path from VDD to VSS through the pass and feedback circuit. A and B drive the sources of the pass devices as well as gates, so the input driver carries part of the switching current.

Layout
~~~~~~

The cell is drawn by the stick-diagram generator in three diffusion strips, 12 sites wide, 5.76 um x 3.78 um = 21.77 um\ :sup:`2` inside its prBoundary. This is the figure cc_xorxnor_1.area_um2 that the lvs check reports.

.. list-table::
   :header-rows: 1
   :widths: 14 18 30

   * - strip
     - gate columns
     - NMOS row, PMOS row
   * - X inverter
     - pn
     - VSS X, VDD X
   * - pass pairs
     - A, B
     - B pn A, B p A
   * - restoring devices and Y inverter
     - B, A, split, p
     - VSS k p VSS Y, VDD kp pn VDD Y

The pass pairs share no net with the other devices, so both rows break on each side of them. The inverters cannot share a column with the feedback pair, whose two devices take different gates, so the third column of the last strip is split. Its NMOS half (XMN3) takes pn through a contact on row 3, and its PMOS half (XMP3) is joined to the Y inverter's gate by poly above the PMOS fingers. Both halves are narrower than their neighbours, so the neighbours' diffusion steps down to their widths 0.09 um (Gat.e) before their gates. The contacts beside XMN3 sit on row 0, inside its 0.32 um, and VDD beside XMP3 on row 7, inside its 0.43 um. pn's contact on row 5 beside XMP3 lies in the wide part of its region, which takes 0.05 um more width and a contact 25 nm off the region's middle, toward the gate of XMP4. B reaches the restoring strip by poly below the NMOS fingers, under the A region of the pass pairs. In Metal1, pn leaves the pass pairs on row 0 under the input straps and p on row 6 over them, and the rail regions let both pass on rows 1 to 6.

Besides the two breaks, each 0.21 um of Act.b with an end region on either side, the drawing adds 0.80 um of space: 0.22 um around the X inverter's gate and 0.22 um in the second break for pn's climbs, 0.19 um in the pass pairs for the gate pads beside the input straps, and 0.17 um beside the Y strap for p's drop at the Y inverter's gate. The cell meets the area row of 21.8 um\ :sup:`2` with 0.03 um\ :sup:`2` to spare, and it misses the stretch row of 16.4 um\ :sup:`2` (9 sites).

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 20

   * - pin
     - Metal2 track, x (um)
     - antenna gate area (um\ :sup:`2`)
     - antenna diffusion area (um\ :sup:`2`)
   * - X
     - 0.96
     - none
     - 0.8835
   * - Y
     - 5.28
     - none
     - 0.9486
   * - A
     - 3.36
     - 0.4836
     - 0.7254
   * - B
     - 1.44
     - 0.4836
     - 0.6324

The antenna areas are those of lef/cc_xorxnor_1.lef, measured on the layout by the build. Each gate area is 2 x 1.12 x 0.13 + 2 x 0.74 x 0.13, and each diffusion area is the width of the pin's diffusion regions times 0.74 + 1.12 um.

lclayout trial
~~~~~~~~~~~~~~

cc_xorxnor_1 is drawn because no lclayout placer gives a routed cell. The trial (``make lclayout-trial``, run of 2026-12-19 at 22:20) ran lclayout 0.0.18 once with each placer, with at most 3 placement candidates, 200 routing iterations a candidate and 60 s a run.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 36 8

   * - cell
     - placer
     - iterations
     - result
     - time (s)
   * - cc_xorxnor_1
     - meta
     - 0
     - stopped: a route of p is blocked by reserved nodes
     - 1.9
   * - cc_xorxnor_1
     - hierarchical
     - 0
     - stopped: a route of p is blocked by reserved nodes
     - 2.0
   * - cc_xorxnor_1
     - smt
     - 200
     - timed out after 60 s
     - 60.1
   * - cc_xorxnor_1
     - flat
     - 0
     - stopped: a route of p is blocked by reserved nodes
     - 1.7

A second run with the inner nets renamed (p to h, pn to hn) stopped the same way on h, so the failure does not come from the net names.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

cc_xorxnor_1 is compared with sg13g2_xor2_1 (X=X A=A B=B) beside sg13g2_xnor2_1 (Y=Y A=A B=B). Their area is 29.03 um\ :sup:`2` (2 x 14.5152), from the area attributes of the kit's typical Liberty file, against 21.77 um\ :sup:`2` for the cell. The xorxnor_1 bench (12 transitions, set up as for maj3_1, one sg13g2_buf_1 on each output) gives the figures below, from ``signoff run signoff/chord_carry.toml`` of 2026-12-20 at 00:03.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst delay (ps)
     - 142.2
     - 239.5
   * - kit composition's worst delay (ps)
     - 96.2
     - 155.5
   * - skew
     - 0.088
     - 0.091
   * - energy per transition (fJ)
     - 22.37
     - 17.80
   * - kit composition's energy per transition (fJ)
     - 21.91
     - 17.40
   * - kit_delay_ratio
     - 1.48
     - 1.54
   * - kit_energy_ratio
     - 1.021
     - 1.023
   * - kit_pdp_ratio
     - 1.51
     - 1.57

The transition, error, delay and skew rows pass, and the three ratios to the kit fail, the energy ratio by 2 %. The slow transitions are those where the pass pairs must overturn the feedback pair. With every device at the kit inverter's width, as first drawn, the worst delay was 262.8 ps (typ_1p20V_25C) and 395.0 ps (slow_1p08V_125C), and with only the feedback nMOS narrowed to 0.32 um it was 162.7 ps and 251.5 ps: on the step from AB = 00 to 01, B's driver stalled near 1.03 V against the pass network, and p and pn pulled against each other for about 200 ps before X and Y switched. The feedback devices only restore levels, so they can be much weaker than the pass devices. Runs of the bench on resized schematics (``python -m chord_carry.bench cc_xorxnor_1 --corner typ_1p20V_25C --netlist ...``, 2026-12-19 from 23:27 to 23:50, schematics without wiring) gave the following.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - widths (um)
     - delay (ps)
     - kit_delay_ratio
     - kit_energy_ratio
     - kit_pdp_ratio
   * - all at the kit inverter's width
     - 276.5
     - 2.88
     - 1.493
     - 4.29
   * - feedback nMOS 0.32
     - 162.7
     - 1.69
     - 1.123
     - 1.90
   * - feedback nMOS 0.32, feedback pMOS 0.77
     - 144.2
     - 1.50
     - 1.046
     - 1.57
   * - feedback nMOS 0.32, feedback pMOS 0.43 (as drawn now)
     - 129.8
     - 1.35
     - 0.979
     - 1.32
   * - feedback pair 0.15
     - 126.0
     - 1.31
     - 0.918
     - 1.20
   * - feedback pair 0.15, pass pMOS 0.8, pass nMOS 0.5
     - 126.7
     - 1.32
     - 0.837
     - 1.10
   * - pass pMOS 0.8, pass nMOS 0.5, feedback pair at full width
     - fails (10 errors)
     -
     -
     -

Narrow pass devices alone let the feedback pair hold the old state, so the two must be resized together. The feedback pair cannot go below 0.32 um (nMOS) and 0.43 um (pMOS) in this drawing, because the contacts on row 0 and row 7 beside it must fit inside its fingers, and the pass pairs cannot be narrowed without moving the contacts that pn and p pass under and over. On the extracted netlist the drawn sizes give 142.2 ps against the schematic's 129.8 ps, the difference being the wiring. None of these sizes reaches the kit composition's delay, so the ratio rows stay on the pending list for the sizing study.

Sign-off
~~~~~~~~

From ``signoff run signoff/chord_carry.toml`` (verdict SIGNOFF OPEN):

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
     - No violation on the 500 side-by-side junctions laid in 29 rows. The drawn cells and the kit cells that the configuration lists make 682 junctions, and only a release run lays them all.
   * - lvs
     - pass
     - 14 devices and 6 ports match, and the port order is that of the LEF's pins.
   * - pex
     - pass
     - 6.010 fF and 44 resistors of wiring in the extracted netlist.
   * - lef
     - pass
     - 6 pins, 5.76 by 3.78 um, and no metal outside a PIN or OBS.
   * - original
     - pass
     - The cell differs from all 168 kit cells.
   * - faults
     - pass
     - xorxnor_swapped is refused by the generator, and xorxnor_labels_swapped is caught by lvs.
   * - xorxnor_1_area
     - fail
     - 27.39 um\ :sup:`2` (6.24 um x 4.39 um, the bounding box of every layer) against a limit of 21.8 um\ :sup:`2`.

The area row stands on the pending list with a reason starting with 'tool:', as cc_maj3_1's does, and tests/test_area.py holds the prBoundary area to the limit. The fault xorxnor_swapped (tests/faults/xorxnor_swapped.patch) exchanges the names X and Y in the cell's drawing. The generator then contacts neither output strap to a drain and refuses the drawing, naming X's region d1 as holding no contact of its net (``signoff run --only faults`` of 2026-12-20 at 16:30). The fault xorxnor_labels_swapped exchanges the X and Y labels in the built layout (tests/faults/swap_labels.py), which the generator never sees, and lvs fails on it. The logic, liberty and arcs checks pass at both corners. The delay, ratio and PDP rows of the xorxnor_1 bench fail, as Comparison with the kit describes.

cc_ha_1
-------

cc_ha_1 is a half adder, S = A ^ B and CO = A & B, at drive strength 1. Both outputs come from static CMOS stages, and neither output drives a gate inside the cell.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40

   * - pin
     - direction
     - description
   * - S
     - output
     - A ^ B
   * - CO
     - output
     - A & B
   * - A
     - input
     - data input
   * - B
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

The cell is the kit's xor2 form beside an AND2. A NOR2 forms nor = !(A | B), and an AOI21 forms S = !(A & B | nor), which is 1 when exactly one input is 1. A NAND2 forms nand = !(A & B), and an inverter turns it into CO. The S stage takes its gates from A, B and nor, so the load on CO does not reach S. The inner node of the NOR2's series pMOS pair is q, those of the AOI21 are k (series nMOS) and t (pMOS), and that of the NAND2 is m.

.. list-table::
   :header-rows: 1
   :widths: 16 26 10 10

   * - stage
     - devices
     - w (um)
     - l (um)
   * - nor2 (nor)
     - XMN1, XMN2, XMP1, XMP2
     - 0.55 and 0.84
     - 0.13
   * - aoi21 (S)
     - XMN3, XMN4, XMN5, XMP3, XMP4, XMP5
     - 0.64 and 0.84
     - 0.13
   * - nand2
     - XMN6, XMN7, XMP6, XMP7
     - 0.64 and 0.84
     - 0.13
   * - inverter (CO)
     - XMN8, XMP8
     - 0.55 and 1.12
     - 0.13

The NAND2 and the NOR2's nMOS devices have the widths of the kit's sg13g2_and2_1 and sg13g2_xor2_1. The AOI21, the NOR2's pMOS devices and the inverter's nMOS device are narrower than the kit's, to hold the energy ratio to the kit composition under 1.0. With the kit's widths throughout, the drawn cell gave a kit_energy_ratio of 1.061 and a kit_delay_ratio of 1.126 at typ_1p20V_25C (ha_1 bench by hand, 2026-12-21 at 03:29). The widths were chosen on that extracted netlist with the device widths and junction areas scaled (ha_1 bench at typ_1p20V_25C, 2026-12-21 from 03:37 to 03:41). The fifth row gave 0.973 at slow_1p08V_125C.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - narrowed from the kit's widths
     - kit_energy_ratio
     - kit_delay_ratio
   * - none
     - 1.061
     - 1.126
   * - inverter 0.55 and 0.84
     - 1.039
     - 1.126
   * - AOI21 pMOS 0.84
     - 1.023
     - 1.164
   * - both
     - 1.001
     - 1.165
   * - both, NOR2 pMOS 0.84, AOI21 nMOS 0.64
     - 0.970
     - 1.188
   * - as the last, inverter pMOS at 1.12
     - 0.982
     - 1.188

The last row was drawn, because an inverter pMOS of 0.84 um puts the CO strap within M1.b of nand's drop to the inverter's gate.

Layout
~~~~~~

The cell is drawn by the stick-diagram generator in two diffusion strips, 11 sites wide, 5.28 um x 3.78 um = 19.96 um\ :sup:`2` inside its prBoundary. This is the figure cc_ha_1.area_um2 that the lvs check reports, and it meets the area row of 21.8 um\ :sup:`2`.

.. list-table::
   :header-rows: 1
   :widths: 14 18 30

   * - strip
     - gate columns
     - NMOS row, PMOS row
   * - aoi21
     - nor, B, A
     - S VSS k S, S t VDD t
   * - nor2, nand2 and inverter
     - A, B, B, A, nand
     - nand m VSS nor VSS CO, nor q VDD nand VDD CO

The PMOS row cannot be one strip, because four of its nodes (nor, CO, t and S) have an odd number of device terminals. With one break, at most one region can go without a contact, so the bare columns take 4.91 um, more than 10 sites. ``python -m chord_carry.orders cc_ha_1`` lists the one-break orders and the net pairs whose terminals interleave around the cell edge, which Metal1 alone cannot draw. Each of the 36 orders without split columns has such a pair, always nand with nor. The drawing takes entry 22 of that list, whose only such pair is nand with nor, and its Metal1 paths are drawn by hand. A joins g3 and g4 by poly below the fingers across the break, and B joins g5 and g6 above them. Two Metal2 jumpers make the crossing: nor climbs from its row 2 wire to its PMOS drain at d4 on track 5, and nand runs from its NMOS drain at d4 over the A, B and nor wires on track 6.

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 20

   * - pin
     - Metal2 track, x (um)
     - antenna gate area (um\ :sup:`2`)
     - antenna diffusion area (um\ :sup:`2`)
   * - S
     - 0.48
     - none
     - 0.7208
   * - CO
     - 4.80
     - none
     - 0.5678
   * - A
     - 3.84
     - 0.5655
     - none
   * - B
     - 1.44
     - 0.5655
     - none

The antenna areas are those of lef/cc_ha_1.lef, measured on the layout by the build.

lclayout trial
~~~~~~~~~~~~~~

cc_ha_1 is drawn because no lclayout placer gives a routed cell. The trial (``python -m chord_carry.trial cc_ha_1``, run of 2026-12-21 at 03:45) ran lclayout 0.0.18 once with each placer, with at most 3 placement candidates, 200 routing iterations a candidate and 60 s a run. Every placer (meta, hierarchical, smt and flat) timed out after 60 s.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

cc_ha_1 is compared with sg13g2_xor2_1 (X=S A=A B=B) beside sg13g2_and2_1 (X=CO A=A B=B). Their area is 23.59 um\ :sup:`2` (14.5152 + 9.072), from the area attributes of the kit's typical Liberty file, against 19.96 um\ :sup:`2` for the cell. The ha_1 bench (12 transitions, set up as for maj3_1, one sg13g2_buf_1 on each output) gives the figures below, from runs by hand on 2026-12-21 at 03:43 (``python -m chord_carry.bench cc_ha_1 --corner ...``).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst delay of S (ps)
     - 110.6
     - 178.5
   * - worst delay of CO (ps)
     - 93.0
     - 150.5
   * - kit composition's worst delay of S (ps)
     - 92.1
     - 148.5
   * - kit composition's worst delay of CO (ps)
     - 91.6
     - 148.1
   * - energy per transition (fJ)
     - 17.35
     - 13.83
   * - kit composition's energy per transition (fJ)
     - 17.50
     - 13.91
   * - kit_delay_ratio
     - 1.201
     - 1.201
   * - kit_energy_ratio
     - 0.992
     - 0.994
   * - kit_pdp_ratio
     - 1.191
     - 1.194

The transition, error, delay (220 ps and 350 ps) and energy rows pass. S is 20 % slower than the kit's xor2, because its AOI21 pMOS devices are 0.84 um against the kit's 1.12 um, so the delay and PDP ratios fail and stand on the pending list for the sizing study. The skew between S and CO is 0.16, and no row bounds it for this cell.

The ha_1_co_load bench (``python -m chord_carry.sideload cc_ha_1 S CO``) re-simulates each S arc of the Liberty from a settled start at 0.0186 ns into 1 fF and at the table centre, with CO at its min_capacitance, at the largest CO load in the multiplier block and at its max_capacitance. Its figure, the worst distance from the arc over 5 % of the arc or 2 ps, is given under Sign-off.

Sign-off
~~~~~~~~

In ``signoff run signoff/chord_carry.toml`` of 2026-12-21 at 04:06 (verdict SIGNOFF OPEN) cc_ha_1 passes drc, abutment, lvs (16 devices and 6 ports), pex, lef and original, and logic, liberty and arcs at both corners. The ha_1_co_load bench gives 0.076 at typ_1p20V_25C and 0.053 at slow_1p08V_125C against its row of 1.0, with 23.26 fF and 22.49 fF as the largest CO load in the block. Its area row fails on signoff's bounding box (5.76 um x 4.39 um = 25.29 um\ :sup:`2`) and stands on the pending list with a reason starting with 'tool:', as those of the other cells do.

cc_fa_1 (schematic)
-------------------

cc_fa_1 is the hybrid full adder of Section III of "A Review of 0.18-um Full Adder Performances for Tree Structured Arithmetic Circuits", with S = A ^ B ^ CI and CO = A&B | B&CI | A&CI at drive strength 1. Its schematic is in cells/cc_fa_1.spice. The cell is not laid out yet (see Layout below), so it has no LEF, Liberty or Verilog view and takes no part in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40

   * - pin
     - direction
     - description
   * - S
     - output
     - A ^ B ^ CI
   * - CO
     - output
     - A&B | B&CI | A&CI
   * - A
     - input
     - data input, also a source of the pass devices
   * - B
     - input
     - data input, also a source of the pass devices
   * - CI
     - input
     - carry input, also a source of the sum stage's pass devices
   * - VDD
     - inout
     - supply, 1.2 V
   * - VSS
     - inout
     - ground

The pins are listed in SPICE order.

Circuit
~~~~~~~

The copy of the paper has no figures, so the circuit was rebuilt from the text. Module 1 is the circuit of cc_xorxnor_1 without its inverters: pass pairs form p = A ^ B and pn = !(A ^ B), the feedback pair (XMP3, XMN3) restores their weak levels, and two series pMOS and two series nMOS devices drive pn high at A = B = 0 and p low at A = B = 1. Module 2 forms sn = !(p ^ CI) and inverts it to S. Its transmission gate (XMN6 under p, XMP6 under pn) passes CI to sn where p = 1. Where p = 0, XMP7 passes pn (then 1) to sn while CI = 0, and XMN7 passes p (then 0) while CI = 1, so sn = !CI. Where p = 1, XMP7 and XMN7 pass the same level as the transmission gate, and no state sets two levels on sn. Module 3 is complementary CMOS, cn = !(A&B | CI&p), with A and B in series and CI and p in series in the pull-down, the pairs in parallel in the pull-up, and an inverter to CO. This is equation (5) of the paper, CO = A&B | CI&(A ^ B).

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 10

   * - stage
     - devices
     - w (um)
     - l (um)
   * - pass pairs
     - XMP1, XMP2, XMN1, XMN2
     - 1.12 and 0.74
     - 0.13
   * - feedback pair
     - XMP3, XMN3
     - 0.43 and 0.32
     - 0.13
   * - series restoring devices
     - XMP4, XMP5, XMN4, XMN5
     - 1.12 and 0.74
     - 0.13
   * - sum stage
     - XMN6, XMP6, XMP7, XMN7
     - 0.74 and 1.12
     - 0.13
   * - S inverter
     - XMN8, XMP8
     - 0.74 and 1.12
     - 0.13
   * - carry stage
     - XMN9 to XMN12, XMP9 to XMP12
     - 0.74 and 1.12
     - 0.13
   * - CO inverter
     - XMN13, XMP13
     - 0.74 and 1.12
     - 0.13

The cell holds 26 transistors: ten in module 1, six in module 2 and ten in module 3. The feedback pair has the widths of cc_xorxnor_1, and every other device the width of the kit's inverter. The sizing study of Section IV-B will resize it. A carry stage in the multiplexer form of Section III-C, cn = !(p&CI | pn&A), gives the same function without B. On the fa_1 bench below it was slower, 253.9 ps against 237.2 ps at typ_1p20V_25C, so the form of equation (5) is kept.

Schematic figures
~~~~~~~~~~~~~~~~~

The benches run on the schematic by hand, without wiring, give the figures below (``python -m chord_carry.bench cc_fa_1 --netlist cells/cc_fa_1.spice`` and ``python -m chord_carry.cascade cc_fa_1 --netlist cells/cc_fa_1.spice``, 2026-12-20 between 00:30 and 01:00, and the cascade again at 03:38 for the first adder's power). The kit composition is 2 sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1, 45.32 um\ :sup:`2` in the kit's Liberty, extracted as signoff extracts kit cells.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - fa_1: worst delay over 56 transitions (ps)
     - 237.2
     - 381.7
   * - fa_1: skew
     - 0.013
     - 0.005
   * - fa_1: energy per transition (fJ)
     - 32.67
     - 25.77
   * - fa_1: kit_delay_ratio
     - 1.042
     - 1.048
   * - fa_1: kit_energy_ratio
     - 1.050
     - 1.043
   * - fa_1: kit_pdp_ratio
     - 1.094
     - 1.093
   * - cascade_fa_1: delay, inputs to the fourth adder's last output (ps)
     - 648.7
     - 1046.8
   * - cascade_fa_1: kit_delay_ratio
     - 1.196
     - 1.202
   * - cascade_fa_1: kit_pdp_ratio
     - 1.264
     - 1.266
   * - cascade_fa_1: power of the first adder (uW)
     - 18.57
     - 14.66
   * - cascade_fa_1: the first adder's power times the cascade delay (fJ)
     - 12.05
     - 15.35
   * - tree_fa_1: worst delay of the adder under test over 56 transitions (ps)
     - 274.6
     - 441.0
   * - tree_fa_1: energy of the adder under test per transition (fJ)
     - 49.80
     - 39.41
   * - tree_fa_1: power of the adder under test (uW)
     - 24.90
     - 19.70
   * - tree_fa_1: PDP (fJ)
     - 6.84
     - 8.69
   * - tree_fa_1: kit_delay_ratio
     - 0.833
     - 0.891
   * - tree_fa_1: kit_energy_ratio
     - 1.294
     - 1.290
   * - tree_fa_1: kit_pdp_ratio
     - 1.078
     - 1.149

Both benches count no errors. The first adder's power is drawn from its own supply and through the input drivers, less the drivers alone, as the fa_1 bench counts a cell's energy. It holds more than half of the cascade's energy, because the first adder takes every transition and the others switch only when the carry ripples. On the schematic the delay rows (300 ps and 480 ps, 900 ps and 1,450 ps) and the skew row pass, and every ratio row fails. In the cascade each cell adder after the first adds about 140 ps against about 115 ps for the kit composition, because CI drives the sources of the sum stage's pass devices as well as gates. The tree bench of Section IV-A (``python -m chord_carry.tree cc_fa_1 --netlist cells/cc_fa_1.spice``, 2026-12-20, finished at 09:49 and 10:17, 25 minutes a corner on two cores) puts the adder under test behind three levels of adders (five, three and two) and ahead of a twelfth, every output driving one input. Its energy counts the adder's own supply and what the two adders that drive it draw because of it, found against a run of the same tree without it. The adder under test takes about 30 fJ a transition from its own supply and 19.8 fJ through its inputs at typ_1p20V_25C, against 28.1 and 10.4 fJ for the kit composition, so its pass inputs cost it the PDP row there while its delay is 17 % shorter than the kit's.

Layout
~~~~~~

No layout of the cell has been found yet. The lclayout trial (``python -m chord_carry.trial cc_fa_1``, 2026-12-20 at 00:45, every placer, 3 candidates, 200 iterations, 60 s) gave no routed cell: meta, hierarchical and flat stopped with "Graph has been disconnected by removal of reserved nodes (PN)", and smt timed out. A second run of smt and meta with 900 s a run (01:07) ended the same way.

For the generator, no order of the 26 devices shares diffusion in both rows with fewer than four strips unless columns are split, and with at most one split column per strip no three-strip order exists. The four-strip orders are about 18 sites wide before any room for wiring, against the area row of 36.3 um\ :sup:`2` (20 sites). The crossings of p and pn, which leave the pass pairs on opposite rows to the ones that the other modules take them on, and of A, B and CI, which reach three modules, have to be made in Metal1 and poly alone. A grid model of the generator's rows and columns, solved by CP-SAT outside the library, found no route for the six four-strip orders of lowest wiring density that were tried at 24 sites. The model is stricter than the generator in places (it found no route for cc_xorxnor_1's own order until it allowed a wire through a break off the break's middle, as that drawing does), so these runs do not show that no route exists. The same model found no route at 17 sites for any of the 66 orders of cc_xor3_1 (modules 1 and 2 and an inverter, in three strips with straight or split columns) that it was given. With its pad rules switched off, three of four of those orders still had no route and the fourth was undecided after 120 s, which points to the crossings rather than the spacing. The cell's rows stay on the pending list with that reason.

With Metal2 jumpers, a first drawing (tests/cases/fa1_attempt/cc_fa_1.draw.py, 2026-12-20) puts the devices in five strips: the S inverter, module 2 as in cc_xor3_1, module 3 in the order p, CI, A, B with its gates bridged to the neighbouring strips, the pass pairs, and the restoring devices with the CO inverter. Its bare columns take 8.99 um (19 sites), and at 20 sites, the area row, it has 0.61 um to spare. The generator refuses it. Its p and pn jumpers are not yet on tracks, and the break between module 3 and the pass pairs must carry pn climbing from row 0 to row 2, p dropping from row 6 to row 4 and cn climbing from row 5 to row 7 beside A on row 3, because the A and B straps of the pass pairs leave only rows 0, 6 and 7 to cross them. Those three wires need about 1 um of room, more than the 20 sites leave, so the next attempt takes 22 or 23 sites and gives that break its room first, or joins A's strap through a jumper so that rows 2 to 4 cross it.

cc_xor3_1
---------

cc_xor3_1 is a three-input XOR, X = A ^ B ^ C, at drive strength 1. It is the sum half of the hybrid adder, and with cc_maj3_1 beside it forms a split full adder. It is the first cell of the library with Metal2 inside it.

.. list-table::
   :header-rows: 1
   :widths: 8 12 40

   * - pin
     - direction
     - description
   * - X
     - output
     - A ^ B ^ C
   * - A
     - input
     - data input, also a source of the pass devices
   * - B
     - input
     - data input, also a source of the pass devices
   * - C
     - input
     - data input, also a source of the sum stage's pass devices
   * - VDD
     - inout
     - supply, 1.2 V
   * - VSS
     - inout
     - ground

The pins are listed in SPICE order.

Circuit
~~~~~~~

The circuit is modules 1 and 2 of cc_fa_1 with C in place of CI, and the same device names and widths. Module 1 forms p = A ^ B and pn = !(A ^ B) with its feedback pair and series restoring devices, module 2 forms sn = !(p ^ C), and one inverter turns sn into X. The cell holds 16 transistors: ten in module 1, four in the sum stage and two in the inverter.

Schematic figures
~~~~~~~~~~~~~~~~~

The transitions bench run on the schematic by hand, without wiring (``python -m chord_carry.bench cc_xor3_1 --netlist cells/cc_xor3_1.spice``, 2026-12-20 at 09:43 and 09:45), gives the figures below. The kit composition is 2 sg13g2_xor2_1, extracted as signoff extracts kit cells.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst delay over 56 transitions (ps)
     - 214.7
     - 351.0
   * - energy per transition (fJ)
     - 20.95
     - 16.58
   * - kit_delay_ratio
     - 1.063
     - 1.086
   * - kit_energy_ratio
     - 1.067
     - 1.063
   * - kit_pdp_ratio
     - 1.134
     - 1.155

The bench counts no errors at either corner.

Layout
~~~~~~

The cell is drawn by the stick-diagram generator in three diffusion strips, 15 sites wide, 7.20 um x 3.78 um = 27.22 um\ :sup:`2` inside its prBoundary. This is the figure cc_xor3_1.area_um2 that the lvs check reports. It misses the area row of 23.6 um\ :sup:`2` (13 sites) by two sites, and the row stands on the pending list with that reason.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30

   * - strip
     - gate columns
     - NMOS row, PMOS row
   * - inverter and restoring devices
     - sn, B, A
     - X VSS k p, X VDD kp pn
   * - pass pairs
     - A, B
     - B pn A, B p A
   * - feedback pair and sum stage
     - pn, C, p
     - VSS p sn C, C sn pn VDD

The feedback pair and the sum stage share one strip when XMN3 stands with XMP6 (both gated by pn) and XMN6 with XMP3 (both gated by p), so no column is split. A split column of two wide devices cannot take both of its contacts, because both must lie on row 3, and none of these devices has a neighbour whose gate it could reach by poly. Three strips with two breaks are the fewest, because the pass pairs share no net with the other devices. A reaches the restoring devices by poly below the NMOS fingers, and B by Metal1 on row 3 from its strap in the pass pairs.

Metal1 and poly alone cannot make the crossings. p and pn leave the pass pairs on opposite sides to the ones that the restoring devices take them on, with B's row 3 wire between them, and sn comes from the sum stage over the pass pairs on row 7 to the inverter's gate. Inside the sum stage the terminals of C, sn and p lie on both sides of one another. Five Metal2 jumpers make these crossings:

.. list-table::
   :header-rows: 1
   :widths: 8 18 16 40

   * - net
     - Metal2 track, x (um)
     - rows joined
     - crossing
   * - pn
     - 1.92
     - 0 and 6
     - from below the pass pairs to its contact over the restoring devices, across B's row 3 wire
   * - p
     - 2.40
     - 1 and 6
     - from above the pass pairs to its contact under the restoring devices, across B and pn
   * - C
     - 5.28
     - 2 and 5
     - from its PMOS contact to its wire below the sum stage
   * - p
     - 5.76
     - 0 and 6
     - from its row over the sum stage to its NMOS contact
   * - sn
     - 6.24
     - 0 and 7
     - from its row over the sum stage to its NMOS contact

Each jumper is a 0.2 um Metal2 piece on its track with a Via1 at both ends, and every landing that has a wire on the next row is drawn 25 nm away from that wire (M1.b). The room that the cell takes beyond its 5.42 um of bare columns goes mainly to these jumpers: 0.43 um in the first break for the pn and p pair, 0.33 um in the restoring strip (0.11 um of it to clear the inverter's gate pad from the X strap) and 0.36 um in the sum stage to bring the regions onto the tracks, because the tracks are 0.48 um apart and contacted gates 0.51 um, and 0.22 um in the second break for pn's climb between A's strap and VSS. A 14-site drawing was tried (2026-12-20, not committed). With the pn and p jumpers on tracks 3 and 4, p crossing the pass pairs on row 7 and sn on row 6, the inverter strip and the first break take 0.48 um less, and everything up to A's strap is accepted. The sum stage then receives p on row 7 and sn on row 6, and two refusals remain there: sn's jumper landing on row 6 comes 0.13 um above pn's contact at d9 (M1.b), and p's step from row 7 down to its gate pad has no x that clears both that landing and VDD's contact at d10, which the narrow XMP3 allows only on row 7. The C pin's piece under the sum stage is the pin, and its piece at the PMOS contact, which only the jumper reaches, is an obstruction in the LEF. The antenna areas follow C through the jumper.

.. list-table::
   :header-rows: 1
   :widths: 8 20 20 20

   * - pin
     - Metal2 track, x (um)
     - antenna gate area (um\ :sup:`2`)
     - antenna diffusion area (um\ :sup:`2`)
   * - X
     - 0.48
     - none
     - 0.837
   * - A
     - 3.36
     - 0.4836
     - 0.7254
   * - B
     - 2.88
     - 0.4836
     - 0.7254
   * - C
     - 6.72
     - 0.2418
     - 1.03

The antenna areas are those of lef/cc_xor3_1.lef, measured on the layout by the build.

Comparison with the kit
~~~~~~~~~~~~~~~~~~~~~~~

cc_xor3_1 is compared with two sg13g2_xor2_1 in series, 29.03 um\ :sup:`2` against 27.22 um\ :sup:`2` for the cell. The xor3_1 bench on the extracted cell (``python -m chord_carry.bench cc_xor3_1 --corner CORNER``, 2026-12-20 at 16:20 and 16:23, 56 transitions, one sg13g2_buf_1 on X) gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst delay over 56 transitions (ps)
     - 277.1
     - 457.3
   * - kit composition's worst delay (ps)
     - 201.9
     - 323.2
   * - energy per transition (fJ)
     - 23.95
     - 19.18
   * - kit composition's energy per transition (fJ)
     - 19.64
     - 15.60
   * - kit_delay_ratio
     - 1.372
     - 1.415
   * - kit_energy_ratio
     - 1.220
     - 1.230
   * - kit_pdp_ratio
     - 1.674
     - 1.740

The bench counts no errors, and the delay rows (300 ps and 480 ps) pass. The ratio rows fail and stand on the pending list. The schematic gave 214.7 ps at typ_1p20V_25C, so the layout adds 29 % to the worst delay and 14 % to the energy. Its extracted wiring is 9.42 fF (signoff's pex figure), against 6.01 fF for cc_xorxnor_1, most of it on p, pn and sn, which the pass devices and the feedback pair drive weakly and which cross the cell on Metal1 rows and the jumpers. A narrower drawing shortens these wires as well as meeting the area row.

lclayout trial
~~~~~~~~~~~~~~

The lclayout trial (``python -m chord_carry.trial cc_xor3_1``, 2026-12-20 at 10:43, every placer, 3 candidates, 200 iterations, 60 s) gave no routed cell: meta and hierarchical stopped with "Graph has been disconnected by removal of reserved nodes (PN)", and smt and flat timed out.

Sign-off
~~~~~~~~

In ``signoff run signoff/chord_carry.toml`` of 2026-12-20 at 16:31 (verdict SIGNOFF OPEN), cc_xor3_1 passes drc (the kit's deck with its extra rules, which also reported no marker on the cell in a run of its own), abutment, lvs (16 devices and 6 ports), pex, lef and original, and logic, liberty and arcs at both corners, and the routed block uses it. The transition, error and delay rows of the xor3_1 bench pass. Its kit ratio rows and its area row (33.72 um\ :sup:`2` by signoff's bounding box of every layer, 27.22 um\ :sup:`2` by prBoundary) fail and stand on the pending list.

Glitches
--------

The transitions bench and the cascade bench count glitches on the cell (the figure glitches) and on its kit composition (kit_glitches). A glitch is an output pulse that crosses half the supply and returns within a vector whose settled output does not change. A pulse within a vector whose output changes is not counted, and the delay is then taken to the output's last crossing. The cascade bench counts the outputs of all four adders. No specification row bounds either figure.

The counts below are from ``python -m chord_carry.bench CELL --corner CORNER`` on the extracted netlists of the four drawn cells at both corners, 2026-12-20 at 17:38, and for cc_ha_1 2026-12-21 at 03:43. The benches of ``signoff run signoff/chord_carry.toml --only spec`` (2026-12-20 at 17:43) gave the same counts for the other three cells.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12

   * - cell
     - glitches, typ_1p20V_25C
     - kit_glitches, typ_1p20V_25C
     - glitches, slow_1p08V_125C
     - kit_glitches, slow_1p08V_125C
   * - cc_maj3_1
     - 0
     - 0
     - 0
     - 0
   * - cc_xorxnor_1
     - 0
     - 0
     - 0
     - 0
   * - cc_ha_1
     - 0
     - 0
     - 0
     - 0
   * - cc_xor3_1
     - 3
     - 11
     - 3
     - 11

cc_xor3_1 glitches in the transitions 010 to 001 (X dips to 0.34 V at typ_1p20V_25C), 011 to 110 and 101 to 110. Every glitch of its kit composition comes in a transition in which C switches together with A or B, because C reaches the second sg13g2_xor2_1 directly while the other input first passes through the first. The kit composition's dip in 010 to 111 comes within 0.08 V of half the supply at typ_1p20V_25C and 0.05 V at slow_1p08V_125C, so that count can change with small changes of timing. The inputs of a bench come from sources that switch together and reach the cell pins within 31 ps of each other in these runs, so the counts are those of nearly simultaneous inputs. Other arrival times give other counts.

The cascade bench on the schematic of cc_fa_1 (``python -m chord_carry.cascade cc_fa_1 --netlist cells/cc_fa_1.spice --corner typ_1p20V_25C``, 2026-12-20 at 17:44) counts 4 glitches over the four cell adders and 18 over the four kit compositions in its 56 transitions.

Metal2 inside cells
-------------------

A drawn cell can carry an internal net, or a port's own net, across its Metal1 on a vertical Metal2 jumper. A jumper is centred on a Metal2 track (x = 0.48k from the cell origin) that holds no pin landing, has a Via1 at both ends and keeps the kit's Metal2 and Via1 rules. A horizontal piece is drawn only where it is marked, and the build prints its length and the tracks that it crosses. No cell has one. Every Metal2 and Via1 shape is an obstruction in the cell's LEF, so the router does not use those tracks over the cell.

.. list-table::
   :header-rows: 1
   :widths: 14 30 20

   * - cell
     - Metal2 tracks, x (um)
     - pieces
   * - cc_maj3_1
     - none
     - 0
   * - cc_xorxnor_1
     - none
     - 0
   * - cc_ha_1
     - 2.40, 2.88
     - 2 vertical jumpers, 1.68 and 2.02 um long
   * - cc_xor3_1
     - 1.92, 2.40, 5.28, 5.76, 6.24
     - 5 vertical jumpers, 1.31 to 2.72 um long

Extraction and simulation
-------------------------

The library's cells are characterised and simulated on the netlist that ``signoff extract`` writes with ``parasitics = "rc"`` (set for the whole library in signoff/chord_carry.toml), so characterisation, the benches and the re-simulation of ``signoff run`` see the same wiring. Magic's rules for the kit give resistance to metal and contacts only. Kit cells in the benches are extracted with capacitance only, as ``signoff extract`` extracts them, so the kit compositions lack a wiring delay of about the size measured below.

The choice was measured on cc_maj3_1, at its widths before the sizing loop, by ``python -m chord_carry.wires`` (the run of 2026-12-19, 21:55), which extracts the cell both ways and simulates both netlists in ngspice with the kit's models, one thread a run. The arc set is every input rising and falling with the other two inputs at 01 and at 10, so that X follows it (12 arcs). The input is a straight ramp from an ideal source at the pin and X drives a capacitor alone. The stated point is the centre of the 7 x 7 index of sg13g2_and2_1 in the kit's typical Liberty, 329.4 ps (20 % to 80 %) into 64.8 fF, and the light corner of that index is 18.6 ps into 1.0 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - figure
     - c
     - rc
   * - wire resistors
     - 0
     - 36
   * - wiring capacitance (fF)
     - 3.258
     - 3.258
   * - worst delay at typ_1p20V_25C, stated point (ps)
     - 381.9
     - 384.4
   * - worst delay at typ_1p20V_25C, light corner (ps)
     - 118.9
     - 119.6
   * - worst delay at slow_1p08V_125C, stated point (ps)
     - 557.8
     - 560.8
   * - worst delay at slow_1p08V_125C, light corner (ps)
     - 185.4
     - 186.0
   * - ngspice time per transient at typ_1p20V_25C (ms)
     - 170
     - 206
   * - ngspice time per transient at slow_1p08V_125C (ms)
     - 172
     - 211
   * - characterisation of 71 tables on two cores (min)
     - 5.3
     - 6.3
   * - the same with the side-state search (min)
     - 9.3
     - 10.6

The worst delay is on the same arc with and without resistance at every corner and point, and no single arc changed by more than 1.6 %. The worst delay grew by 0.66 % (typ_1p20V_25C) and 0.52 % (slow_1p08V_125C) at the stated point. An rc transient took 1.16 (typ_1p20V_25C) and 1.21 (slow_1p08V_125C) times as long as a c transient, as medians over 15 repeats whose single ratios ranged from 0.74 to 1.72 (one run at a time, load average 1.0 to 1.5 on eight cores). The number of time points was the same on both netlists in the one run where it was compared, so the extra time comes from the larger matrix. Projected from these times to the 71 tables of the library (25 points each at both corners, on two cores, with this 12-transistor cell's time per transient), characterisation takes 6.3 minutes with resistance and 5.3 without, and 10.6 and 9.3 minutes with the side-state search in CI, against the 12-minute line. Larger cells will take longer per transient on both netlists, so each cell's time is measured before it joins CI.

Timing and power views
----------------------

The Liberty files lib/chord_carry_typ_1p20V_25C.lib and lib/chord_carry_slow_1p08V_125C.lib are written by ``python -m chord_carry.liberty`` from the results of ``python -m chord_carry.characterise``, which simulates the netlists of ``signoff extract`` (with wire resistance) in ngspice with the kit's models (cornerMOSlv.lib, mos_tt or mos_ss). Each ngspice run uses one thread and its own folder under build/characterise, and the runs are spread over the cores that the process may use. Units, thresholds and the input ramp follow the kit's Liberty: ns, pF, pJ and pW, delays at 50 %, slews from 20 % to 80 % with slew_derate_from_library 1, and a straight input ramp from an ideal source.

The Liberty files cover 25 C to 125 C. Below 25 C the slow Liberty does not bound cc_xorxnor_1 and cc_xor3_1, which are slower at ss, 1.08 V and -40 C than at slow_1p08V_125C.

Every table is 5 x 5. Its points are the first, third, fourth, sixth and seventh entries of the kit's 7-point index for drive 1 (read from sg13g2_inv_1), input transitions of 0.0186, 0.174, 0.3294, 1.263 and 2.5074 ns and loads of 0.001, 0.039, 0.0648, 0.18 and 0.3 pF. One ngspice process runs all 25 points of a timing group. Each point takes two transients, one in which the input rises and one in which it falls, and each starts from the operating point, so every node of the cell has settled before the edge. The output must start and end each transient within 0.5 % of its rail. The window after the input ramp is 0.5 ns + 20 kohm x load at first. A point whose output has not settled is simulated again with a window that holds its delay and four of its slews. The largest time step starts at the lighter of a twentieth of the input ramp plus the RC estimate and a tenth of the RC estimate, capped at 10 ps and held to 1 ps or more. A point whose step exceeds a tenth of either output slew is simulated again with four fifths of that. After five runs of one point the characterisation stops with the cell, arc, corner and point named.

The timing groups come from the library's functions. Where an output depends on an input with either sense (an XOR), the arc is split by the parity of the side inputs into a positive-unate and a negative-unate group, each with its ``when`` (for cc_xorxnor_1, A to X with ``!B`` and with ``B``). Each group holds the slowest side state that its condition allows. Where a group allows more than one state, every state is simulated at the table centre and at the four table corners, the slowest at the centre is taken for each output edge, and a state that is slower at a corner by more than 1 % and 0.5 ps splits the group into one group a state. The groups of cc_xorxnor_1 each allow one state. In cc_maj3_1 every arc allows two. For inputs A and B the rise of X is slowest with the other two inputs at 10 (B = 1, C = 0 for input A) and the fall with them at 01. The group of input C is split into A&!B and !A&B at both corners, so each Liberty has 4 groups for the cell (characterisation of 2026-12-20 at 09:59, after the sizing loop; at the widths before it the split was at slow_1p08V_125C only).

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - figure
     - measurement
   * - internal energy
     - energy from VDD over each edge, less leakage and, on a rising output, the charge that the load took times VDD (C V\ :sub:`DD` times the output's swing)
   * - input capacitance
     - charge drawn from the input source over a rise (or fall) of 0.1 ns into 1 fF, over the supply, the largest over the states of the other inputs
   * - leakage
     - VDD current at the operating point, in every input state, and their mean as cell_leakage_power

Delays are taken with every static input held by an ideal source. With an sg13g2_inv_1 on the static input, B falling to Y of cc_xorxnor_1 with A = 1 and B falling to X of cc_xor3_1 with A = 1 and C = 0 fail the 5 % allowance at both corners (library:miss:review2_static_input_driver). Energy drawn through an input from its driver is not in the Liberty energy, which counts only the cell's own supply. It is on the pending list (library:miss:review2_liberty_static_input_energy) and is counted by the benches. In the same way the Liberty leakage of cc_xorxnor_1 counts VDD alone, and signoff reports 285.7 pW from all sources at A = B = 1 against the 129.0 pW of VDD.

The Verilog models in verilog/ are built of gate primitives from each output's function, with ``specify`` paths read from the typical Liberty at 0.3294 ns input transition and 0.0648 pF, the table centre. A group with a ``when`` becomes a conditional path.

``signoff run`` passes logic, liberty, arcs and rebuilt for the four drawn cells at both corners (run of 2026-12-21 at 04:06). The arcs check re-simulates one grid point of each delay and slew table within 5 % or 2 ps, and the pin capacitances, three leakage states and each pin's energy within a factor of 1.35.

Characterisation time
~~~~~~~~~~~~~~~~~~~~~

The four drawn cells at both corners took 690.5 s on two cores (``taskset -c 2,3 python -m chord_carry.characterise --jobs 2``, 2026-12-21 at 04:06). The same cells, with the 14-transistor cc_ha_1, took 359 s in all under the earlier rule of one transient a point, 10 % settling and a step of up to 10 ps (runs of 2026-12-19 and 2026-12-20). Most of the added time goes to the lightest load, where the whole input ramp is simulated at a step of 2 ps or less, and to the heavy loads at the slow corner, whose windows are lengthened on a second run. On a cc_xor3_1 deck at typ_1p20V_25C (A rising with B = 0 and C = 1, 2.5074 ns, 1 fF), a 10 ps step with breakpoints every 1 ps over the 160 ps around the output edge gave a fall slew of 21.43 ps in 0.64 s, against 21.44 ps in 2.9 s with a 1 ps step throughout and 23.49 ps with 10 ps, so confining the fine step to the edges would recover most of the time.

cc_ha_1's six groups (A and B to S under either parity of the other input, and A and B to CO) each allow one side state, so no side-state search runs. Each of cc_xor3_1's six parity groups allows two side states. The groups of A and B come apart into one group a state, and those of C stay whole, so each Liberty holds ten groups for the cell. cc_maj3_1 needs two runs a group, because its rise and fall take different side states, and a 5-point search run for each state.

Projected to all eight cells in proportion to the transistor count, characterisation would take about 84 minutes on two cores for both corners, twice the earlier projection and over the CI budget. The adders can join CI only with the fine step confined to the output edges, or with only the cells whose extracted netlists changed characterised again, and each cell's time is measured before it joins.

Cells not drawn yet
-------------------

The cells below are listed in the library with method "none". cc_fa_1 has a schematic (see cc_fa_1 (schematic)), and the others have neither a schematic nor a layout yet.

.. list-table::
   :header-rows: 1
   :widths: 12 30 38

   * - cell
     - function
     - planned circuit
   * - cc_fa_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - hybrid adder: module 1, XOR sum stage with one output inverter, complementary CMOS carry
   * - cc_fa_2
     - as cc_fa_1, drive 2
     - cc_fa_1 with two-finger output stages
   * - cc_fa28_1
     - as cc_fa_1
     - 28-transistor complementary CMOS mirror adder, the reference
   * - cc_cmp42_1
     - S = A ^ B ^ C ^ D ^ CI, CO = maj(A, B, C), CY = maj(A ^ B ^ C, D, CI)
     - two adder cores, the inner sum kept unbuffered inside the cell

The hybrid adder and its modules follow Section III of "A Review of 0.18-um Full Adder Performances for Tree Structured Arithmetic Circuits".
