Design review
=============

Before any design work, the plan was taken apart by working concrete cases through it at the worst corner, with real loads and parasitics. Each finding below came with a failing case, and the plan was changed for every one. A second set of cases was later found by reading the plan and the specification. Those are listed after the first, with what was done about each. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Magic extracts a scnfet narrower than 0.42 um as sky130_fd_pr__special_nfet_01v8, and ngspice refuses nfet_01v8 at 0.36 um, so a schematic naming nfet_01v8 at 0.36 um fails LVS and can't be simulated.
     - blocking
     - Every device is at least 0.42 um wide. The template records the rule and its reason, and the CDL reader refuses an nfet_01v8 under its floor with that reason.
     - ``tests/test_cdl.py`` (0.36 um nfet, 0.415 um width); lvs of every cell in the central stage.
   * - R2
     - areaid.standardc (81/4) comes only from scnfet or scpfet bloated to the boundary or from the STDCELL mask hint, so a tap cell with no transistor loses it in Magic's GDS and the XOR is not empty.
     - blocking
     - The builder writes MASKHINTS_STDCELL over the boundary of every row cell, and the derived-layer table makes 81/4 and BOUND 235/4 as the tech file does.
     - Round trip of portage_tap_1 and of every cell in ``tests/test_cells_roundtrip.py``.
   * - R3
     - GDS has no pwell layer. Magic's read-in rebuilds pwell from the diffusion and taps outside the n-well and from the VNB label, so painted and read-back types differ on every cell with an nfet.
     - serious
     - The builder paints pwell by the read-in rule (``portage.sky130.layers.pwell_rule``).
     - Drawn-type comparison after read-back on every cell, pwell included; unit test of the rule.
   * - R4
     - With the same shapes and a text X on 67/5 in one file and on 66/5 in the other, a KLayout XOR finds no difference, so the label-on-poly fault would pass the round trip.
     - serious
     - The round trip compares the set of (layer, datatype, text, position) and the pin boxes beside the XOR.
     - ``tests/test_roundtrip_compare.py`` (only a text moves); the label_on_poly faults.
   * - R5
     - ``set_driving_cell`` on a kit buffer with only the project's Liberty loaded stops OpenSTA and OpenROAD with Error 453, so no routed block is written.
     - blocking
     - The SDC drives inputs with portage_buf_8 (portage_inv_4 in the central block) and names no kit cell.
     - ``make block`` in CI, whose flow reads only the project's Liberty; the routed check of the central stage, first passed on commit 8145ac1 in CI on 2 cores.
   * - R6
     - The kit's buf_8 drew 114 to 125 fJ on a rising output and 54 to 55 fJ on a falling one against an estimate near 170 to 180 fJ, so a one-edge energy check reads 0.3 to 0.7 on correct cells.
     - serious
     - The energy check integrates over a full cycle, counts each toggling net once, books transmission-gate nodes to the upstream driver and subtracts leakage.
     - The energy_check bench at both corners in the library stage (ratios 0.987 to 1.001 at tt and 0.991 to 1.004 at ss in the CI run on e574afe); ``tests/test_energy_check.py``.
   * - R7
     - An inverter at inv_4 widths loaded by four copies of itself gives an energy ratio of 1.39 to 1.65, because the load's gate charge is nonlinear and Miller-doubled.
     - serious
     - Non-bus cells drive a linear capacitor of four times their measured input capacitance; coupling between nets switching apart counts twice the swing; band 0.85 to 1.40.
     - The energy_check bench, whose loads are four times the input capacitance that it measures (9.21 fF for inv_4 at tt in the CI run on e574afe); the hand calculation for inv_4 in ``tests/test_energy_check.py``, within 0.1 %.
   * - R8
     - A point whose crossing falls outside its window prints "failed", keeps the previous value, and ngspice exits 0; the far corner of the ss table misses a window sized at tt.
     - serious
     - Results start as NaN, any "failed" or "Error" line fails the arc, stop time per point, no Liberty with a NaN.
     - ``tests/test_char_runs.py`` (a window that ends one time step before the 80 % crossing, a window that ends before the output settles, an output that never moves); ``tests/test_char_units.py`` (log reader).
   * - R9
     - Three fault patches change shared code, so a whole-library build inside each fault would take about 21 minutes each.
     - blocking
     - ``make layout CELLS=...`` rebuilds one cell's mag, GDS and LEF; each fault builds portage_inv_4 only and names the check it must fail.
     - The faults check of the central stage; its time in ``doc/budget.rst``.
   * - R10
     - Searching every side state makes characterisation about 21 minutes, not 12.
     - serious
     - Every side state is swept over the full table (K6), which the central cells' budget holds. The sweeps of the core tier's portage_mux4_2 are not budgeted yet.
     - The arcs check of the central stage; ``tests/test_char_units.py`` (states that cross, in both orders); the characterisation time in ``doc/budget.rst``.
   * - R11
     - The staged sign-off adds a second block and a second ``signoff run`` that the first budget left out.
     - serious
     - Two stages with their own configurations and locked limits; the library stage runs only after the central one.
     - CI on 2 cores, with measured times in ``doc/budget.rst``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Logic cells hold no taps. With gaps left unfilled in the central block, a two-site gap puts two n-well edges 0.92 um apart (nwell spacing is 1.27 um), and a wider gap can leave cells on an n-well island with no tap. The case holds: Magic's full DRC of two portage_inv_4 with a gap of one, two or three sites between them reports nwell.2a each time, because the wells overhang each side by 0.19 um.
     - serious
     - The template's n-well overhangs each side by 0.19 um, so a one-site gap would leave two wells 0.08 um apart and no gap may stay open. Every gap of the central block is filled with portage_tap_1, which is one site wide and is a central cell, so no core cell is needed, and the flow then checks that every row is full.
     - The fill step of ``block/flow.tcl`` and its row check (``tests/test_block_flow.py``, one empty site must fail); Magic's and KLayout's DRC of the block in the routed check, first passed on commit 8145ac1 in CI on 2 cores. The fault fill_removed of the central stage takes the fill step out of a copy, and the routed check fails it. A separate run of that check on a copy of commit 9a4db65 without the fill found nwell.2a 19 times, nwell.4 9 times and LU.3 47 times in Magic's rules, nwell.2a, nsdm.1 and nsdm.2 in KLayout's, and four n-well islands, holding the bodies of 90 pfets, that LVS found tied to no supply.
   * - S2
     - All three contention rows require a flag of at least 1 and every case holds contention, so a detector that flags any enabled driver passes all three while it would also flag a healthy bus.
     - serious
     - The contention bench also runs one enabled driver and a clean handover; if either is flagged, all three flagged figures are reported as 0.
     - The contention bench at both corners in the library stage (single and handover unflagged, the three cases flagged, in the CI run on e574afe); ``tests/test_contention.py`` on recorded runs of every case, with a flagged single or handover zeroing all three figures.

Third review
------------

The plan for the work after the central block was reviewed in the same way. T1 and T4 are met by the repairs of the block flow and the energy bench, and T3 and T5 by the antenna data and the hidden power of the cell views. The others concern work that is not built yet and are added with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A count in the testbench cannot stop a zero-delay loop. With the cell models compiled without their specify delays, a mux fed back through an inverter spins at one simulated instant, and a counter on the bus called ``$finish`` while vvp kept spinning.
     - moderate
     - The function test is compiled with the cells' specify delays, each vector ends on a bound of simulated time, and the wall clock is only an outer guard that can only fail (B30).
     - ``tests/test_functest.py``: a loop that reaches the bus and one that does not.
   * - T2
     - A 7-site mux2_4 cannot give a 1.25 times mux2_2 from the same generator. With every device in one strip (contacts 260 nm from each edge, gates 430 nm apart), mux2_2 needs about 2,790 nm, 7 sites and 1.56 times the kit cell, where 1.25 times allows 5 sites. portage_mux2_4 itself was 9 sites, 1.50 times the kit cell.
     - serious
     - portage_mux2_4 is redrawn in 7 sites (1.17 times), with the restoring inverter split below and above the transmission gates and the select inverter sharing the output's supply column. A 6-site cell with both inverters stacked under the transmission gates was tried and not reached, because the swapped S and SB of stacked gates need a track that the 0.27 um gap beside them cannot hold. mux2_2 from this generator will take about 2,785 nm, 7 sites and 1.56 times, and its note must give that ratio.
     - ``tests/test_mux2_generator.py`` (the cell's LEF size against the kit LEF's, each device drawn at its width, and one step past each width range refused); the central stage with the 7-site cell.
   * - T3
     - Nothing caught a swapped rise and fall of the hidden power, and nothing simulated TE_B's. The sign-off's arcs check sums a rise and a fall and skips TE_B, because its toggle always moves Z between a level and high impedance, and the bench's select figure averages both edges. The Liberty had no internal power on input pins at all, so ``report_power`` counted no select or enable toggle.
     - moderate
     - The characteriser writes internal power on S of portage_mux2_4 (``when`` A0 and A1 are equal), TE_B of portage_ebufn_8 (``when`` A and ``when`` !A) and A of portage_ebufn_8 (``when`` TE_B), at 7 slews, checking that the output stays held. The bench measures each half cycle of the S and TE_B toggles, and ``energy_report verify`` holds each edge at tt to its own Liberty table within 25 % plus 0.1 fJ, with the pin's charge in neither side.
     - ``tests/test_char_hidden_power.py``, ``tests/test_energy_report.py`` (a factor of two and a swapped pair for every group, each edge just past the band), and ``energy_report verify`` at tt in every CI run (all eight edges inside their bands in the run on ab0a6e8, Energy bench, Select and enable edges).
   * - T4
     - The kit's largest loads, 0.537 pF for mux2_4 and 0.563 pF for inv_4, lie past the ends of the project's tables at 0.2 and 0.3 pF, and the energy report's interpolation extrapolated without a word.
     - moderate
     - The interpolation refuses a point outside its table, with the cell, table, arc, point and range named. Every point that ``energy_report verify`` reads today lies inside both the project's and the kit's tables. ``python -m cells.sizing.drive`` simulates each cell at the kit's largest load and middle slew on its extracted netlist and holds it to the kit's Liberty at that table point, never past a table's last index. Every current cell holds its drive name, the slowest being portage_mux2_4's rising A0 to X at 0.941 of the kit's delay at tt (Sizing, Drive at the kit's largest load).
     - ``tests/test_energy_report.py``: a load one step past the last index of each table, and the kit's largest loads on portage_mux2_4 and portage_inv_4; ``tests/test_sizing.py``: the kit's table point read exactly, and 1.1 times holding while 1.1 times 1.001 does not.
   * - T5
     - A pending row cannot hold an antenna violation, because a violation stops the block flow, the ODB is removed and ``make check`` stops before both stages, and the sign-off's routed check does not judge antennas. The cell LEFs carried no antenna areas, so ``check_antennas`` on the routed central block skipped every net and found nothing.
     - serious
     - The LEF writer gives every signal pin its gate and diffusion areas, traced from the layout and equal to those of Magic's extraction. The flow's antennas step runs ``check_antennas`` after detailed routing with the technology LEF's ratios unchanged and stops on any violation, on a signal pin with no antenna area and on an unrouted net. With the areas of the cells, the routed central block has no violation.
     - ``tests/test_antenna.py``, ``tests/test_block_flow.py`` (a partial area ratio of 3.01 failing and 2.99 passing, tiny gate areas, a pin without areas), and the antennas step of ``make block`` in every CI run (0 net and 0 pin violations in the run on ab0a6e8).

Central cells
-------------

These cases came up while portage_mux2_4 and portage_ebufn_8 were drawn and the central stage was first run with all six cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The tap cell inset both of its implants from the rails. With a tap beside a logic cell and the mirrored row above holding a logic cell over the tap, two logic cells' NSDM met only at the corner on the shared VGND rail. The abutment check of the six central cells reported nsdm.1, nsdm.2, psdm.1 and psdm.2 there, between portage_ebufn_8 and portage_tap_1 and between portage_inv_4 and portage_tap_1. The four-cell library had passed because the check samples the cells that meet above and below.
     - blocking
     - portage_tap_1 carries NSDM 0.38 um high along VGND and PSDM 0.38 um high along VPWR, so every cell meets each rail with the same implant. The p-tap and n-tap moved inward to keep 0.125 um of their own implant.
     - abutment in the central stage; ``tests/test_builder.py`` (every cell kind meets each rail with the logic implant).
   * - C2
     - A three-state driver whose pull-down is not gated by the enable (``tests/cases/offstate/leaky_ebufn_8.spice``) sinks 1.5 mA from Z at 1.8 V with TE_B high.
     - serious
     - In portage_ebufn_8 a NAND and a NOR hold the output gates at the rails while TE_B is high, and Z meets only the output drains. ``portage.offstate`` sweeps Z across the supply at both corners on the extracted netlist, with a limit of 10 nA.
     - ``tests/test_offstate.py``, with the hand-calculated resistor case and the ungated case, which must fail.
   * - C3
     - Single standard-Vt output devices leak more than the kit cell's stacked high-Vt ones. The worst off-state current of portage_ebufn_8 is 0.641 nA at tt and 3.618 nA at ss, against 0.038 nA and 0.050 nA for sky130_fd_sc_hd__ebufn_8.
     - moderate
     - None in this release, because the stack would double the gate charged on every transition. The high-Vt variant of the next release is meant for sleep leakage.
     - The off-leakage row of the energy bench (``doc/energy.rst``), unmet at 17 times the kit cell's at tt and 58 times at ss and listed in ``signoff/pending``.
   * - C4
     - With the restoring nfet of portage_mux2_4 at 0.42 um, the select path's rising delay was within 2 % of the kit cell's on the schematic, so the parasitics of the layout could have made it slower.
     - moderate
     - The restoring nfet is 0.55 um. After extraction the select path rises 5 % faster than the kit cell's at 0.05 pF.
     - ``cells/sizing/mux2_4_extracted.sp``. The delay row of the energy bench times A0 to X, not the select path.
   * - C5
     - The data pin of portage_mux2_4 charges the MUX node through the transmission gate only while it is selected, so its capacitance and the energy it draws from its driver depend on S.
     - moderate
     - Characterisation takes the slowest side state at each point of each arc, and each data pin's capacitance in the sweeps of its own arc, where it is selected.
     - The arcs check of the central stage (capacitance of A0 and A1 at both corners).
   * - C6
     - With A0 and A1 swapped in the mux2 generator, the .mag and the GDS carry the same swap, so the round trip stays equal and cannot catch the fault.
     - serious
     - The fault entries name lvs and logic, which compare the layout with the untouched schematic and the Verilog model.
     - The faults check of the central stage (mux2_inputs_swapped, mux2_inputs_swapped_logic).

Characterisation
----------------

These cases came up while the characteriser was written and its Liberty files were first put through the central stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - In one transient per point the data input of portage_ebufn_8 changed 0.35 ns before the driver was enabled. The NAND's stack node charges through a source follower and had not settled, so the enabled output rose faster than from rest. At ss, slew 0.282 ns and 2 fF, the table gave a 20 % to 80 % time of 33.4 ps against 36.9 ps from rest, and the arcs check failed.
     - serious
     - Each enable edge starts from rest, with the data input at its level and the output held at the other rail by a pull that is released 80 ps before the edge.
     - The arcs check of the central stage at both corners.
   * - K2
     - ngspice keeps a vector of one value as a scalar, and indexing it fails. A deck with a single run measured nothing and printed only errors.
     - moderate
     - A deck with one run, or one leakage state, reads its vectors without an index.
     - ``tests/test_char_units.py`` (one-run and one-state decks).
   * - K3
     - A measurement at a run's stop time was out of the simulated interval by rounding, and a delay whose crossing fell past its window was still found later in the run, so a window that was too short could give a finite delay.
     - serious
     - The transient runs 10 ps past the last window. The 20 % and 80 % crossings of every output edge are measured, and a point whose edge finishes after its window fails.
     - ``tests/test_char_runs.py`` (window one step too short).
   * - K4
     - The sign-off does not simulate three_state_disable arcs or the capacitance of a three-state output, so a swapped or wrongly scaled figure there would pass.
     - moderate
     - Both are compared with a second simulation: the output device's gate crossing its threshold, and a small-signal capacitance over the swing.
     - ``tests/test_char_second.py``.
   * - K5
     - The function parser bound ``^`` looser than ``&``, so ``A&B^C`` with A low and B, C high evaluated to 1, where Liberty reads ``A&(B^C)``. No central cell uses ``^``.
     - moderate
     - The parser follows Liberty's order: inversion, then XOR, then AND, then OR.
     - ``tests/test_char_units.py``.
   * - K6
     - At ss the three-point search kept A0 low for the select arc's rising output, whose table was up to 10 % fast at slews from 0.65 ns.
     - serious
     - Every side state is swept, each point keeping the slowest.
     - ``tests/test_char_side_states.py``.

Bad input
---------

These cases came from running the build and the round trip on bad input, as a new user would meet it, and from a draw of eight faults planted in the product (seed 771219), of which one lived. B11 to B22 came from a later probe of 33 inputs given to ``python -m portage.char``, ``python -m portage.offstate`` and the view writers, of which twelve gave a wrong, stale or mixed output, a traceback or an error that named nothing, and from a second draw of eight planted faults (seed 20261220), of which one hung the build. B23 to B32 came from a probe of 53 inputs given to the energy bench's post-processing and report, the central block's netlist writer, function test and flow, the GDS merge and the picture, of which eight gave a wrong figure or GDS with exit status 0, deleted an input or hung. B33 to B41 came from a second probe of the characteriser, the template and CDL readers, the view writers and the Makefile, with bad input and stand-in tools, and from a third draw of nine planted faults (seed 41127), of which three lived with no view changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - When the generator of portage_tiehi_1 raised, ``make layout`` stopped, but the tie cells' GDS and LEF from the earlier build stayed in build/. ``make signoff`` then read them and ended in SIGNOFF OPEN with exit 0, as on a clean tree.
     - serious
     - The build removes the views of every cell that it is given before it starts and again on any failure. ``make signoff`` and ``make check`` stop before the sign-off when a view that it reads is missing. A generator's exception is reported with the cell's name and its traceback.
     - ``tests/test_build.py`` (failed build, failed Verilog), ``tests/test_makefile.py`` (missing views).
   * - B2
     - A template with ``min_width = -420`` loaded, and the CDL reader then took an nfet_01v8 0.36 um wide. Zero or negative rail widths, an inverted implant span, an n-well bottom above the row and a negative overhang also loaded, and failed later with a message that named neither the file nor the key.
     - serious
     - Every entry of the template has a kind in one table (size, clearance, position in the row or the site, span, gate length or width, text), and each is range-checked when the file is read. A few orderings are checked too (ndiff top, n-well bottom, pdiff bottom, and contact, li1 and met1 rail widths). An unknown key is refused. Each error names the file, section and key. Device floors are the kit's: L 0.15 um and W 0.42 um (B37).
     - ``tests/test_template.py``.
   * - B3
     - A rectangle at x = 2^40 nm was accepted, written by gdstk as an overflowed, off-grid box, and written the same way by Magic, so the round trip reported equal.
     - moderate
     - Every coordinate must fit GDS's signed 32-bit integer in its 1 nm database unit. A rectangle out of range is refused with its corners, and a derived box that grows out of range is refused with its layer.
     - ``tests/test_units.py``, ``tests/test_geometry.py`` (just at and just past each end).
   * - B4
     - The read-back and the round trip accepted a GDS whose top cell was named portage_tap_1 while it was read as portage_inv_4.
     - moderate
     - Both check the top cell's name against the cell's, and the round trip's two files against each other.
     - ``tests/test_readback.py``.
   * - B5
     - ``make layout CELLS=``, ``make verilog CELLS=``, ``make roundtrip CELLS=`` and ``CELLS=" "`` exited 0 having done nothing.
     - moderate
     - The Makefile stops on an empty cell list, and ``python -m portage.build`` needs at least one name.
     - ``tests/test_makefile.py``, ``tests/test_build.py``.
   * - B6
     - When Magic could not be started, the read-back printed "drawn types equal" from the GDS of the previous run.
     - moderate
     - The round trip removes its GDS and log before any check, and the Makefile runs the read-back only after a round trip that passed.
     - ``tests/test_roundtrip_magic.py``, ``tests/test_makefile.py``.
   * - B7
     - An off-grid shape in a GDS given to the read-back gave a traceback without the file or the layer. A generator that returned None gave a traceback that named no cell.
     - minor
     - Both are reported as errors with the file and layer, or the cell and its generator. A generator's layout must be a Layout named as the cell.
     - ``tests/test_readback.py``, ``tests/test_build.py``.
   * - B8
     - A Region over shapes 50 um apart took a raster of their whole bounding box, near 0.4 GB, so a layout the size of a block would exhaust the memory.
     - moderate
     - A raster above 2^24 grid points (20 um square) is refused with its extent. The largest central cell needs 1.2 M points, and the operators peak near 220 MB at the limit.
     - ``tests/test_geometry.py`` (at the limit, one step past it in each direction).
   * - B9
     - CONT's squares-grid separation changed from 170 to 190 in the derived-layer table, and no test failed, because every cell paints each cut as its own square.
     - serious
     - Every squares-grid, grow, shrink, bridge, close and bloat-or amount of the table is compared with the statement that it cites in the tech file's cifoutput style gdsii, with its GDS number. Round trips of contact areas of several cuts (ndc, pdc, pc and mcon, in one and two directions) are added. The change is kept as a planted fault.
     - ``tests/test_layers_tech.py``, ``tests/test_cells_roundtrip.py``, faults licon_separation_tech and licon_separation_roundtrip of the central stage.
   * - B10
     - The read-back refused layer 67/5, where Magic and the GDS writer put the box of a plain li label, although cifinput reads it as li.
     - moderate
     - The boxes on the text layers of n-well, li1, met1 and met2 join their layer, as cifinput's statements read them. Text boxes on other layers are still refused.
     - ``tests/test_cells_roundtrip.py`` (plain label), ``tests/test_layers.py``.
   * - B11
     - Two characterisations on one work folder read each other's figures, because a job wrote ``deck.sp`` and ``run.log`` under fixed names and read the log back by its path, and a plan emptied the folder of a run that was still going. Two jobs of one name in one pool ran in the same folder, and one result was lost.
     - serious
     - A run holds its work folder with an flock, and each job holds its own folder while ngspice runs, so a second run on a folder in use is refused with the folder named. A job reads its log through the handle that ngspice wrote. Two jobs of one name, or in one folder, are refused before any starts.
     - ``tests/test_char_bad_input.py`` (a stand-in ngspice, ``tests/cases/char/ngspice_standin.sh``, holds the first run while the second is tried and while another log is put at its path).
   * - B12
     - A limits file with two corners named tt_025C_1v80 gave exit 0 and one Liberty file that carried 1.6 V and two groups of each cell. A cell named twice on the command line was written twice into each file.
     - serious
     - A repeated corner name is refused with the file and the lines of both entries, and a repeated cell with both places on the command line.
     - ``tests/test_spice.py``, ``tests/test_char_bad_input.py`` (the repeat in each place).
   * - B13
     - The specify reader took the element at a fixed offset, so a 5 by 5 or a 1 by 49 table gave a wrong delay, a NaN or negative centre was written into the Verilog model, and a ``related_pin "B"`` on a cell without B gave ``(B => Y)``. An incomplete group raised KeyError or IndexError.
     - serious
     - Every table must have the shape of its template's indices, 7 points each, with finite values, and a centre delay above zero as written. A related pin must be an input of the module and a timed pin one of its outputs. A missing table, name or related pin raises LibertyError with the file, cell, arc and table.
     - ``tests/test_char_liberty.py`` (indices of 6 and 8 points, centres of 0 and -1 ps, the committed Verilog from the committed Liberty).
   * - B14
     - A portage_tiehi_1 netlist with HI renamed, or with an extra port, was characterised with exit 0 and a Liberty pin that the netlist did not have.
     - serious
     - Before any run, the subcircuit's ports must be the cell's supplies, inputs and outputs, and a mismatch names the cell and the port.
     - ``tests/test_char_bad_input.py`` (``tests/cases/char/tiehi_renamed.spice``, ``tiehi_extra_port.spice``).
   * - B15
     - With one corner's Liberty file unwritable, the run wrote the other corner's file and ended in a traceback, so ``build/lib`` held one new file of one cell beside an old file of six.
     - serious
     - All corners' files are written under temporary names and renamed when all are written. A failure names the path and leaves neither file, and the files of an earlier run are removed when a run fails.
     - ``tests/test_char_bad_input.py`` (either corner's file blocked by a folder).
   * - B16
     - ``python -m portage.char --cells portage_tap_1`` replaced both central Liberty files with a library of one cell, with exit 0.
     - moderate
     - The central library name is taken by default only for exactly the central cells, and any other list needs ``--library``. A list with no cell that has devices is refused.
     - ``tests/test_char_bad_input.py``.
   * - B17
     - The log reader took ``ib=-3.4`` from a result line cut off in the middle of a number.
     - moderate
     - Every result line ends in ``END``, and a line without it fails the run with the line named.
     - ``tests/test_char_units.py`` (cut in a number, after the last figure, marker out of place).
   * - B18
     - The Liberty writer wrote a combinational or enable arc without rise_transition, or without rise_power, leaving that table out.
     - moderate
     - Every combinational and enable arc must carry the four delay and slew tables and both power tables, and a disable arc cell_rise and cell_fall. The error names the cell, the arc and the table.
     - ``tests/test_char_liberty.py`` (each table missing on its own).
   * - B19
     - The characteriser imported the corner table and the subcircuit reader from the off-state sweep, so a change to the sweep could change characterisation.
     - minor
     - Both are in ``portage/spice.py``, which the off-state sweep and the characteriser import. Its errors name the file and the line.
     - ``tests/test_spice.py``.
   * - B20
     - ``python -m portage.offstate --work`` under a regular file, and ``--out`` of the characteriser under one, ended in a traceback. "value nan is not finite" and "function '!B': no value for pin B" named no cell, pin or table.
     - minor
     - OSError is caught and reported with the path. A value that is not finite is reported with the cell, pin and table in the Liberty writer, and with the run and pin in a deck. A function or enable that names a pin the cell does not have is refused with the cell and pin before any run.
     - ``tests/test_offstate.py``, ``tests/test_char_bad_input.py``, ``tests/test_char_liberty.py``.
   * - B21
     - With ``_TilePlane.lb()`` changed from ``y0 - 1`` to ``y0 + 1``, a planted fault of the second draw, the tile search looped for ever on its own tile, and ``make`` ran at full load until it was stopped. In CI it would have ended only at the time limit.
     - serious
     - Every walk of the tile search, the union-find and run matching of raster runs, and the stretch walks of the strip builder are bounded by a count of tiles or runs that a correct plane never reaches. Passing it raises GeometryError naming the walk.
     - ``tests/test_geometry_walks.py`` (each neighbour link made to return its own tile, the planted change, each raster walk made to stand still, in a thread with a bounded join).
   * - B22
     - The mux2 generator drew both output fingers a side from MNX0 and MPX0, and both transmission gates from MNT0 and MPT0, so a schematic whose fingers differed built a layout that failed only at LVS. portage_inv_4 drew its fingers from MN0 and MP0 in the same way.
     - moderate
     - Before drawing, both generators refuse a schematic whose paired devices differ in width, naming the two devices, their widths and their lines.
     - ``tests/test_mux2_generator.py`` (each pair wider and narrower, with ``tests/cases/mux2/``).
   * - B23
     - A run log of the energy bench whose last line was ``ileak1_buf_kit = -3.758261e-1``, cut from ``-3.758261e-11``, gave ``ebufn_8_kit_off_leakage_pa = 3.76e11`` and an off-leakage ratio of 1.7e-9 with exit status 0. A log cut before the four operating-point lines was read too.
     - serious
     - The deck ends with the measure ``run_end``, the run's last time point. ``python -m portage.energy post`` refuses a log without it, or with its line cut, and names the corner and the last line that it read.
     - ``tests/test_energy.py`` (the tt log cut in a number, before the operating points, before the half-cycle charges and in the end line), ``tests/test_energy_bench.py`` (the end line is the deck's last measure).
   * - B24
     - With the deck's ``.tran`` ending at 25.2 ns, ngspice clipped the windows that ran past the end without an error, and the enable ratio of ebufn_8 moved from 0.595 to 0.626 with exit status 0. A ``qsel1_mux_own`` line printed with another window was read as well.
     - serious
     - The post reads the deck that signoff writes beside the log and holds the window of every integral and average, as ngspice prints it, to the deck's. The run must end no earlier than the last window. A mismatch names the measure, the window printed and the window asked.
     - ``tests/test_energy.py`` (``tests/cases/energy/tt_clipped.log`` from a real run cut to 25.2 ns, each end of a window one 5 ps step early and late, a run that ends one step before the last window, with that window first or last).
   * - B25
     - Two function tests on one ``--work`` folder shared the compiled image. While a first run with y[3] and y[4] crossed was held in vvp, a second run on the same folder was not refused, and the crossed netlist then passed 104 of 104 vectors with exit status 0.
     - serious
     - The function test holds its work folder for the whole run with the characteriser's flock helper, now ``portage/workfolder.py``. A second run on a folder in use is refused with the folder named, and a folder that is a file is reported.
     - ``tests/test_functest.py`` (a stand-in vvp, ``tests/cases/functest/vvp_standin.sh``, holds the first run while the second is tried; a folder that is a file; two runs in a row).
   * - B26
     - ``block/merge_gds.py`` without the technology LEF exited 0 and dropped all 606 vias (met2 fell from 385 to 30 um²). Without the tap's LEF it placed the 247 taps of the flipped rows one row low, and without the tap's LEF and GDS it wrote the taps as an empty cell. The same cell GDS given twice doubled its shapes.
     - serious
     - The LEFs must define every routing and cut layer, every master of the DEF needs exactly one LEF macro and exactly one GDS, no cell may be in two GDS files or a path given twice, every via that the DEF uses must be defined in the DEF or a LEF, and every counted DEF section must hold its count. On the routed central block the merge gives the same GDS as before, layer by layer.
     - ``tests/test_block_merge.py``, each input left out in turn on a small DEF in ``tests/cases/block/merge/``, and a merge that passes with its vias and a flipped-row cell checked in place.
   * - B27
     - ``merge_gds.py --out`` equal to ``--def`` or to a cell GDS, and ``block/picture.py --out`` equal to ``--gds``, deleted that input and then failed with "no such file". The picture script removed the committed PNG before drawing, so a failed run lost it.
     - serious
     - An output that is one of the inputs, or a link to one, is refused before anything is removed. The picture is written under a temporary name and renamed when done, so a failed run keeps the earlier PNG.
     - ``tests/test_block_merge.py`` (out equal to the DEF, a cell GDS or a LEF, and a link to one), ``tests/test_block_picture.py`` (out equal to the GDS, drawing or saving failed).
   * - B28
     - A failed ``make block`` removed only the ODB, DEF and GDS. ``routed.v``, the SPEF, ``report.txt``, both timing reports, ``electrical.rpt`` and ``route_drc.rpt`` of the last run stayed, and ``tests/test_block_timing.py`` passed 30 tests on those stale reports.
     - serious
     - ``make block`` removes everything that a run writes before it starts. ``block/report.tcl`` writes the sha256 digest of the ODB, which the Makefile passes to it, as the first line of each report, and the tests that read a report refuse one whose digest is not that of the ODB in ``build/block``.
     - ``tests/test_makefile.py`` (an earlier run's outputs after each step fails, the digest given to the report step), ``tests/test_block_timing.py`` (a report of another ODB, with no digest, or with no ODB), ``tests/test_block_electrical.py``.
   * - B29
     - ``block/timing_check.py`` read ``[expr {224273 / 1000000}]`` as 0.224273 where Tcl gives 0, gave a traceback on a division by zero, read ``1e308 * 10`` as infinite and hung on ``9**9**9``. A load after a ``;`` or inside a continued comment was read where Tcl reads another value.
     - moderate
     - The SDC's arithmetic is worked as Tcl 8.6 works it (integers divide rounding down), in time linear in the line. Every other form is refused with the line named: ``**``, hexadecimal, octal and underscored numbers, names and functions, division by zero, values that are not finite, integers past 64 bits, more than 32 nested parentheses, continued lines and ``;``.
     - ``tests/test_block_sdc.py``, which reads every case it accepts and the committed SDC through tclsh as well and requires the same figures.
   * - B30
     - The function test compiled the cell models without their specify delays, so a mux fed back through an inverter spun at one simulated instant. A counter in the testbench could not stop it, and only the 120 s wall clock ended the run (finding T1).
     - moderate
     - The models are compiled with ``-gspecify``. Each vector lasts 20 ns, and every bus bit must hold still over its last 10 ns. ``$finish`` must come exactly at the end of the last vector. The wall clock stays as an outer guard that can only fail.
     - ``tests/test_functest.py`` (a loop that reaches the bus, which fails in seconds, and one that does not, which passes; a driver that settles 9.4 ns and 10 ns into a vector; ``$finish`` a step early or late).
   * - B31
     - Tracebacks or a wrong output with exit status 0: ``python -m portage.block`` with bits "99999999999999999999:12" (OverflowError) or "3000000000:12" (24 GB, then MemoryError), ``block = true`` written as ``module True`` and ``block = "module"`` as a keyword, ``flowvars --out`` naming a folder or lying under a file, ``merge_gds.py --out`` naming a folder or ``--work`` a file, and ``python -m portage.energy_report`` with lower-case ports in cells.spice, a ``[[corner]]`` without a name, a Liberty mean of zero or a repeated index point. ``verify`` took the limits file's first corner as the typical one, so with ss listed first it held ss figures to the typical Liberty.
     - moderate
     - Bits are checked against y before any list is made. Block and lane names must be quoted strings, and a block name must be no IEEE 1800-2017 keyword and no cell of the library. Paths are checked before anything is removed, and each error names its path, corner, cell or table. SPICE names are compared without case, index points must increase, and the typical corner is the one corner with process tt.
     - ``tests/test_block_netlist.py`` (each case under a memory limit, and every keyword refused by Icarus as a module name), ``tests/test_block_flow.py``, ``tests/test_block_merge.py``, ``tests/test_energy_report.py``.
   * - B32
     - ``block/report.tcl`` wrote the slew and capacitance violators to ``build/block/electrical.rpt``, but no step or test read it, so a block with a pin past its limit passed ``make block``.
     - serious
     - The report holds the least margin of each limit and then every violator. ``block/electrical_check.py`` reads it after the report step, and ``make block`` fails when any pin is past its limit, naming each pin, its value and the limit. A report without both limits, with a line it cannot read, or made from another ODB fails too.
     - ``tests/test_block_electrical.py`` (a report of the routed central block, the same block with tightened limits, a slack of zero and one of -0.001, both limits missing in turn), ``tests/test_makefile.py`` (a failed check leaves no ODB or GDS).
   * - B33
     - A limits file whose corner was named ``../victim`` made ``python -m portage.char --cells portage_tiehi_1 --library probe`` remove ``WORK/../victim/portage_tiehi_1``, with a file placed there, and run its ngspice folders in that place. Only white space was refused in a corner name.
     - serious
     - Corner and cell names must be plain names (letters, digits and ``_ . + -``, not only dots), as ``signoff validate`` requires. A folder of an earlier run is removed only when it lies below the work folder and is no link.
     - ``tests/test_char_names.py`` (corners named ``../victim``, ``a/b``, ``.`` and ``..``, a cell named ``../portage_inv_4``, a linked folder that leads outside, the work folder itself and a file).
   * - B34
     - When ``signoff extract`` failed, ``make lib`` stopped before its ``rm -f``, so both Liberty files of the last run stayed, and ``make check`` signed them off.
     - serious
     - Before any step starts, make removes every view that the steps of the run write (the extracted netlists and the Liberty for ``make lib``, every view but the layout's for ``make all``), and the layout and Verilog steps remove their own cells' views as before.
     - ``tests/test_makefile.py`` on a copy of the Makefile (a stand-in ``signoff`` in ``tests/cases/make/extract_fails`` whose extraction fails, and a failure of each step of ``make all`` and of shorter runs, at ``-j1`` and ``-j4``, with an earlier run's views in place).
   * - B35
     - With ``make -j4 all``, ``portage.build verilog``, ``signoff extract`` and the block's netlist step started at once, because no step named the steps whose views it reads.
     - serious
     - Steps named in one make wait for the steps whose views they read (lib for layout, verilog for lib, the block for the other four). A step run alone reads the views already built and stops, naming them, when one is missing. The README says that ``make -j`` may be used.
     - ``tests/test_makefile.py`` (stand-in tools that log each start and end, each step starting after the steps it reads end under ``make -j4`` with three sets of goals, and the same calls as a serial make); ``make -j4 all`` on a clean clone, whose LEF, Liberty, Verilog and block report equal those of ``make all``.
   * - B36
     - With the S to X timing group cut from the typical Liberty, portage_mux2_4's Verilog model was written with no ``(S => X)`` path and exit status 0.
     - moderate
     - The Verilog writer takes the arcs of each cell's function from the characteriser's cell list, and a missing combinational, enable or disable group fails the build, naming the file, cell and pin.
     - ``tests/test_specify.py`` (each input of mux2_4, inv_4 and ebufn_8 cut in turn, and every committed model rebuilt from the full Liberty).
   * - B37
     - The template loaded ``min_width = 360``, and the CDL reader then accepted nfet_01v8 at 0.36 um, which ngspice refuses with the combined model library ("could not find a valid modelname").
     - moderate
     - The template refuses a ``min_width`` under 420 nm, and the CDL reader refuses nfet_01v8 and pfet_01v8 under 0.42 um whatever the template says (finding R1).
     - ``tests/test_template.py``, ``tests/test_cdl.py`` (each kind at 0.41 and 0.42 um, templates at 360, 415 and 420).
   * - B38
     - ``--library portage_central`` given by hand for part of the cells was taken, so a partial run replaced the central library.
     - moderate
     - The central library's name, named or taken by default, is refused for any other cell list.
     - ``tests/test_char_bad_input.py`` (one cell, all but one, and one cell twice).
   * - B39
     - The CDL reader took devices ``M1`` and ``m1``, ports ``A`` and ``a``, subcircuits ``c`` and ``C`` and nets ``x`` and ``X`` as distinct, although SPICE reads each pair as one. A width of ``w=1e99`` was accepted.
     - moderate
     - Names that differ only in case are refused, naming the lines of both. A finger wider than its diffusion band (1.835 um for an nfet, 2.815 um for a pfet on the tall row) is refused.
     - ``tests/test_cdl.py`` (each pair in both orders, each band at and just past its limit, ``1e99``, ``inf`` and ``nan``).
   * - B40
     - A planted fault that let ``squares_grid`` take a size of zero or less lived, because size 0 was refused by another check and no test gave a negative size.
     - minor
     - Sizes of 0 and -5 nm must fail with the size named.
     - ``tests/test_geometry.py``.
   * - B41
     - Planted faults that made the GDS writer and ``python -m portage.char`` create only the last folder of their output path lived, because no test wrote below a folder that did not exist yet.
     - minor
     - Each writes into ``a/b`` under an empty folder.
     - ``tests/test_writers.py``, ``tests/test_char_bad_input.py``.

Central block
-------------

These cases came up while the central block was first written, placed and routed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The S pin of portage_mux2_4 lay on li1 from y = 0.345 um to 0.675 um, beside the VGND rail, where no mcon with its met1 pad keeps the met1 spacing of 0.14 um from the rail's edge at 0.48 um. OpenROAD's detailed router stopped with DRT-0073, no access point for mux_0/S. The cell's lef, drc and lvs checks had passed, because none of them tries a via onto a pin.
     - blocking
     - The S contact and pin moved between the bands, to x = 0.32 um and y = 2.55 um, where portage_inv_4 has its input. The cell was characterised again and its views rebuilt.
     - Detailed routing of ``make block`` in CI, which fails on any violation; the routed check.
   * - P2
     - ``python -m portage.block`` with ``--out`` naming its own lane table deleted the table before reading it. A lane table with an entry of the wrong type (a lane, pad or park that is not a table, a library given as a list, a file that is not UTF-8) ended in a traceback.
     - moderate
     - The writer refuses an output that is its input, and every such entry is refused with the lane named.
     - ``tests/test_block_netlist.py``.
   * - P3
     - ``python -m portage.functest`` with a relative ``--work`` ran vvp inside the work folder on a path relative to the project, so ``make block`` failed with "Unable to open input file" while every test, which gave an absolute folder, passed.
     - moderate
     - The work folder is made absolute before any tool runs.
     - ``tests/test_functest.py`` (relative work folder).

Energy bench
------------

These cases came up while the energy bench was first run beside the kit cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - With transient steps of 10 ps, the select energy ratio of mux2_4 at tt came out at 0.597, inside its limit of 0.6, while runs at 5 ps and 2 ps gave 0.603 and 0.602, so the row's verdict rested on the time step.
     - moderate
     - The deck takes steps of at most 5 ps, which is within 0.1 % of the 2 ps run on every figure.
     - The library stage's runs of the energy bench.
   * - E2
     - Against its own Liberty table at the bench's slew and load, sky130_fd_sc_hd__ebufn_8 as extracted is 18 % faster on the rising edge and 22 % on the falling edge, so a 15 % band for every cell would fail on the kit cell's tables, not on the bench.
     - moderate
     - The delay comparison holds the project's cells, characterised on the same extraction, to 15 % and the kit's cells to 25 %. Both bands still fail a factor of two.
     - ``python -m portage.energy_report verify`` after the library stage; ``tests/test_energy_report.py``.
   * - E3
     - A stretch row that misses its limit gates nothing in the sign-off, and a pending row under the stage's name must be removed when nothing fails under it (``signoff help project``), so a missed stretch row could drop from every list.
     - serious
     - Missed stretch rows are listed as ``stretch:ROW`` in ``signoff/pending``, and ``python -m portage.energy_report verify`` fails when that list differs from the rows that the run missed.
     - ``tests/test_energy_report.py``; ``make check``.
   * - E4
     - A 100 ps overlap of the TE_B pins draws a fight current of only 0.20 mA at tt and 0.08 mA at ss, against 0.51 and 0.35 mA settled, because each output follows its TE_B pin with its own delay, and equal data draws none. A detector on supply current alone would leave the short and equal cases unflagged.
     - serious
     - The detector flags both TE_B pins below 50 % of VDD for more than 50 ps, or a fight current above 0.2 mA for more than 200 ps. The edges are placed at the pins to within 2 ps from delays measured in the single case.
     - ``tests/test_contention.py`` (each threshold just past its limit); the contention rows in the CI run on e574afe.
   * - E5
     - The velocity-saturated hand formula gives the nfet pull-down of portage_ebufn_8 0.96 mA at tt against 1.47 mA from a DC run of the two nfets alone in ngspice (a scratch run, not kept in the project), because the kit's nfet bin has a fitted vsat of 56 km/s, so a comparison made on the pull-down would break its factor.
     - moderate
     - The hand calculation takes the weaker side by its figure at Vds = VDD (the pull-up at both corners) and evaluates it at its own Vds from the run. The bench fails outside 1/√2 to √2 (0.942 at tt and 1.265 at ss in the CI run on e574afe).
     - ``tests/test_contention.py``; the contention bench.
   * - E6
     - The long bus holds 86 % of portage_ebufn_8's energy_check estimate, so a factor of two confined to the cell's own nets moves its ratio only to about 0.9 or 1.06, inside the band of 0.85 to 1.40.
     - moderate
     - No fix in the band, which is the specification's. The bench prints the split between the cell's and the driver's supplies, and the hand calculation of inv_4, whose load is 67 % of its estimate, fails a factor of two on its own nets.
     - ``tests/test_energy_check.py``; the printed split in the CI run on e574afe.