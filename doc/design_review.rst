Design review
=============

The plan of chord_carry was reviewed before any design work began (the design review of the architecture). Three reviewers each hunted one kind of failure: ordinary operation, limits and errors, and budgets. Their findings are R1 to R10. The layout path was revised after a longer lclayout trial, and its review added L1 to L4. A second review of the plan raised four more cases (issue 8), a review of the changes after the first landing raised C1 to C5, and a review of the changes after the second landing raised D1 to D5. Each has its own table below.

Every finding is held by a test or a sign-off run that fails if the case returns. Where that test belongs to a later part of the work, the table says "not built yet" and names the part. Failing cases are those of the review, in short. Rule values are the kit's (``sg13g2_tech_default.json`` under the KLayout DRC deck of ihp-sg13g2) and are not repeated here.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Characterisation does not fit the CI budget.
     - 7 x 7 tables at the kit's indices with every side state simulated need 13,916 transients at two corners, 46 to 93 minutes on two cores against a 14-minute line.
     - high
     - 5 x 5 tables on the kit's index points with both ends included. The slowest side state is found at the table centre and confirmed at the four corners. One ngspice process runs each arc and corner with a free time step, about 2,250 transients in all.
     - Not built yet (characterisation and benches). That part times the whole characterisation on two cores (``taskset -c 0,1``) for the datasheet, and a test checks the chosen side state of one XOR arc against all side states at the four table corners.
   * - R2
     - Energy misses the charge that pass-transistor inputs draw from their drivers.
     - In cc_xorxnor_1, AB going from 00 to 01 charges the XOR node from the driver of B. With guessed sizes the cell's own supply gave 0.935 of the kit pair's energy and 1.001 with the driver's share added, so a 0.9 energy row could pass with no saving.
     - high
     - Bench energy is the cell's supply plus the last inverter of each input driver, less the same inverters with the cell removed, for the cell and the kit composition alike. Binding energy rows are at 1.0 and the harder targets are stretch rows.
     - Not built yet (characterisation and benches). A test with a pass-gate fixture whose input-supplied energy is C V\ :sup:`2` of a known capacitor, and the cc_xorxnor_1 transitions bench.
   * - R3
     - The template's widest fingers break pSD.j, pSD.i and Gat.d.
     - An NMOS finger starting at y 0.36 puts its gate too close to the substrate tap's pSD and its poly end too close to the tap Activ. A PMOS finger reaching y 3.42 is enclosed by pSD by 0.18 um only.
     - medium
     - NMOS fingers stay within y 0.48 to 1.44 and PMOS fingers within y 2.06 to 3.30, as in the kit cells. The sizing loop takes its bounds from the same limits.
     - The template test draws the widest NMOS and PMOS fingers in a row cell and runs the kit DRC deck on it.
   * - R4
     - The cc_ha_1 area limit cannot be met by the planned circuit.
     - Module 1 with a sum inverter and an AND is 18 transistors and needs three diffusion strips in the NMOS row. At the contacted gate pitch it takes 12 sites (21.77 um\ :sup:`2`), over the 21.3 um\ :sup:`2` limit.
     - high
     - cc_ha_1 is the static 14-transistor adder, S = NOR(NOR(A, B), A & B). The area rows of all cells were recounted at the gate pitch and diffusion breaks that each circuit needs, in whole sites.
     - The area rows (CELL.area_um2) of the locked specification. ``signoff run`` measures a row cell by the bounding box of every layer, NWell and rail overhang included, so the cc_maj3_1 row stands on the pending list as a 'tool:' row, and tests/test_area.py holds the boundary area of every drawn cell to its row. The rows of the other cells are checked once those cells are built.
   * - R5
     - The 992-transition compressor bench does not fit the sign-off budget.
     - 993 vectors of 2 ns with the cell, two kit adder compositions and ten drivers and loads take about 12 CPU minutes per corner, most of the sign-off stage.
     - medium
     - cc_cmp42_1 toggles each input from every state once, 160 transitions on an Eulerian walk of the 5-cube, which covers every arc in every side state.
     - Not built yet (cc_cmp42_1 with the other cells). The cmp42_1_transitions row (at least 160) and a test of the walk generator.
   * - R6
     - Added corners do not fit CI, and 2 ns vectors are too short below 1 V.
     - Each corner costs about 6 minutes of characterisation and 9 minutes of benches on two cores, with CI already near 55 of its 60 minutes. At 0.80 V a ripple of four kit adders takes 1.51 ns, which leaves no settling time in a 2 ns vector.
     - medium
     - Each corner is budgeted before it is added. Below 1 V the bench period grows with the corner's delay, and such corners may use fewer table points and only the rows that name them.
     - Not built yet (corners below nominal). That part measures CI on two cores with the new corners before they land.
   * - R7
     - Parallel sizing candidates overwrite each other's layout and extraction.
     - Candidates of one step each rebuild build/gds/cc_fa_1.gds and run ``signoff extract``, which always writes build/extracted/cc_fa_1.spice. A candidate is scored on another's layout, or the size match fails.
     - medium
     - Each candidate has its own run folder with its own schematic, layout and extraction.
     - Not built yet (the sizing study). A sizing test runs two candidates of different widths in parallel and finds each width in its own extracted netlist.
   * - R8
     - A narrow Metal1 edge margin breaks M1.e beside kit straps.
     - sg13g2_and2_1 holds a 0.5 um wide strap 0.125 um from its right side over y 2.14 to 3.16. Metal1 of ours at 0.09 um from the side leaves 0.215 um over that 1.02 um run, under M1.e.
     - medium
     - Inner Metal1 keeps 0.115 um from the sides, and 0.13 um where it is wider than 0.3 um (EDGE_M1 and EDGE_M1_WIDE of the row template). The narrow margin was 0.11 um until the second review (case 2 below).
     - The abutment check of ``signoff run``, whose library.abuts names every cell of the kit, and tests/test_kit_margins.py (case 2 below).
   * - R9
     - repair_design swaps equivalent adders, so the routed block can lose a cell.
     - cc_fa_1, cc_fa_2 and cc_fa28_1 share pins and function. repair_design picks each adder again by load, and cc_fa28_1 can vanish from the block.
     - medium
     - The generator's library instances are dont_touch from the floorplan on.
     - Not built yet (the routed block). The routed check of ``signoff run``, which requires every row cell in the block.
   * - R10
     - The locked pending list cannot take a miss found later.
     - A test case that fails after the lock needs a pending row, but the locked list allowed only narrowing and rows starting with 'tool:', so adding the row would fail the lock check.
     - medium
     - The locked list holds ``library:miss:*``, narrowed to one row for each failing case, and one row for each sign-off check, which can be narrowed again after a row was dropped.
     - The lock check of every ``signoff run``.
   * - L1
     - Series gates at poly spacing cannot all take gate contacts.
     - With fingers at their limits every gate contact centre lies in y 1.66 to 1.84 (Cnt.e). In the sum stack A, B, C of cc_fa28_1 at 0.18 um gate spacing, a pad on B leaves at most 0.095 um to a neighbour, and there is no room for a contact above or below the fingers.
     - high
     - Gates that each take a contact sit at least 0.51 um apart with their pads jogged away from their neighbours, as in the kit's nand3 and a21oi cells. Only gates contacted elsewhere sit at Gat.b. The area rows were counted at 0.51 um.
     - A generator test draws a three-high contacted series stack and runs the kit DRC deck on it.
   * - L2
     - A 0.42 um Metal1 row grid leaves one row in the channel, so cc_maj3_1 cannot be wired.
     - On that grid only the row at y 1.68 lies in the channel between the diffusions, and it also carries every gate contact. In cc_maj3_1 (gates B A C B A I) the output strap blocks rows 0.84 and 2.94, and the inputs cannot reach each other's gates.
     - high
     - In-cell Metal1 runs on rows 0.34 um apart (M1.a + M1.b), and diffusion straps stop short of the channel so that it holds at least two wires. cc_maj3_1 is drawn in that model (cells/cc_maj3_1.draw.py).
     - cc_maj3_1 passes drc and lvs in ``signoff run``.
   * - L3
     - A drawn cell's fixed Metal1 rows become illegal when the sizing loop changes widths.
     - A wire on row 0.84 passing under a drain contact needs an NMOS finger at least 0.90 um wide. One coarse step down to 0.80 um leaves 0.08 um to the contact's Metal1.
     - medium
     - The generator derives contact positions and wire rows from the widths and refuses a drawing that breaks a rule, naming the rule and the shapes. The sizing loop drops such candidates and takes its bounds from the drawing as well as the template.
     - A generator test narrows a finger until the wires no longer fit and expects the drawing to be refused. The sizing test with a refused candidate is not built yet (the sizing study).
   * - L4
     - The lclayout trial can leave and reuse an unroutable placement.
     - lclayout writes each candidate placement before it routes it, so a failed trial leaves its last placement in cells/. A later build loads it and stops with "Out of placement candidates".
     - medium
     - The trial works in build/trial/ and never writes to cells/ (C1 below). The build takes each cell's method from cells/library.toml alone and fails when a cell has both a placement and a drawing.
     - A test of the method check gives a cell both a placement and a drawing and expects the build to fail.

Second review of the plan
-------------------------

The four cases of the second review (issue 8) are listed below with what the project did. Cases 1 and 4 wait for the characteriser, and each has its own row on the pending list until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 30 20

   * - case
     - finding
     - failing case
     - action
     - test or pending row
   * - 1
     - Liberty delays of pass-transistor cells ignore the driver of the static input.
     - In cc_xorxnor_1 with A held at 1 and B falling, the inner XOR node rises through a pass device whose source is pin A, so the driver of A supplies the charge. The characteriser holds A at an ideal level. A 4 kohm driver on an 8 fF node adds about 22 ps (0.69 RC) to B to X, and no slew or load index holds it.
     - Not built yet (characterisation and benches). Cells with pass inputs will be characterised with each static input held by sg13g2_inv_1, and one Liberty arc will be checked against the inverter-driven bench.
     - ``library:miss:review2_static_input_driver``
   * - 2
     - Narrow Metal1 at the cell edge breaks M1.e beside a kit cell's wide strap.
     - Narrow Metal1 of ours at 0.11 um from the side, beside kit Metal1 wider than 0.3 um at 0.105 um from the kit cell's side, leaves 0.215 um. The abutment check names only the kit cells that the block uses.
     - The row template keeps all inner Metal1 at least 0.115 um from the sides, and 0.13 um where it is wider than 0.3 um. Its margin check refuses a cell that comes closer. tests/test_kit_margins.py checks both margins against every cell of the kit, and library.abuts of the sign-off names all 84 kit cells, not only those of the multiplier.
     - ``pytest tests/test_kit_margins.py``
   * - 3
     - Kit ratios were taken against needlessly poor kit compositions.
     - cc_maj3_1 was compared with three nand2_1 and a nand3_1 (18 transistors, 30.84 um\ :sup:`2`), while the kit gives majority in 14 transistors. The cc_fa_2 reference put buf_2 where inv_2 gives the same drive.
     - Fixed in cells/library.toml. cc_maj3_1 is compared with nand2_1(nand2_1(A, B), o21ai_1(A, B, C)) at 23.59 um\ :sup:`2` (2 x 7.2576 + 9.072). cc_fa_2 is compared with xor2_1, then xnor2_1 and inv_2 for S, and a22oi_1 and inv_2 for CO, at 54.39 um\ :sup:`2`. The other compositions were compared with the kit's cell list, which has no three-input XOR, majority or full adder cell and no xor2_2, and were kept.
     - The kit ratio rows of the maj3_1 and fa_2 benches. Not built yet (characterisation and benches, and cc_fa_2 with the other cells).
   * - 4
     - Liberty energy can omit charge drawn through static inputs.
     - The characteriser's internal energy has no definition for charge drawn through static inputs, so that energy is missing from the block's power report.
     - Not built yet (characterisation and benches). Internal energy will include the energy delivered through static input pins without counting the switching pin's capacitance twice, and the power of one circuit of several cells will be checked against ngspice.
     - ``library:miss:review2_liberty_static_input_energy``

Areas in case 3 are the area attributes of the kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C).

Kit Metal1 at the cell sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Case 2 was checked against the Metal1 (8/0) of all 84 cells in the kit's cell list, between the rails (y 0.22 to 3.56). A piece counts as wide where it survives sizing by -0.15 um and +0.15 um, which is how the kit deck derives the wide lines of M1.e. The fill cells hold no inner Metal1. The least distances below were printed by ``python tests/test_kit_margins.py`` with ``PDK_ROOT`` set.

.. list-table::
   :header-rows: 1

   * - inner Metal1
     - side
     - least distance (um)
     - cells
     - height of the piece (um)
   * - wide
     - left
     - 0.105
     - sg13g2_and2_1, sg13g2_and2_2
     - 0.555
   * - wide
     - right
     - 0.125
     - sg13g2_and2_1
     - 1.020
   * - narrow
     - left
     - 0.130
     - sg13g2_decap_4, sg13g2_nand2b_2, sg13g2_o21ai_1
     - 1.24 to 1.34
   * - narrow
     - right
     - 0.125
     - sg13g2_and2_1
     - 0.820

Mirroring a cell in x swaps its sides, so every side faces our cells in some placement. Our narrow Metal1 at 0.115 um and the nearest wide kit Metal1 at 0.105 um are exactly M1.e apart, and our wide Metal1 at 0.13 um lies 0.235 um or more from any kit Metal1. Both hold for any parallel run, and every pair clears M1.b.

The case as stated does not arise with the present kit cells. The piece at 0.105 um is wide over 0.555 um of height only, under the parallel run at which M1.e applies, and the strap of sg13g2_and2_1 that is wide over 1.02 um lies 0.125 um from the right side. The wider margin is kept because it meets M1.e against the nearest kit Metal1 whatever the run.

tests/test_kit_margins.py abuts probe cells with every kit cell, ours to the left and to the right, with the kit cell as drawn and mirrored in x. A probe holds one strap from rail to rail, either M1.a wide at EDGE_M1 or 0.5 um wide at EDGE_M1_WIDE, and the margins are read from the row template. M1.b and M1.e are checked as the kit deck checks them, with the rule values read from the kit, and only violations across the cell boundary count. Both probes pass against all 84 cells (``pytest tests/test_kit_margins.py``), and the test also holds the least-distance bound above. The abutment check of ``signoff run`` places cc_maj3_1 beside all 84 kit cells as well (339 side-by-side junctions in 23 rows, no violation, in ``signoff run signoff/chord_carry.toml --only abutment``).

Review of the changes after the first landing
---------------------------------------------

One reviewer read the requirements, the plan, the changes that followed the first landing (wire resistance in extraction, the method rule for lclayout, the sizing loop on three cells, the tree bench) and the next work items. The review gave no severities. Those below were set by the project by the same measure as R1 to L4: high where the case stops CI or the build, medium where it wastes a run or gives a wrong figure that a later check would catch.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A trial placement lands beside a drawing.
     - Once the lclayout technology file is rule-legal, the trial routes cc_maj3_1 at 11 sites, and it copied any legal placement to cells/ without asking for the area row. The method rule keeps the 8-site drawing (19.96 um\ :sup:`2` against 18.6 um\ :sup:`2`), so both files exist and the build refuses the cell after every trial.
     - high
     - The trial writes only to build/trial/. A placement enters cells/ in the same change that sets the cell's method to lclayout under the method rule of the README, and the sizing loop rebuilds each cell by its recorded method.
     - ``test_trial_leaves_cells_untouched`` in tests/test_lclayout.py runs the trial on a copy of cells/ with the inverter's area row just under and exactly at its 3-site area, and finds cells/ unchanged in both cases, with the verdicts drawn and lclayout.
   * - C2
     - Characterisation was counted by pin pairs, not by tables.
     - The budget counted 45 arc groups, but the parity split gives 71 tables. At the planned rate 71 tables x 25 points x 2 corners take 19 minutes on two cores, and cc_cmp42_1's ten sum tables with eight side states each add 800 runs, so CI passes 60 minutes once the compressor joins.
     - high
     - The first characterisation time is projected to all 71 tables and the compressor's side states. If the line fails, the side-state search leaves CI: its result is recorded per arc in cells/library.toml, CI simulates the recorded state, and the arcs check of ``signoff run`` confirms the tables. Each cell's time is measured before it joins CI, and the tree bench stays out of CI.
     - Not built yet (characterisation). The time on two cores in the closing note of the characterisation work and of each later cell.
   * - C3
     - The sizing loop stops on the wrong figure and steps too finely.
     - When a delay row fails, the loop minimises delay but stopped on a PDP change under 1 %, which a 3 % delay gain at 3 % more power never trips. With coarse steps only in the first iteration, a group that ends at its outer step moves at most 0.04 um per later iteration, so a one-stage model stops 5 % above its optimum.
     - medium
     - The loop stops on the figure that it minimises, and feasibility is judged first and at both corners. Coarse iterations repeat until one changes that figure by less than 1 % with no group at its outer step, and fine steps follow.
     - Not built yet (the sizing study). Tests of the loop with a synthetic objective whose optimum lies beyond the first coarse reach, and with a failing delay constraint.
   * - C4
     - The sizing loop costs too much.
     - A step has four new candidates, so a loop uses at most four cores, and each tree evaluation also simulated the kit tree again, which no candidate changes. With 12 groups and 4 iterations that is about 10 hours on two cores.
     - medium
     - The kit tree is simulated once per corner, the result at the current point is reused, and the loops of the three cells run side by side.
     - Not built yet (the sizing study). The loop's run time and evaluation count in the sizing document.
   * - C5
     - Wire resistance was chosen on a figure from another process.
     - The 9 to 14 % that signoff gives for capacitance-only extraction was measured on a sky130 gate. IHP's Magic rules give resistance to metal and contacts only, so on cc_maj3_1 the difference may be under 1 %, while every simulation carries the extra nodes.
     - medium
     - cc_maj3_1's worst delay and ngspice time were measured on both netlists, and resistance is kept only where its time fits the budget. Both figures are in the datasheet.
     - ``python -m chord_carry.wires``, in the datasheet's section on extraction and simulation. With resistance the worst delay of cc_maj3_1 grew by 0.66 % (typical corner) and 0.52 % (slow corner), and characterisation projects to 6.3 minutes (10.6 with the side-state search) against the 12-minute line, so the library's cells are extracted with ``parasitics = "rc"``. tests/test_wires.py holds the study's delay measurement against an RC step (t50 = RC ln 2).

Review of the changes after the second landing
----------------------------------------------

The design review's section "Review of the changes after the second landing" is the work of one reviewer, who read the requirements, the plan and its changes after the second landing (Metal2 inside cells, two new refusals of the generator, the conventions and cost of characterisation, the glitch figure, the tree bench's budget, decaps as fill and the CI budget), and could read the project as it stands. The review gave no severities. Those below were set by the project by the measure used for C1 to C5.

The fixes are those the plan now holds. No finding of D1 to D5 is covered yet. Each stays open until the issue named in its last column brings the test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - Liberty's internal energy would count the charge from an input's driver.
     - The arcs check of ``signoff run`` holds each pin's rise plus fall energy to what the supplies give, less leakage and the load's CV\ :sup:`2`, within a factor of 1.35. On cc_xorxnor_1 at the typical corner with a 1 fF load, B's source gives a net 11.08 fJ when B toggles, against 23.15 fJ from the supply. A table that counts it reads 34.2 fJ, 1.48 times the re-simulated figure, and the check fails. The probe behind the change used static kit cells, where the input energy nets to about zero.
     - high
     - Internal energy is taken from the supply alone. The charge a toggling input draws through its pass devices is in its pin capacitance. The charge that a static input's driver gives is measured on the benches and given per cell in the datasheet, and the miss on the pending list is narrowed to state it.
     - Open until the characterisation issue, which brings the arcs check on cc_xorxnor_1 and the static-input energy of each cell in the datasheet.
   * - D2
     - Pin capacitance taken only where the outputs hold has no side state to use for most XOR inputs.
     - Every toggle of A in cc_xorxnor_1 switches X and Y, and so does an XOR input in seven of the eight cells (in cc_ha_1 with B = 0, CO holds but S switches). A selector that takes the smallest value over the holding states gets an empty list and stops the characterisation of a central cell.
     - high
     - The capacitance is taken in a holding state where one exists, and otherwise is the largest over all side states. The rule each pin took is recorded in the datasheet.
     - Open until the characterisation issue, which brings tests of the characteriser with an input that has a holding state, one that has none, and an empty list, which must fail.
   * - D3
     - lclayout's Metal2 lies off the router's tracks.
     - lclayout routes every layer on one grid, 0.36 um in x here. The probe's cc_ha_1 put Metal2 at x = 1.80, 2.52, 3.24, 3.96, 4.68 and 5.40 um. The piece at 5.40 um (5.30 to 5.50 um) overlaps a wire on the track at 5.28 um and leaves 0.16 um to one on the track at 5.76 um, under M2.b, so it blocks two tracks, either of which can hold a pin landing. Nothing in the plan checked where lclayout puts Metal2.
     - medium
     - Adoption refuses Metal2 whose centre is off a 0.48 um track, and the trial counts a cell as routed only when every Metal2 piece lies on one. The plan gives the probe's 14 sites for cc_ha_1 (25.4 um\ :sup:`2` against 21.8 um\ :sup:`2`) and its off-track Metal2.
     - Open until the lclayout issue, which brings an adoption test with Metal2 on a track and just off it, and the trial table with Metal2 in the datasheet.
   * - D4
     - A transient that ends at the output's settling loses input charge at large slews.
     - At the largest index slew (2.507 ns, a 4.18 ns ramp) and 1 fF, the output settles about 0.52 ns after its crossing, near the middle of the ramp, when the input has delivered only about 39 % of its charge. Stopping there loses that charge and the short-circuit current after it, so the guard of 1 % at five points fails at the table corner. Removing the side-state search alone brings the 42-minute projection of characterisation only to about 28 to 31 minutes.
     - high
     - A transient ends at the later of the input ramp's end and the output's settling. Characterisation is budgeted at 28 minutes and the sign-off stage at 13. The characterisation issue asks for half the present time on the three drawn cells, projected again to all eight cells before the adders join.
     - Open until the characterisation issue, which brings the test of 1 % or 1 ps at five points of each table on one cell and the measured time of each cell on two cores.
   * - D5
     - The tree bench's admission bar does not fit the sign-off stage.
     - At its 5-minute bar the tree bench takes 10 of the sign-off stage's minutes at two corners, while the arcs check alone grows from 114 s for 17 tables to about 8 minutes for 71. Splitting the decks gives at most a factor of 2, so 25 minutes a corner becomes about 12.5, and more with wire resistance.
     - high
     - tree_fa_1 becomes a study outside CI, run by ``make tree`` and reported in the datasheet and the sizing study. Its 5-minute target stays, because it is the sizing loop's figure for cc_fa_1 and a loop of about a hundred evaluations must fit.
     - Open until the benches issue, which brings the tree bench's measured time per corner on two cores.

Faults in the views
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 60

   * - id
     - fault and fix
   * - E1
     - The characteriser began a point's second edge with the output up to 10 % off its rail. Each edge now runs from the operating point and must end within 0.5 % of the rail.
   * - E2
     - sdf_cond kept a split group's parentheses and dropped OR conditions, and light-load edges were stepped at 10 ps. sdf_cond is now the when as a sum of products, and the step at most a tenth of the slew.
   * - E3
     - cc_ha_1's S stage took its gates from the CO pin, so every S edge waited for the load on CO. S now comes from an AOI21 of A, B and the NOR, as in the kit's xor2.
