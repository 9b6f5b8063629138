Characterisation
================

The Liberty files of the central tier, ``lib/portage_central_tt_025C_1v80.lib`` and ``lib/portage_central_ss_100C_1v60.lib``, are written by ``python -m portage.char`` (``make lib``) from ngspice 45 runs. Each cell is simulated on the netlist that ``signoff extract signoff/central.toml CELL`` writes to ``build/extracted/CELL.spice``, which is the netlist that the sign-off simulates, with the kit's models from ``libs.tech/combined/sky130.lib.spice``. The corners are read from ``signoff/central.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - corner
     - models, supply and temperature
   * - tt_025C_1v80
     - tt, 1.8 V, 25 C
   * - ss_100C_1v60
     - ss, 1.6 V, 100 C

Units are those of the kit's libraries: ns, pF, V, mA, nW, and pJ for internal power. Delays are taken at 50 % of the supply, and slews from 20 % to 80 %. The input is a straight ramp whose 20 % to 80 % time equals the table's slew, so the ramp lasts the slew over 0.6. The library states these thresholds with ``slew_derate_from_library : 1.0``.

Runs
----

One ngspice process, with one thread, simulates one arc of one cell at one corner. A ``.control`` loop runs every point of the table in turn, and the per-point waveforms, load and windows are written into the deck as vectors. A thread pool starts no more processes than the cores that the build may use (``os.sched_getaffinity``). Each process runs in its own folder under ``build/char/CORNER/CELL/``, which is emptied first. ``build/char/jobs.json`` records the time of every process.

A run holds its work folder (``--work``, by default ``build/char``) with an flock for its whole length, and each process holds its own folder while ngspice runs, so a second run on a folder in use is refused with the folder named. Two jobs of one name or in one folder are refused before any starts. Each process reads its log through the handle that ngspice wrote, never by its path. Every result line ends in ``END``, so a line cut short fails the run.

Each input edge is given a window, which is the ramp plus a settling time. The settling time is a base (0.6 ns at tt and 1.2 ns at ss) plus a slope times the load, set for each cell in ``portage/char/cellspec.py``. The largest time step of a run is its length over 2000. The loop is bounded by its count of points.

A point fails if any of the following holds:

- ngspice prints a line with "failed" or "error" (for a measurement that missed its crossing, ngspice prints both and still exits 0);
- the output crosses 20 % and 80 % of the supply after the window's end;
- the output is not within 1 % of its rail at the window's end;
- a figure is missing, unreadable, printed twice or not finite.

Every figure starts as NaN. A failure names the cell, the arc, the corner and the table point, and ``python -m portage.char`` then exits 1 and removes the library's files of an earlier run, so no Liberty file is left. Before ngspice starts, the subcircuit's ports must be exactly the cell's supplies, inputs and outputs, and the model file must exist.

The files of all corners are written under temporary names and renamed only when every one is written, so a run never leaves one new file beside an old one. The library name ``portage_central`` is taken by default only for exactly the central cells, and any other cell list needs ``--library``. A repeated cell or corner name, and a list with no cell that has devices, are refused. The corners and the subcircuit ports are read by ``portage/spice.py``, which the off-state sweep uses too.

Tables
------

Every timing and output power table is 7 by 7, input slew by output load.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - index
     - values
     - reason
   * - input slew, every cell
     - 0.01, 0.023, 0.053, 0.122, 0.282, 0.65, 1.5 ns
     - From a little below the sharpest edge that portage_inv_4 gives at its smallest load, to the kit's max_transition. The points are about 2.3 apart, so the 20 ps to 300 ps of the block's nets fall on four of them.
   * - load, portage_inv_4
     - 0.001, 0.0025, 0.006, 0.015, 0.04, 0.11, 0.3 pF
     - From one small gate to a block input that this cell drives in the SDC (sel[0] reaches the S pins of 32 mux2_4 and a wire across 16 bits).
   * - load, portage_mux2_4
     - 0.001, 0.0025, 0.006, 0.015, 0.035, 0.08, 0.2 pF
     - In the block it drives the next mux2 or the A pin of a bus driver over a short wire, under 20 fF.
   * - load, portage_ebufn_8
     - 0.002, 0.005, 0.013, 0.033, 0.08, 0.2, 0.5 pF
     - Twice the long bus: 1 mm of met3 at the sky130hd platform's 0.215 fF/um plus the Z pins of three disabled drivers is about 0.25 pF.

The Liberty writer refuses an index that does not have 7 points, does not start above zero, does not rise strictly (also as written, to 6 digits) or passes its limit (1.5 ns for slew, 1.0 pF for load). ``max_capacitance`` of an output is its last load point.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - figure
     - how it is measured
   * - delay, slew
     - Each combinational point is one transient from rest: the input rises, and after its window it falls, so both output edges come from one run.
   * - internal power
     - The energy that VPWR and VPB deliver over the edge's window, less the static current at the window's end times the window, and on a rising output less the load's C V^2. On a falling output of portage_inv_4 the figure is slightly negative, because the input's ramp returns charge through the pfet's gate to VPWR. Rise plus fall is the cell's own energy per cycle.
   * - input capacitance
     - Charge over swing drawn from the input's source over each edge's window, at the table's centre, averaged over the side states that the arc sweeps (a data pin of portage_mux2_4 is selected in each).
   * - three-state enable
     - From rest, with the driver off, the data input at its level and the output held at the other rail by a pull of 1 mS. The pull is released over 20 ps, and the driver turns on 80 ps later.
   * - three-state disable
     - The output is held at VDD/2 by a source while the driver is on, and the delay runs from the enable input's 50 % to the source current falling to 10 % of its on value. The load does not enter, so each row of the table is constant. Transitions are scalar zero, as in the kit's library.
   * - three-state output capacitance
     - With the driver off, a 0.1 ns ramp on Z, charge over swing.
   * - leakage
     - An operating point at every state of the inputs, power from VPWR and VPB. ``cell_leakage_power`` is the mean of the states.

portage_tiehi_1 and portage_tielo_1 have their constant function and their leakage. portage_tap_1 has area and power pins only and is marked ``dont_use``. Its entry in ``signoff/central.toml`` gives the reason in place of a logic bench.

Hidden power
------------

A toggle of some inputs costs energy while the output stays where it is. This energy is written as internal power on the input pin, with a ``when`` condition for each state of the other inputs in which it is hidden.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - cell
     - pin
     - when
     - output
   * - portage_mux2_4
     - S
     - ``!A0&!A1``, ``A0&A1``
     - X is driven to the level of A0 and A1.
   * - portage_ebufn_8
     - TE_B
     - ``!A``, ``A``
     - Z stays at A's level, driven while TE_B is low and kept by its load while TE_B is high.
   * - portage_ebufn_8
     - A
     - ``TE_B``
     - Z is off and floats on its load.

Each group has rise_power and fall_power against input slew alone, on the template ``power_inputs_CELL`` with the library's 7 slew points. rise_power is the energy of the pin's rising edge. One ngspice process runs each group, and each of its 7 runs starts from rest, raises the pin and lowers it again with the other inputs at the group's state. A TE_B run starts with the driver on, so that Z begins at A's level. In an A run of portage_ebufn_8, Z is pulled to ground by 1 mS, which is released as in the three-state enable runs.

The energy is measured as for the internal power of an output: what VPWR and VPB deliver over the edge's window, less the static current at the window's end times the window. No load term is taken out because the output does not move. The pin's own capacitance charge is not in the figure, as Liberty requires, because the input is driven by an ideal source in these runs, so that charge comes from the source and the tools add it from the pin's capacitance. The part of the pin's capacitance that ends on VPWR or VPB returns charge to the supply on a rising edge and draws it back on the falling edge. A rising edge can therefore be negative (A of portage_ebufn_8 is about -3 fJ), and rise plus fall is the cell's own energy per cycle.

The output carries the load at the centre of the cell's load index (0.015 pF for portage_mux2_4, 0.033 pF for portage_ebufn_8), where the input capacitance is also taken. The load hardly matters for a driven output, but it is what keeps the bus level while portage_ebufn_8 is off. A run fails, naming the cell, pin, state, corner and slew, if a held output crosses 20 % of the supply from low or 80 % from high, or a floating output moves more than 5 % of the supply from its level at the edge's start. A driver that stays on would take the bus to the other rail, while the coupling of an A toggle moves it by under 3 mV at both corners.

The Liberty writer refuses a ``when`` that cannot be read or names a pin that is not another input of the cell, a table without a value for each slew point and a value that is not finite, and then no Liberty file is written.

At tt and 0.122 ns slew, the typical Liberty committed with ab0a6e8, which the CI run on that commit rebuilt unchanged, gives:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pin, when
     - rise (fJ)
     - fall (fJ)
     - sum (fJ)
   * - portage_mux2_4 S, ``!A0&!A1``
     - -0.79
     - 8.80
     - 8.00
   * - portage_mux2_4 S, ``A0&A1``
     - -0.83
     - 8.92
     - 8.09
   * - portage_ebufn_8 TE_B, ``!A``
     - 0.28
     - 30.27
     - 30.54
   * - portage_ebufn_8 TE_B, ``A``
     - 5.43
     - 23.04
     - 28.47
   * - portage_ebufn_8 A, ``TE_B``
     - -3.07
     - 3.86
     - 0.80

The falling edge of S charges the select inverter's output and the two pass devices that it drives, about 2.7 fF. Most of a TE_B cycle's energy is drawn on its falling edge, which turns the output devices on.

Side states
-----------

An arc without a ``when`` must give, at every point of its tables, the slowest side state that it allows. Every side state of a combinational arc is therefore swept over the full table. At each point the delay table takes the largest delay of the states and the transition table the largest transition, each on its own, and the power table takes the energy of the state whose delay is kept. The state taken at each point is written to ``build/char/CORNER/CELL/side_states.json``. At both corners together the central cells take 42 ngspice processes, 12 of them the sweeps of portage_mux2_4.

The two states of the select arc of portage_mux2_4 cross inside the table. In the run of ``make lib`` that wrote the Liberty files of commit cae5654, the rising output is slowest with A0 low and A1 high up to a slew of 0.282 ns at ss (0.053 ns at tt), and with A0 high and A1 low at longer slews. At ss, 1.5 ns and the smallest load, the second state is 10 % slower in delay and 16 % in transition. The falling output is slowest with A0 low and A1 high at every point of both corners. ``tests/test_char_side_states.py`` simulates both states with its own deck at four points of the select arc's tables, among them 0.65 and 1.5 ns at the smallest load, and holds each table point within 5 % or 2 ps of the slower state.

Verilog
-------

``make verilog`` writes each cell's model with a specify block whose delays are read from the typical Liberty at the centre of each table (row 4, column 4). A three-state output has six delays: enable rise, enable fall, disable from 0, enable rise, disable from 1 and enable fall. The 0 to 1 and 1 to 0 transitions through the enable pin pass the high-impedance state, so they take the enable delays. The reader requires every table to have the 7 by 7 shape of its template's indices, every value finite, a centre delay above zero as written to four decimals, each related pin an input of the module and each timed pin one of its outputs.

Second methods
--------------

The sign-off's arcs check simulates the delays, slews, input capacitances, leakage and one internal power of each output again, and the rise plus fall energy of each input pin with hidden power except TE_B, whose toggle always moves Z between a level and high impedance. It does not simulate the disable arcs, the capacitance of a three-state output or TE_B's hidden power, and it cannot see a swapped rise and fall. The hidden power of S and TE_B is held edge by edge to the energy bench at tt (Energy bench, Select and enable edges). Both are compared with a second simulation in ``tests/test_char_second.py``, on the extracted portage_ebufn_8 at tt. The figures below are from that test's runs on 6995e55:

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - figure
     - Liberty
     - second method
     - band
   * - disable from 1 (cell_fall), slew 0.122 ns
     - 152.8 ps
     - 174.6 ps, pgate passes VDD - 0.669 V
     - 0.8 to 1.3
   * - disable from 0 (cell_rise), slew 0.122 ns
     - 87.7 ps
     - 93.0 ps, ngate passes 0.756 V
     - 0.8 to 1.3
   * - Z capacitance, driver off
     - 3.104 fF
     - 3.106 fF, mean over 11 bias points of a small-signal analysis at 1 MHz
     - 0.9 to 1.1

The second method of the disable arcs takes the threshold of an output device from the model at its operating point, and times the device's gate crossing it. Its band fails a factor of two and the two edges swapped, which differ by a factor of 1.7 at this slew. The same file checks that every Verilog delay is the centre of its table.

Results
-------

Delays at the centre of each table (slew 0.122 ns, and the fourth load point of the cell), from the Liberty files of commit cae5654, which the CI run on that commit rebuilt within the rebuilt check's 1 %:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - arc
     - load (pF)
     - tt rise (ps)
     - tt fall (ps)
     - ss rise (ps)
     - ss fall (ps)
   * - portage_inv_4 A to Y
     - 0.015
     - 74.6
     - 50.2
     - 88.4
     - 71.8
   * - portage_mux2_4 A0 to X
     - 0.015
     - 182.9
     - 251.1
     - 256.5
     - 361.0
   * - portage_mux2_4 S to X
     - 0.015
     - 211.0
     - 306.3
     - 302.9
     - 440.6
   * - portage_ebufn_8 A to Z
     - 0.033
     - 178.9
     - 185.8
     - 247.8
     - 250.2
   * - portage_ebufn_8 TE_B to Z, enable
     - 0.033
     - 245.0
     - 194.1
     - 339.9
     - 264.1

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - pin capacitance (fF)
     - tt
     - ss
     - note
   * - portage_inv_4 A
     - 9.21
     - 9.05
     -
   * - portage_mux2_4 A0, A1, S
     - 4.03, 4.10, 2.99
     - 4.09, 4.16, 2.93
     - data pins selected, S the mean of its two side states
   * - portage_ebufn_8 A, TE_B
     - 3.92, 3.90
     - 3.85, 3.83
     -
   * - portage_ebufn_8 Z, driver off
     - 3.10
     - 3.33
     -

In the CI run on cae5654, the arcs check of the central stage passed all 96 of its items, each within 5 % or 2 ps of these tables or within its factor for capacitance, leakage and energy.
