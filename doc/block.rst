Multiplier block
================

cc_mul8 is an 8 x 8 unsigned multiplier placed and routed with the library in the kit's rows. Its netlist is written by ``python -m chord_carry.multiplier write`` from cells/library.toml, and OpenROAD-flow-scripts builds it on the ihp-sg13g2 platform with block/config.mk (``make block``). The block shows that the cells route beside the kit's own cells, and it gives each cell real work to do.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 12 10 40

   * - port
     - direction
     - description
   * - clk
     - input
     - clock, rising edge
   * - rst_n
     - input
     - asynchronous reset of every register, active low
   * - a[7:0]
     - input
     - multiplicand
   * - b[7:0]
     - input
     - multiplier
   * - p[15:0]
     - output
     - product a * b, valid after the second rising edge

The inputs and the product are registered in sg13g2_dfrbpq_1. The 64 partial products come from sg13g2_and2_1. The first reduction stage takes rows 0 to 3 and rows 4 to 7 of the partial products through one row of 4:2 compressors each, and the second stage brings the four remaining rows down to two. A compressor's CI comes from the CO of the compressor to its right, and CO does not depend on CI, so a row of compressors has no ripple. Where three bits meet, a full adder adds them, and a cc_ha_1 follows it where a carry from the right also arrives. Two bits with a carry take a full adder, and one bit with a carry takes cc_ha_1. The final adder is a ripple from column 1 to column 15. Column 6 of the final adder is cc_fa_2, columns 7 and 8 are split adders of cc_xor3_1 and cc_maj3_1, column 9 takes both polarities of A ^ B from cc_xorxnor_1 into an sg13g2_mux2_1 selected by the carry (with cc_maj3_1 for the carry), and column 10 is cc_fa28_1. The top column is an sg13g2_xor2_1, because nothing carries out of bit 15.

A cell that is not laid out yet (method "none" in cells/library.toml) is written as its kit composition from the same table, so the block follows the library as cells land. cc_fa_2 takes the place of a cc_fa_1 whose S or CO drives more than one cell input.

.. list-table:: Cells of the generated netlist
   :header-rows: 1
   :widths: 16 8 30

   * - cell
     - count
     - stands in as
   * - cc_cmp42_1
     - 13
     - kit composition (8 kit cells)
   * - cc_fa_1
     - 15
     - kit composition (4 kit cells)
   * - cc_fa_2
     - 1
     - kit composition (5 kit cells)
   * - cc_fa28_1
     - 1
     - kit composition (4 kit cells)
   * - cc_xor3_1
     - 2
     - itself
   * - cc_ha_1
     - 16
     - itself
   * - cc_maj3_1
     - 3
     - itself
   * - cc_xorxnor_1
     - 1
     - itself
   * - sg13g2_and2_1
     - 64
     - partial products
   * - sg13g2_dfrbpq_1
     - 32
     - registers
   * - sg13g2_mux2_1, sg13g2_xor2_1
     - 1, 2
     - sum select and top column

The product is checked over all 65,536 input pairs by ``make block-sim``, which runs Icarus Verilog with the library's Verilog models and the kit's on the generated netlist and on the routed one. A new pair enters every 20 ns clock, and the first wrong product stops the check with its operands.

Physical design
---------------

The die is 163.20 um x 163.38 um with the core at (24.00, 26.46) to (139.20, 136.08) um. The core origin lies on the 0.48 um site grid (the platform snaps its y to the row height), and the 24 um margin holds the platform's TopMetal1 and TopMetal2 power ring. Signal tracks are 0.48 um apart in x and 0.42 um in y on Metal1 to Metal5 (block/make_tracks.tcl). The fill cells are the platform's: sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and sg13g2_decap_8. In the ORFS run of 2026-12-20 at 16:59 a library cell abuts a decap in its row 15 times and faces one across a row boundary 58 times, and the kit's deck marks none of these junctions (see Shuttle DRC).

The flow's metal fill takes block/fill.json in place of the platform's. Every fill shape keeps 0.42 um from drawn metal (MFil.c). On Metal2 and Metal3 the flow tries twelve shapes, from 5 um x 3 um down to 1 um x 1 um, largest first, with 0.42 um between fills, the least that M2Fil.b and M3Fil.b allow. Metal1, Metal4 and Metal5 take shapes down to 1 um wide with 0.6 um between fills. The flow fills the core only (density_fill takes the core area unless it is given another), so Metal2 and Metal3 must be denser in the core to bring the die over 35 %. With decaps in the rows the flow places no Metal1 fill, because no gap left between the cells' and the decaps' Metal1 holds a whole shape, and the rows' own Metal1, decaps included, gives the core 42 %. Before the decaps, the 1 um shapes fitted between the rails of a row where the platform's 2 um x 5 um shapes found no room.

repair_design resizes drivers by load, and cc_fa_1, cc_fa_2 and cc_fa28_1 share pins and function, so it could exchange them and leave a cell out of the block. The library's instances are therefore dont_touch from the start of the floorplan (block/dont_touch.tcl). OpenROAD's global_connect skips dont_touch instances, so the same script joins their VDD and VSS pins before it sets the mark.

The clock period is 6.0 ns (block/constraint.sdc), with input and output delays of 20 % of the period.

Results
-------

The figures below are from ``make block block-report block-path`` of 2026-12-21 (route log of 03:58), the first block with cc_ha_1 in its AOI21 form (11 sites) and with the Liberty files characterised from the operating point, with the block's own metal fill (OR_SEED 1). With the 12-site cc_ha_1, the run of 2026-12-20 at 16:20 gave the same instances, 5020.63 um2 by Liberty and setup slacks of 2.730 ns and 0.823 ns, and the run of 11:32 before cc_xor3_1 joined gave 342 instances and 5024.26 um2. The four targets (with shuttle-drc) took 6 min 16 s on two cores. Both fills are placed after the detailed route, so they change no figure below.

.. list-table:: Routed block
   :header-rows: 1
   :widths: 30 14

   * - figure
     - value
   * - instances after routing, fill excluded
     - 340
   * - library instances (cc_ha_1, cc_maj3_1, cc_xor3_1, cc_xorxnor_1)
     - 16, 3, 2, 1
   * - buffers added by the flow (sg13g2_buf_1, sg13g2_buf_4)
     - 37, 9
   * - cell area by Liberty
     - 4991.6 um2
   * - design area reported by the flow
     - 4993 um2
   * - core utilisation
     - 40.0 %

``python -m chord_carry.block`` adds up the Liberty area of every instance in the routed netlist (the kit's typical Liberty and the library's) and fails when the sum differs from the flow's design area by more than 0.5 %. The two agree within 0.03 %.

.. list-table:: Static timing of the routed netlist with its SPEF
   :header-rows: 1
   :widths: 22 14 14

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst setup slack
     - 2.703 ns
     - 0.777 ns
   * - worst hold slack
     - 0.344 ns
     - 0.547 ns
   * - critical path
     - in_b1 to out_p15
     - in_b1 to out_p15
   * - data arrival at out_p15/D
     - 3.396 ns
     - 5.362 ns

OpenSTA reads the kit's Liberty and the library's at each corner. The SPEF comes from the flow's OpenRCX extraction, which has one corner, so both corners use the same wire parasitics. The critical path starts at the b1 input register, runs through the partial product pp_4_1, the column 5 compressors of both stages and the final adder from column 6 to column 15, and ends at the p15 register.

Critical path in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m chord_carry.pathsim`` simulates the typical corner's critical path in ngspice with every cell of the path as signoff extracts it, the wire capacitance of each path net from the SPEF, and the Liberty capacitance of each other pin on those nets. Each cell's side inputs are held at the levels that give the edge STA lists. Where the cell's Liberty has conditional arcs for that pin, the side state is the one of the slowest conditional arc at the stage's input slew and load, because that is the arc STA reports. The delay from the CLK pin of the launch register to the D pin of the p15 register is held against STA's arrival less the clock latency at the launch register, and ``make block-path`` fails when they differ by more than 10 % of the STA delay.

The run of 2026-12-21 (block-path after the route of 03:58) gives 2938.6 ps in ngspice against 3173.4 ps from STA, a ratio of 0.926. The stages of the library's cells are 1 to 5 % slower in ngspice than STA gives (cc_maj3_1 143.9 ps against 137.5 ps, cc_ha_1 107.7 ps against 103.0 ps); no cc_xor3_1 lies on the path. Most stages of the kit's cells are faster in ngspice than the kit's Liberty gives, sg13g2_xor2_1 stages by up to 14 %, sg13g2_a22oi_1 stages by 6 to 11 % and the clock-to-Q of sg13g2_dfrbpq_1 by 10 %, so most of the difference comes from the kit's cells.

Detailed route
~~~~~~~~~~~~~~

``python -m chord_carry.block`` also reads three figures from the flow's detailed-route log (5_2_route.log). The wire length and the via count are those the router prints once the route is complete (DRT-0198). The violation count is the one it prints after its 0th iteration (DRT-0199), before the repair iterations, and it includes the Recheck markers, which the progress lines of an iteration can leave out. A missing log, a missing line or a line that does not end in a whole number fails the report.

The three figures are to be compared from landing to landing. A cell whose own Metal2 leaves the router less room shows up in them as it joins the block.

.. list-table:: Detailed route of the ORFS runs of 2026-12-20 and 2026-12-21
   :header-rows: 1
   :widths: 30 14 14 14

   * - figure
     - 15:35
     - 16:20
     - 03:58
   * - cc_xor3_1 instances
     - 0
     - 2
     - 2
   * - cc_ha_1 sites
     - 12
     - 12
     - 11
   * - wire length
     - 6808 um
     - 6571 um
     - 6885 um
   * - vias
     - 1909
     - 1862
     - 1886
   * - violations after the 0th iteration
     - 62
     - 76
     - 91

The time of a run is that of its detailed-route log. In the run of 15:35 the violations fell to 26, 11 and 0 after the 1st, 2nd and 3rd iterations, in the run of 16:20 to 3, 3 and 0, and in the run of 03:58 to 14, 6 and 0. That run is the first with the 11-site cc_ha_1, whose two Metal2 jumpers are obstructions to the router, and it has 314 um more wire and 24 more vias than the run of 16:20. The run of 16:20 is the first with cc_xor3_1, whose five Metal2 jumpers are obstructions to the router. Its two instances replace four kit XOR cells, so the wire length and the via count fall, while the violations before repair rise from 62 to 76 and all are repaired. ``python -m chord_carry.block`` on the run of 15:35 gave the same cell area, slack and critical path as the run of 11:32.

The router's wire length agrees with the centre lines of the paths in the routed database, cut to whole um. tests/test_block.py reads the signal nets' wires back from 6_final.odb through OpenROAD's Python odb API and requires the router's via count and its length in whole um. For the run of 15:35 the read-back gave 1909 vias and 6808.6 um. OpenROAD's report_wire_length measures the wires differently, so it is not held against the router. Its lengths by net (``-detailed_route``) add up the drawn wire shapes rather than their centre lines, patches included, and came to 6946.3 um for that run, while its summary by layer gives 6805.2 um.

Shuttle DRC
-----------

``make shuttle-drc`` checks a filled copy of the routed block as a shuttle tile. The kit's filler fills only inside an EdgeSeal, so the copy first gets the kit's seal ring 44.2 um outside the die, and then the kit's filler (Activ, GatPoly and Metal1 to TopMetal2). The seal ring and every fill shape that does not lie wholly inside the die are then taken off again, and the die is drawn on prBoundary (189/0), which the density deck takes as the chip. The kit's run_drc.py then runs with its extra rules, density and antenna decks. The density deck divides the metal of the whole layout by the chip area, so fill left outside the die would raise every density it reports. Its densities are held against the same figures taken over the die, within 0.1 %.

Any marker fails the target unless signoff/pending holds the row library:drc:shuttle, and a clean run fails while that row is still there. A deck whose last rule does not appear in the report also fails it.

The run of 2026-12-21 at 03:59, on the block with the 11-site cc_ha_1, marks nothing, and its densities differ from those of 17:01 below by 0.1 % or less, except Metal2 at 37.1 %. The run of 2026-12-20 at 17:01 (one core), on the ORFS run of 16:59, marks nothing. Every rule of the main deck, the extra rules with the filler rules, the density rules and the antenna rules is clean, and signoff/pending holds no row library:drc:shuttle. The densities of the die after both fills are given below beside two earlier runs. The run of 16:23 had sg13g2_fill_1 and sg13g2_fill_2 as the only fill cells and 0.6 um between Metal2 and Metal3 fills, and it marked AFil.g, M2.j and M3.j. The run of 09:23 came before the block had fill of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 14

   * - layer
     - 17:01
     - 16:23
     - 09:23
     - kit limits
   * - Activ
     - 38.5 %
     - 33.1 %
     - 33.1 %
     - 35 to 55 %
   * - GatPoly
     - 25.6 %
     - 21.3 %
     - 21.4 %
     - at least 15 %
   * - Metal1
     - 36.9 %
     - 38.9 %
     - 28.0 %
     - 35 to 60 %
   * - Metal2
     - 38.2 %
     - 30.6 %
     - 23.5 %
     - 35 to 60 %
   * - Metal3
     - 42.3 %
     - 34.6 %
     - 24.9 %
     - 35 to 60 %
   * - Metal4
     - 45.8 %
     - 45.8 %
     - 36.6 %
     - 35 to 60 %
   * - Metal5
     - 45.6 %
     - 45.6 %
     - 36.6 %
     - 35 to 60 %
   * - TopMetal1
     - 33.6 %
     - 33.6 %
     - 33.6 %
     - 25 to 70 %
   * - TopMetal2
     - 31.3 %
     - 31.3 %
     - 31.3 %
     - 25 to 70 %

The run of 11:35, before cc_xor3_1 joined the block, gave Metal1 39.1 %, Metal2 30.8 %, Metal3 34.2 % and 45.6 % on Metal4 and Metal5.

The margin around the core is 53 % of the die and holds only the kit's filler. That filler places 1 um squares and larger ones (3.5 um on Metal1 and Metal2, 4 um above) 1.5 um or 2 um apart and at least 0.42 um from drawn metal, which gives the margin 28 % on Metal2 and Metal3. Neither fill adds Activ in the rows of cells. The tiles of 16:23 and 17:01 compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12

   * - layer
     - core, 17:01
     - core, 16:23
     - margin, 17:01
   * - Activ
     - 41.3 %
     - 29.9 %
     - 36.0 %
   * - Metal1
     - 42.2 %
     - 46.4 %
     - 32.1 %
   * - Metal2
     - 49.6 %
     - 33.2 %
     - 28.0 %
   * - Metal3
     - 57.9 %
     - 41.7 %
     - 28.3 %

The global density rules are judged over a whole chip, and the tile is held to them here.

signoff's routed check runs the kit's DRC deck and LVS on the routed GDS itself, without the kit's filler, and requires every drawn row cell in the block. On the ORFS run of 16:59 (``signoff run signoff/chord_carry.toml --only routed``, 2026-12-20 at 17:03) the deck marks nothing and LVS matches 4394 devices, while the four cells that are not drawn stay open in signoff/pending.
