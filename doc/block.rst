Central block
=============

portage_bussel16_central selects one of four sources onto the shared bus y. While oe_n is low, y takes a, b, c or d for sel = 0, 1, 2 or 3, and d is zero-extended from 12 bits. While park is high, the park drivers hold every bit of y at one. With oe_n high and park low the bus floats, and park is never asserted with oe_n low. It is the bus select of the specification built from the six central cells alone, so that those cells are placed, routed and signed off in a real block before the core cells are drawn.

.. list-table::
   :header-rows: 1
   :widths: 15 20 10 55

   * - port
     - direction
     - width
     - function
   * - a, b, c
     - input
     - 16
     - sources
   * - d
     - input
     - 12
     - narrow source, zero-extended
   * - sel
     - input
     - 2
     - source select
   * - oe_n
     - input
     - 1
     - drives the selected source onto y while low
   * - park
     - input
     - 1
     - drives all ones onto y while high
   * - y
     - output, three-state
     - 16
     - the shared long bus

Netlist
-------

``python -m portage.block`` writes the structural Verilog from the lane table ``block/portage_bussel16_central.lanes.toml``. Each bit has two portage_mux2_4 on sel[0] (a or b, c or d), one portage_mux2_4 on sel[1], and a portage_ebufn_8 onto y enabled by oe_n. A second portage_ebufn_8 on each bit is its park driver. Each lane of four bits has one portage_tiehi_1 for the park drivers' data and one portage_inv_4 that turns park into their active-low enable. Bits 15 to 12 take d's missing bits from a portage_tielo_1 each. The lane table gives the reason for each tie cell's sharing. No constant is written into the netlist, because detailed routing refuses a signal pin tied to a supply net.

The writer checks every cell of the table against the role it is given, by its function and pins, before it writes anything. A lane that names a cell outside the library, leaves a bit without a driver, gives a bit to two lanes, or needs a source bit that the port does not have is refused with the lane and bit named, and no netlist is written. ``tests/test_block_netlist.py`` holds these cases.

``python -m portage.functest`` simulates the netlist with the cells' Verilog models in Icarus Verilog. It applies a fixed list of 104 vectors: a walking one on each source at each select, six vectors of random data from a fixed seed at each select, park alone, both drivers off (every bit must read z), and both on, where every bit whose selected value is 0 must read x. The expected bus is worked out from the function above, never from the netlist. The models are compiled with their specify delays, so a loop in the netlist moves simulated time. Each vector lasts 20 ns and is sampled at its end, and every bus bit must hold still over the last 10 ns, so an oscillating loop fails the vector. The run must reach ``$finish`` exactly at the end of the last vector. It holds its work folder while it runs, and a second run on the same folder is refused. ``make block`` runs it before placement and again on the netlist that OpenROAD writes after routing, and ``tests/test_functest.py`` shows that a netlist with two bus bits, two data bits or the two selects crossed fails it, as does a loop that reaches the bus, while a loop that does not reach it passes.

Constraints
-----------

``block/portage_bussel16_central.sdc`` times every path from a virtual clock of 5 ns, with 1.5 ns of input and output delay, and gives its reason. Inputs are driven by portage_inv_4, so no kit cell is named and only the project's Liberty is read. The bus load is the long-bus model: 1 mm of met3 and the Z pins of three more disabled portage_ebufn_8, 0.224 pF in all. The met3 capacitance is the sky130hd platform's typical value (0.215 fF/um, its ``set_layer_rc``), which counts the coupling that a bus bit in a bundle sees. The kit's nominal technology LEF gives 0.086 fF/um for an isolated wire of minimum width. ``tests/test_block_timing.py`` recomputes the load from the platform's file and the Liberty.

Place and route
---------------

``make block`` runs ``block/flow.tcl`` in OpenROAD, then ``block/report.tcl`` for the figures and ``block/merge_gds.py`` for the GDS. The flow reads the sky130hd technology LEF from the flow's platform folder, the site and cell LEFs and the typical Liberty. Template numbers (site, rail width, li1 track grid, tap cell and distance) come from ``template/tall16.toml`` through ``python -m portage.flowvars``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - step
     - settings
   * - floorplan
     - site portage_tall, 70 % utilisation, square, one row height of space above and below and 12 sites left and right; tracks from the sky130hd platform's own ``make_tracks.tcl``, then li1 and the core's corner checked to lie on the template's pin grid
   * - taps
     - portage_tap_1 by tapcell at 15 um, the template's distance
   * - power
     - met1 followpins 0.96 um wide on the cells' rails, met4 straps 1.6 um wide every 27.6 um, which are the block's supply pins
   * - pins
     - met3 on the left and right edges, met2 on the top and bottom
   * - placement
     - global placement at a target density of 0.8, then detailed placement
   * - fill
     - every gap filled with portage_tap_1, then every row checked to be full and every cell's far edge checked to lie within 15 um of a tap centre in its own row
   * - routing
     - global and detailed routing on met1 to met5; no violation may be left

No repair_design, buffering or resizing runs, so the bus nets keep their two drivers. A step that raises an error, leaves li1 off the pin grid, leaves an instance unplaced, leaves a row with an empty site, leaves a cell too far from a tap or leaves a routing violation stops the flow with the step named, and ``make block`` then leaves no ODB and no GDS. ``block/steps.tcl`` holds these checks, and ``tests/test_block_flow.py`` runs each one on a failing and a passing design. The tap distance is checked there against a hand calculation in a row of one tap and two inverters: 14.95 um passes and 15.41 um, one site farther, fails. The routing-violation check is tested with the router's count stood in for, because no small design is known that leaves a violation. The central stage's fault fill_removed takes the fill step and its checks out of a copy of the project, and the routed check must then fail, which it does on Magic's and KLayout's n-well spacing.

``block/merge_gds.py`` reads the DEF with KLayout's LEF/DEF reader, takes every cell from its own GDS in ``build/gds`` and no cell from LEF geometry, and writes ``build/block/portage_bussel16_central.gds``. Before it reads the DEF, it requires the technology LEF's routing and cut layers, exactly one LEF macro and one GDS for every master that the DEF places, and a definition of every via that the DEF uses. An output path that is one of its inputs is refused.

Each run of ``make block`` first removes everything that the last run wrote. The Makefile gives ``block/report.tcl`` the sha256 digest of the routed ODB, which is written as the first line of ``report.txt``, the timing reports and ``electrical.rpt``. ``tests/test_block_timing.py`` reads a timing report only when its digest is that of the ODB in ``build/block``.

Results
-------

The figures below are from ``bash .ci/run`` on a clean clone of commit 637ba71, held to two cores (``build/block/report.txt``, ``build/block/flow.log`` and ``build/block/timing_*.rpt``). A second ``make block`` in the same clone gave the same report. The CI runs on commits 8145ac1 (which had no tap distance yet) and 03cdf5d gave the same figures, and the DEF of 03cdf5d is byte for byte that of 637ba71.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - value
   * - die
     - 64.115 um by 63.955 um, 4100.5 um²
   * - core
     - 9 rows of 115 sites, 2590.0 um²
   * - cell area of the netlist
     - 1971.9 um², 76.1 % of the core (70 % was asked, and the core is cut to whole rows)
   * - wire length
     - 1680 um of met1, 2416 um of met2, 288 um of met3, none on li1, met4 or met5; 606 vias
   * - routing violations
     - 0
   * - farthest cell edge from a tap in its row
     - 13.11 um (drive_15), against the template's 15 um; tapcell alone puts one tap every 30 um in a row, and the taps that fill the gaps bring every cell closer

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - cell
     - instances
     - area (um²)
   * - portage_mux2_4
     - 48
     - 1081.0
   * - portage_ebufn_8
     - 32
     - 800.8
   * - portage_inv_4
     - 4
     - 30.0
   * - portage_tiehi_1
     - 4
     - 30.0
   * - portage_tielo_1
     - 4
     - 30.0
   * - portage_tap_1, by tapcell
     - 16
     - 40.0
   * - portage_tap_1, in the gaps
     - 231
     - 578.1

With portage_mux2_4 in its 7-site layout, the CI run on commit 20f347f gave a die of 60.77 um by 60.62 um (3683.9 um²) and a core of 2432.3 um², in which the 48 muxes take 840.8 um² and 264 taps fill the gaps. The wire is 1462 um of met1, 1383 um of met2 and 651 um of met3, and the farthest cell edge from a tap is 13.11 um (mux_cd_0). In the CI run on commit cae5654 the routed ODB has the sha256 of a local build of 6904d72, and the worst paths arrive at 2.491 ns at tt and 2.868 ns at ss, against 2.483 ns and 2.833 ns with the 9-site cell. The Liberty of that commit holds the slower side state of the select arc at every table point, and the capacitance of S is the mean over both states.

OpenSTA times the routed block with parasitics extracted by OpenRCX from the sky130hd platform's rules, at each corner from the project's own Liberty. The worst path at both corners runs from sel[0] through mux_cd_0 (S to X), mux_0 (A1 to X) and drive_0 onto y[0].

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - arrival (ns)
     - slack (ns)
     - drive_0 A to Z, rising (ns)
   * - tt_025C_1v80
     - 2.483
     - 1.017
     - 0.520 at 0.230 pF
   * - ss_100C_1v60
     - 2.833
     - 0.667
     - 0.694 at 0.231 pF

Arrival includes the 1.5 ns input delay. ``tests/test_block_timing.py`` works the last stage out by hand from the Liberty table at the reported slew and load (within 2 %), and the arrival and slack from the stage delays and the SDC (within 2 ps). ``build/block/electrical.rpt`` holds the least margin of each slew and capacitance limit of the Liberty at both corners, then every pin past a limit. ``block/electrical_check.py`` reads it, and ``make block`` fails when any pin is listed, naming the pin, its value and the limit. In the CI runs on commits c866511 and cae5654, held to two cores, no pin is past a limit, and the least margins are 0.670 ns of slew on park_0/Z against the limit of 1.5 ns and 0.196 pF on mux_cd_0/X against its output's limit of 0.2 pF in both. The report.txt of c866511 holds the same areas, wire lengths, tap distance and worst paths as the tables above.

In the same CI run the central stage ended in SIGNOFF PASS with its routed check passing. That check, run again alone in the same clone, reports that the block uses every central cell as drawn, that Magic and KLayout find no DRC violation in its GDS, and that LVS matches 1056 devices. Timing, antennas and density of the block are outside that check. Antennas are checked in the flow's own antennas step, which runs OpenROAD's ``check_antennas`` after detailed routing with the ratios of the technology LEF unchanged. For a net without diffusion these are a partial area ratio of 3 on mcon and 6 on each via above it, and a side area ratio of 400 on each metal layer. The flow stops on any violation and lists the violating nets in ``flow.log``. In the CI run on commit ab0a6e8, held to two cores, the step found 0 net and 0 pin violations. Because ``check_antennas`` skips a net that reaches no gate area, the flow also stops when a signal pin of a placed cell has neither a gate nor a diffusion area in its LEF (checked when the design is linked and again after routing), and when a net with two or more terminals has no wires. The library has no antenna diode.

.. image:: block_central.png
   :width: 600

The picture is drawn by ``block/picture.py`` from the block's GDS. It shows n-well, diffusion, taps, poly, li1, met1 (hatched), met2 (magenta), met3 (teal) and met4 (hatched).
