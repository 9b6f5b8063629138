Energy bench
============

``benches/energy.sp`` measures the three central cells with logic beside their nearest sky130_fd_sc_hd cells in one ngspice session. Each of the six cells has its own supply, so that its current is integrated alone. Every input pin that switches is driven by sky130_fd_sc_hd__inv_2 on a separate driver supply, through a 0 V source that measures the charge the pin draws. Both cells of a pair therefore see a real edge of the same shape, and the charge that a cell's input draws from its driver is counted in the cell's energy, as the supply voltage times the charge drawn while the pin is high. The library stage (``signoff/portage.toml``) runs the deck at tt_025C_1v80 and ss_100C_1v60 on the netlists that ``signoff`` extracts from the layouts, and ``python -m portage.energy`` turns each run's log into figures.

The kit cells that the deck names are extracted by ``signoff`` in the same run and by the same method as the project's cells. The run's ``cells.spice`` holds the same text for them as ``signoff extract`` writes, so no ``[spice] include`` is needed to bring them in.

Stimulus and loads
------------------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - pair
     - load
     - stimulus
   * - inv_4
     - 20 fF
     - A high from 1 to 5 ns
   * - mux2_4
     - 20 fF
     - A0 high from 1 to 5 ns with S and A1 low, then S high from 9 to 13 ns with A0 = A1 = 0 and from 21 to 25 ns with A0 = A1 = 1
   * - ebufn_8
     - long bus
     - A high from 1 to 5 ns with TE_B low, then TE_B high from 9 to 13 ns with the bus at 0 and from 21 to 25 ns with the bus at 1
   * - ebufn_8, disabled
     - a source on Z
     - TE_B high, Z held at 0 with A high and at VDD with A low

The loads are linear capacitors, equal on both sides of a pair. The long bus is 1 mm of met3 at the sky130hd platform's typical values (0.214962 fF/um and 0.1567 ohm/um from its ``set_layer_rc``), the values that the block's SDC uses. It is drawn as ten sections of 15.67 ohm and 21.4962 fF, with three more disabled drivers of the same kind as the measured one at 0.3, 0.6 and 1.0 mm. Those drivers share the measured driver's supply, so the charge of their outputs is counted as the cost of that kind of driver. ``tests/test_energy_bench.py`` checks the bus against the platform's file and the pairs against their supplies and loads.

The transient uses steps of at most 5 ps. At 10 ps the select energy ratio of mux2_4 at tt came out at 0.597, against 0.603 at 5 ps and 0.602 at 2 ps, which crosses the row's limit of 0.6.

Figures
-------

Each figure is printed for the project's cell (``CELL_...``) and the kit's (``CELL_kit_...``), and the row's figure is the ratio of the two.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - definition
   * - ``CELL_energy_fj``, ratio ``CELL_own_ratio``
     - energy per output transition beyond the load's C V\ :sup:`2`/2, averaged over a rising and a falling output: the supply's energy over the cycle plus the pin's charge times VDD, halved, less C V\ :sup:`2`/2. For ebufn_8, C is the wire's 214.962 fF.
   * - ``CELL_delay_ps``, ratio ``CELL_delay_ratio``
     - mean of the rising and falling 50 % delays from the cell's pin to its output (for ebufn_8, Z at the near end of the bus)
   * - ``mux2_4_select_fj``, ratio ``mux2_4_select_ratio``
     - energy per toggle of S with A0 = A1, averaged over both edges of S and both data values, with the charge of the S pin
   * - ``ebufn_8_enable_fj``, ratio ``ebufn_8_enable_ratio``
     - energy per toggle of TE_B with the bus holding the driver's data on its own charge, averaged over both edges and both data values, with the charge of the TE_B pin
   * - ``ebufn_8_off_leakage_pa``, ratio ``ebufn_8_off_leakage_ratio``
     - the larger magnitude of the current into the bus with the driver disabled and the bus at 0 or at VDD, averaged over 2 to 33 ns
   * - ``CELL_input_fj``
     - the pin's share of the energy per transition, VDD times its charge over two
   * - ``CELL_falling_fj``
     - the supply's energy in the half cycle in which the output falls, when no load charge is drawn. It is negative for the inverters, whose supplies take back the pfets' gate charge while the input is high.

Leakage is not subtracted from the energies. At ss it adds at most about 0.1 fJ to a transition or a toggle, under 1 % of every energy figure.

A log in which a measurement is missing, printed twice, failed or not a finite number, or an energy, delay or leakage that is not above zero, stops the post-processing with the cell, the figure and the corner named, and ``signoff`` then has no value for that row. The deck's last measure, ``run_end``, is the run's last time point, so a log that stops before it was cut short and is refused with its last line named. The post also reads the deck that ``signoff`` writes beside the log and holds the window of every integral and average, as ngspice prints it, to the deck's, because ngspice clips a window that runs past the end of the run without an error. A run that ends before the last window is refused as well. ``tests/test_energy.py`` works every figure by hand from a small log and runs the reader on a log cut from a real run.

Results
-------

From the library stage of ``bash .ci/run`` on a clean clone of commit 20f347f, held to two cores, with portage_mux2_4 in its 7-site layout. The rows of inv_4 and ebufn_8 equal those of the run on commit 6498c44. Areas are from the typical Liberty files, the project's and the kit's. The sections below on the select and enable edges, the energy check and the contention bench name their own runs, which were made on the 9-site portage_mux2_4.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 10 12 12 10 6

   * - figure
     - tt, portage
     - tt, kit
     - ratio
     - ss, portage
     - ss, kit
     - ratio
     - limit
   * - inv_4 own energy (fJ)
     - 23.93
     - 25.94
     - 0.923
     - 19.10
     - 20.66
     - 0.925
     - 0.6
   * - inv_4 delay (ps)
     - 46.5
     - 57.0
     - 0.816
     - 68.2
     - 86.3
     - 0.791
     - 1.0
   * - inv_4 area (um\ :sup:`2`)
     - 7.507
     - 6.256
     - 1.200
     -
     -
     -
     -
   * - mux2_4 own energy (fJ)
     - 28.29
     - 35.43
     - 0.798
     - 22.64
     - 28.14
     - 0.804
     - 0.6
   * - mux2_4 delay (ps)
     - 193.8
     - 227.6
     - 0.852
     - 296.9
     - 356.4
     - 0.833
     - 1.0
   * - mux2_4 select energy (fJ)
     - 8.60
     - 15.14
     - 0.568
     - 6.84
     - 12.01
     - 0.569
     - 0.6
   * - mux2_4 area (um\ :sup:`2`)
     - 17.52
     - 15.01
     - 1.167
     -
     -
     -
     -
   * - ebufn_8 own energy (fJ)
     - 51.90
     - 149.30
     - 0.348
     - 42.18
     - 119.75
     - 0.352
     - 0.6
   * - ebufn_8 delay (ps)
     - 395.8
     - 466.1
     - 0.849
     - 550.6
     - 708.6
     - 0.777
     - 1.0
   * - ebufn_8 enable energy (fJ)
     - 21.70
     - 36.45
     - 0.595
     - 17.32
     - 28.74
     - 0.603
     - 0.6
   * - ebufn_8 off leakage (pA)
     - 641
     - 37.6
     - 17.1
     - 3618
     - 62.9
     - 57.5
     - 1.0
   * - ebufn_8 area (um\ :sup:`2`)
     - 25.02
     - 26.28
     - 0.952
     -
     -
     -
     -

Every delay row is met, and so is the own energy of ebufn_8. The other rows miss and are listed in ``signoff/pending`` under ``stretch:``. ``python -m portage.energy_report verify`` fails when that list differs from the rows that a run missed.

Where the energy goes
---------------------

portage_inv_4 has the kit cell's device widths, so its input draws nearly the same charge. Of its 23.9 fJ at tt, 14.9 fJ is the charge of its input (the kit cell's 15.5 of 25.9 fJ), and 9.0 fJ is the output node and short-circuit current. The hand calculation below gives the output node 5.0 fF, which is 8.2 fJ per transition, so short-circuit current takes under 1 fJ. The own energy can't fall to 0.6 of the kit cell's without a smaller input, and that means less drive.

portage_mux2_4 spends 6.5 of its 28.3 fJ at tt in its data pin, against the kit cell's 4.0 fJ, because the pin charges the output stage's gates through the transmission gate. The rest is 21.8 fJ against 31.5 fJ, a ratio of 0.69. In the half cycle in which X falls, its supply gives 28.1 fJ against the kit cell's 35.6 fJ, for the output stage's inner node. The 7-site layout costs 0.4 fJ of own energy and 5 ps of delay against the 9-site one (27.85 fJ and 188.5 ps on commit 6498c44), mostly in the longer MUXB wiring through the output gates' poly, and its select toggle costs 0.5 fJ less, because the select inverter's output wiring is shorter.

The select energy of portage_mux2_4 now meets its stretch limit of 0.6 at both corners. The enable energy of portage_ebufn_8 is within 1 % of its limit at both corners, on the wrong side at ss.

The off-state leakage of portage_ebufn_8 is 17 times the kit cell's at tt and 58 times at ss, as design review finding C3 expected. Its output devices are single standard-Vt transistors, while the kit cell stacks high-Vt pfets with its enable devices.

portage_ebufn_8 takes 0.35 of the kit cell's own energy on the bus. Its Z pin has 3.1 fF with the driver off, against 9.75 fF for the kit cell (typical Liberty), and each bus carries four drivers.

Second methods
--------------

``python -m portage.energy_report verify`` runs after the library stage and fails when a figure is far from its second method. The second methods run at the typical corner, which is the one corner of the limits file with process tt. A Liberty table is read only inside its indices, and a slew or load outside them is refused rather than extrapolated. Every point read today lies inside both the project's and the kit's tables. ``tests/test_energy_report.py`` holds each limit to a case on each side of it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - figure
     - second method
     - limit and result at tt
   * - off-state leakage
     - the operating point at t = 0 against the transient average of each bus level, and the printed figure against the operating points' worse level, at both corners
     - within 1 %; equal to four digits
   * - delays
     - each edge of each cell, ours and the kit's, against its Liberty table at the bench's 20-80 % pin slew and load (for ebufn_8, the wire and three off-state Z capacitances from the same Liberty), and each printed delay against the mean of the two tables
     - within 15 % for the project's cells, whose tables come from the same extraction, and 25 % for the kit's. The project's cells are 1 to 9 % off. The kit's ebufn_8 is 18 % (rise) and 22 % (fall) faster than the kit's own table.
   * - own energy of portage_inv_4
     - a hand calculation from the extracted netlist: gate capacitance from the oxide thickness, overlap, zero-bias junction capacitance from the drawn areas and perimeters, and the wiring capacitors, with the capacitance between A and Y counted twice on each side
     - 0.8 to 1.25; the bench gives 23.93 fJ against 26.65 fJ, a ratio of 0.898

A swapped pair of edges is caught where the two edges differ by more than the band, as for ebufn_8 (504 against 288 ps) and mux2_4 (160 against 218 ps). The two edges of portage_inv_4 differ by only 8 %, so a swap there would pass.

Select and enable edges
-----------------------

The typical Liberty gives the energy of an S toggle of portage_mux2_4 with A0 = A1, and of a TE_B toggle of portage_ebufn_8 at either data value, as internal power on the toggling pin, with one rise_power and one fall_power table for each ``when``. ``python -m portage.energy_report verify`` holds each of those eight edges to its own half cycle of the bench at tt. The deck measures, for each half cycle of 4 ns that starts at an edge of S or TE_B, the charge of the cell's supply, the supply's current 0.1 ns before the half ends, and the 20-80 % time of the edge at the pin. The current is read 0.1 ns early because at the next edge's breakpoint ngspice already shows that edge's first step.

The half cycle's energy is VDD times the supply's charge, less VDD times the static current over 4 ns. For portage_ebufn_8 that current also holds the leakage of the three disabled drivers on the same supply, so it is taken out with the rest. The Liberty table is read at the bench's slew of the edge, and a slew outside its index is refused.

Both sides hold the same charges. The characteriser drives the pin from an ideal source and integrates VPWR and VPB alone, and the bench drives it from a kit inverter on the driver supply, which the comparison does not integrate. The pin's own charge is therefore in neither integral, as the Liberty's convention requires. The charge that the pin couples onto the cell's supply through its gates is in both, and it makes the energy of a rising S slightly negative. The bench's select and enable figures add VDD times the pin's charge to the rising half, so the comparison is that half less the pin's charge that the bench measures.

Each edge must lie within 25 % of the Liberty energy plus 0.1 fJ. The bench's pin edge comes from an inverter, not a ramp, and its ebufn_8 drives the long bus where the characteriser holds its table's centre load (33 fF). With the bus at 1 that moves about 1.1 fJ from the falling TE_B edge to the rising one, 19 % of the rising edge. The 0.1 fJ covers the leakage tails that remain over a half cycle. The deck's 5 ps step keeps the toggle energies within 0.1 % of a 2 ps run. A factor of two fails on every edge, including S rising, the smallest at about -0.5 fJ. The two edges of S differ by about 9.6 fJ and those of TE_B by 16 to 30 fJ, so a swapped rise and fall fails in every group.

A missing measure or window, a value that is not finite, a missing internal_power group, table or ``when``, or a slew outside the table stops the check with the cell, pin, edge, ``when`` and corner named.

In the CI run on commit ab0a6e8 every edge lies inside its band:

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 16 20

   * - edge
     - slew (ps)
     - bench (fJ)
     - Liberty (fJ)
     - band (fJ)
   * - portage_mux2_4 S rise, ``!A0&!A1``
     - 25.5
     - -0.476
     - -0.542
     - 0.236
   * - portage_mux2_4 S fall, ``!A0&!A1``
     - 12.5
     - 9.035
     - 9.109
     - 2.377
   * - portage_mux2_4 S rise, ``A0&A1``
     - 25.5
     - -0.521
     - -0.584
     - 0.246
   * - portage_mux2_4 S fall, ``A0&A1``
     - 12.6
     - 9.201
     - 9.265
     - 2.416
   * - portage_ebufn_8 TE_B rise, ``!A``
     - 30.5
     - 0.828
     - 0.702
     - 0.276
   * - portage_ebufn_8 TE_B fall, ``!A``
     - 14.2
     - 30.857
     - 30.828
     - 7.807
   * - portage_ebufn_8 TE_B rise, ``A``
     - 30.4
     - 6.960
     - 5.869
     - 1.567
   * - portage_ebufn_8 TE_B fall, ``A``
     - 14.2
     - 22.751
     - 23.749
     - 6.037

Energy check
------------

The energy check is a second method for the energy of the central cells with logic. For each of portage_inv_4, portage_mux2_4 and portage_ebufn_8 it compares the charge that the supplies deliver over one full output cycle (the output rises, then falls) with the switched charge of every net that toggles in that cycle. Over a full cycle every toggling net is charged once from VDD, so the comparison does not depend on which edge is measured, and the one-edge error of design review finding R6 cannot arise. ``python -m portage.energy_check`` runs the deck ``benches/energy_check.sp`` twice in ngspice at each corner of the library stage, reads the model cards of the devices from ngspice, and prints the figures. The row's figure is the ratio of the simulated energy to the estimate, and energy_check_low and energy_check_high hold its least and greatest value over the three cells to 0.85 and 1.40.

Circuit and supplies
~~~~~~~~~~~~~~~~~~~~

Each cell has its own supply, and its switching pin is driven by sky130_fd_sc_hd__inv_2 on a supply of its own, through a 0 V source. The kit inverter is extracted by ``signoff`` with the cells. Its input is an ideal edge of 50 ps, so every output rises at 1 ns and falls at 5 ns, and the cycle is integrated from 1 to 9 ns with steps of at most 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - cell
     - switching pin
     - held pins
     - load
     - integrated supplies
   * - inv_4
     - A, falls first
     - none
     - 4 times the input capacitance of A
     - vinv (cell), vdinv (driver of A)
   * - mux2_4
     - A0, rises first
     - S and A1 at 0, so A0 is selected
     - 4 times the input capacitance of A0
     - vmux (cell), vdmux (driver of A0)
   * - ebufn_8
     - A, rises first
     - TE_B at 0
     - the long bus, with three disabled ebufn_8 on its taps
     - vbuf (cell and the three disabled drivers), vdbuf (driver of A)

The integral holds both supplies of each cell. The cell's supply feeds VPWR and VPB. The driver's supply charges the pin and every net that the pin charges through a channel, which for portage_mux2_4 is the node between the transmission gates and the restoring inverter. That node is charged from A0's driver, so the driver's supply must be part of the integral, and the driver's own output diffusion and wiring are then part of the estimate too. The held pins are tied to ground and draw no supply charge.

The input capacitance is the charge that the pin draws over its rising edge divided by VDD, measured in a first run of the same deck on the same netlist with no load. The second run loads inv_4 and mux2_4 with a linear capacitor of four times that capacitance (design review finding R7). The long bus and its three disabled drivers are those of the energy bench: the check reads the ``longbus`` subckt and its ``rsection`` and ``csection`` lines from ``benches/energy.sp``, so the bus has one source.

Switched-charge estimate
~~~~~~~~~~~~~~~~~~~~~~~~

The estimate is built from the netlist that ``signoff`` extracts and the model card that ngspice selects for each device size at the corner. Net capacitance is taken by net name, because ``signoff`` renumbers the devices. Every capacitance is held as a capacitance between two named nets.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - capacitance
     - between
     - value
   * - wiring
     - the two nets of each extracted capacitor
     - as extracted
   * - channel
     - gate and body
     - Cox Weff Leff, with Cox = epsrox eps0 / toxe, Leff = L + xl - 2 dlc and Weff = W + xw - 2 dwc
   * - overlap
     - gate and source, gate and drain
     - (cgso + cf) Weff and (cgdo + cf) Weff
   * - gate to body overlap
     - gate and body
     - cgbo Leff
   * - junction
     - each diffusion and the body
     - cj times the drawn area, cjsw times the drawn perimeter less the gate edge, and cjswg times the gate edge (permod 1, as in the kit's cards)
   * - load
     - output and ground
     - the load capacitor, or the ten sections of the long bus

The channel is counted on the gate net against the body, with the gate's own swing. This is the inversion charge taken at Cox for the whole swing, so it overstates the gate charge a little. A transmission gate whose gate is held (both pass devices of mux2_4) is then not counted, about 1 fF of channel that follows A0. Junctions are taken as depletion charge over the swing, not at zero bias, because the charge between the two settled levels is what the supply delivers. Each of the three parts uses its own cj, pb and mj at the corner's temperature (cj times 1 + tcj dT, pb less tpb dT, dT from the card's tnom), and a forward bias counts at the zero-bias value. All model card values (toxe, epsrox, cgso, cgdo, cgbo, cf, dlc, dwc, dwj, xl, xw and the size terms of dlc and dwc, the junction values of both sides and their temperature coefficients) are read by ``portage.modelcard`` with ``showmod`` from a deck that holds one device of each size, so ngspice picks the bin and evaluates the corner's expressions.

Toggling nets and swing
~~~~~~~~~~~~~~~~~~~~~~~

The run measures the level of every net 0.1 ns before each edge, after the output has settled. The charge on a capacitance depends only on the voltage across it, so the charge that it moves over the cycle follows from the two settled states. A net toggles when its two levels differ by more than a tenth of VDD. Each capacitance moves the charge between its two states once for each of its two nets that toggles and is charged from an integrated supply. This gives the rules of the estimate:

- a capacitance from a toggling net to a supply, ground or a held net counts once, across the full swing;
- a capacitance between two nets that switch in opposite directions, such as an inverter's input and output, counts on each net across twice the swing;
- a capacitance between two nets that move together counts nothing;
- a capacitance between a net and the kit inverter's input counts only on the net, because the ideal edge is not integrated.

A net is booked to the supply that it reaches through channels and resistors without crossing a supply. A net that reaches two integrated supplies stops the check. Each run writes the toggling nets of each cell, their swing and their supply into ``inv_4.nets``, ``mux2_4.nets`` and ``ebufn_8.nets`` in the run folder.

Leakage
~~~~~~~

The static current of each integrated supply is read in the same run 0.1 ns before each edge, as in the energy bench's half cycles, and each is subtracted over its half of the window. For portage_ebufn_8 this removes the leakage of the three disabled drivers as well.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - definition
   * - ``ratio_min``, ``ratio_max``
     - least and greatest ``CELL_ratio`` over the three cells
   * - ``CELL_ratio``
     - ``CELL_sim_fj`` over ``CELL_est_fj``
   * - ``CELL_sim_fj``
     - energy of the cell's supply and its driver's supply over the cycle, less leakage
   * - ``CELL_est_fj``
     - the switched-charge estimate of all nets booked to those supplies, times VDD
   * - ``CELL_driver_sim_fj``, ``CELL_driver_est_fj``
     - the driver's supply alone, for where the charge goes
   * - ``CELL_cin_ff``
     - the measured input capacitance of the switching pin

The check stops with a non-zero exit, naming the cell, net or source and the corner, when a net of the cell's schematic is missing from the extracted netlist (or the netlist holds a net that the schematic lacks), a model card value is missing or not a number, a capacitance is negative or not finite, a netlist or deck line is not understood, ngspice fails or a measurement is missing, failed or garbled, the log stops before its last measure, an output does not settle within 2 % of its rail before the next edge, or an energy or the estimate is not above zero.

``tests/test_energy_check.py`` works the estimate of portage_inv_4 by hand at tt, from a committed copy of its extracted netlist and model card values written into the test. The hand figure is 170.18 fJ with the load of 36.832 fF that the bench uses at tt. The estimate must match it within 0.1 %. A missed net (A is 36.7 fJ of it) or a factor of two fails, and so does the gate edge counted twice in the sidewall perimeter (0.3 %). The tests also hold a capacitance between nets switching apart to twice the swing on each side, a transmission-gate node to its pin's driver, the toggle threshold to a case on each side of it, and the ratio extremes to unequal ratios in every order. ``tests/test_modelcard.py`` reads canned ``showmod`` output with a missing and a garbled value.

Results
~~~~~~~

From the library stage of the CI run on commit e574afe, held to two cores, where both rows passed at both corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - cell
     - tt, simulated fJ
     - tt, estimate fJ
     - tt, ratio
     - ss, simulated fJ
     - ss, estimate fJ
     - ss, ratio
   * - inv_4
     - 178.23
     - 178.12
     - 1.0007
     - 140.10
     - 139.57
     - 1.0038
   * - mux2_4
     - 117.50
     - 119.00
     - 0.9875
     - 94.76
     - 95.63
     - 0.9910
   * - ebufn_8
     - 809.01
     - 808.27
     - 1.0009
     - 641.10
     - 641.06
     - 1.0001

Both rows are met at both corners. The measured input capacitances at tt are 9.21 fF (inv_4), 4.12 fF (mux2_4) and 3.91 fF (ebufn_8). The driver's supply gives 12 % less than its estimate for inv_4, because the channel is counted at Cox, and the cell's supply gives about as much more, which is short-circuit charge. A corner took about 10 s in ``signoff sim`` on the working tree before the commit, extraction included.

A factor of two in either side puts the ratio near 0.5 or 2 and fails both ends of the band. The load is 67 % of the estimate of inv_4 and 45 % of that of mux2_4, so doubling the charge of their own nets gives about 0.75 and 0.64. For ebufn_8 the long bus is 86 % of the estimate, so a factor of two confined to the cell's own nets moves its ratio only to about 0.9 or 1.06, inside the band. Its split between supplies is printed for that reason.

Contention bench
----------------

``python -m portage.contention`` puts two portage_ebufn_8 on the long bus of the energy bench and runs ``benches/contention.sp`` once for each of five cases at every corner of the library stage. Driver 1 is at the near end of the bus and driver 2 at the far end (1.0 mm). Two more disabled drivers sit at 0.3 and 0.6 mm, so the bus carries four sources as in the block. The bus's ``.param`` lines and its ``longbus`` subcircuit are read from ``benches/energy.sp`` at each run, so both benches use one bus. Each of the two drivers has its own supply and its own ground source, so the current of each rail is recorded alone. Every A and TE_B pin is driven by sky130_fd_sc_hd__inv_2 on a separate supply, as in the energy bench. Each run writes the time, both TE_B pins, both A pins, the bus at each driver and the current of each driver's supply and ground with ``wrdata``, and the detector reads that record. The transient uses steps of at most 5 ps.

Cases
~~~~~

Every edge is planned as the time at which its pin crosses 50 % of VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 40 40 8

   * - case
     - driver 1
     - driver 2
     - length
   * - single
     - TE_B low from 1 to 9 ns. A rises at 2 ns, falls at 5 ns and rises at 8 ns.
     - TE_B high throughout. A falls at 2 ns and rises at 5 ns.
     - 10 ns
   * - handover
     - A high. TE_B low from 1 to 3 ns and from 5.005 to 7 ns.
     - A low. TE_B low from 3.005 to 5 ns.
     - 8 ns
   * - short
     - A high. TE_B low from 1 to 3 ns and from 4.9 to 7 ns.
     - A low. TE_B low from 2.9 to 5 ns.
     - 8 ns
   * - opposite
     - A high, falling at 4 ns. TE_B low from 1 to 7 ns.
     - A low, rising at 4 ns. TE_B low from 1 to 7 ns.
     - 8 ns
   * - equal
     - A high, falling at 4 ns. TE_B low from 1 to 7 ns.
     - A high, falling at 4 ns. TE_B low from 1 to 7 ns.
     - 8 ns

In the handover, each disable crosses 50 % at its pin 5 ps before the other driver's enable crosses it, once from driver 1 to driver 2 at 3 ns and once back at 5 ns. Both TE_B pins are therefore never below 50 % at the same time. The short case has the same data and handovers, with each enable 100 ps ahead of the disable. Opposite and equal data are held for 3 ns, long enough for the fight current to settle within 1 %, which the bench checks.

The single case runs first, with each source's 50 ps ramp starting at the planned time. The delays from the start of a ramp to the pin's 50 % crossing, rising and falling, for A and for TE_B, are taken from its record and place the edges of the other four cases. At tt, TE_B falls 48.5 ps and rises 65.0 ps after its ramp starts, and at ss 56.5 ps and 76.8 ps. Every pin crossing of those four cases is checked against its plan, and a crossing more than 2 ps away from it fails the bench.

Detector
~~~~~~~~

``portage.contention.detect`` reads one record and VDD, and not the case's name. It flags a run when either of these holds:

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - criterion
     - threshold
     - reason
   * - both TE_B pins below a share of VDD at the same time, for longer than a time
     - 50 % of VDD, 50 ps
     - The overlap is specified at the pins at 50 %. 50 ps is half the shortest overlap that must be flagged and 25 times the tolerance of the edge placement, so a clean handover and a 100 ps overlap each lie 50 ps from it.
   * - the fight current above a current for longer than a time
     - 0.2 mA, 200 ps
     - 0.2 mA is above the most that the edges of a healthy bus give (0.13 mA at tt, in the handover) and below the settled fight current at ss (0.35 mA). 200 ps is longer than any edge keeps the fight current above 0.2 mA in the records (3.6 ps at most, in the short case at tt), and far shorter than the fight of a driver that does not turn off, which lasts while the data differ.

The fight current at a sample is the lesser of one driver's supply current and the other driver's ground current, taken the larger of the two ways. It follows current that leaves one driver's supply and returns through the other's ground, and it stays low while one driver charges or discharges the bus alone, because the other driver's rails then carry only its own small currents (at most 0.075 mA in the single case).

The current criterion is meant for a fight that the enables do not show, such as a driver that fails to turn off. It does not flag the 100 ps overlap, where the fight current peaks at 0.20 mA at tt and 0.08 mA at ss. Each driver's output follows its TE_B pin with a delay of its own, so the two outputs are both on for only part of the 100 ps. When the first driver's TE_B crosses 50 % at tt, the bus at that driver is still only 4 mV below VDD, so its pull-up has hardly begun to fight. Equal data draws no fight current at all. Both of those cases are flagged by the enables.

The same detector runs on the single and handover cases. If either is flagged, ``flagged_opposite``, ``flagged_equal`` and ``flagged_short`` are all printed as 0, so all three rows fail (design review S2). ``flagged_single`` and ``flagged_handover`` are printed as found.

Fight current against a hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The opposite case has two phases, with driver 1 high from 1 to 4 ns and driver 2 high from 4 to 7 ns. In each phase, the fight current is the supply current of the driver that drives high, averaged over 3.5 to 3.9 ns (6.5 to 6.9 ns for the second phase), less that driver's supply current averaged over 0.5 to 0.9 ns, before the enables. A window in which the current moves by more than 1 % of its mean is refused as not settled. ``fight_current_ma`` is the greater of the two phases.

The hand calculation takes the output devices from the schematic: the pull-up is two pfets of 1.45 by 0.15 um between Z and VPWR, and the pull-down two nfets of 1.5 by 0.15 um between Z and VGND. ``portage.modelcard`` reads each device's model card at the corner with ngspice's ``showmod``. With T the corner's temperature, r = T / tnom - 1, Vgs = VDD and n fingers::

   Vt     = |vth0| + kt1 r
   Vov    = Vgs - Vt
   mu     = u0 (1 + r)^ute / (1 + (ua + ua1 r) E + (ub + ub1 r) E^2),   E = (Vov + 2 Vt) / toxe
   vsat_T = vsat - at r
   Cox    = epsrox e0 / toxe,   Leff = L - 2 lint,   Weff = n (W - 2 wint)
   EL     = 2 vsat_T Leff / mu,   Vdsat = Vov EL / (Vov + EL)
   Id     = Weff vsat_T Cox Vov^2 / (Vov + EL)                           for Vds >= Vdsat
   Id     = mu Cox (Weff / Leff) (Vov - Vds / 2) Vds / (1 + Vds / EL)    for Vds < Vdsat

The mobility term is BSIM4's mobmod 0 without body bias, and a card with another mobmod is refused. The weaker side is the one with the smaller current at Vds = VDD. It is then taken at its own Vds from the run: VDD less the bus at the high driver for a pull-up, or the bus at the low driver for a pull-down. At both corners the pull-up is the weaker side, and it is saturated in the fight.

The bench fails when the fight current over the hand calculation lies outside 1/√2 to √2 in either phase, and names the corner and both figures. That is the widest band in which every passing ratio fails once either figure is doubled or halved, so a lost finger or a doubled width is caught whatever the ratio was before.

The hand calculation's pull-down is 0.96 mA at tt and 0.38 mA at ss, against 0.54 mA and 0.28 mA for the pull-up. The kit's nfet bin has a fitted vsat of 56 km/s, so the formula underrates the pull-down. The weaker side is still the same, by a factor of 1.8 at tt and 1.4 at ss.

A log with an error line or without the deck's closing echo, or a waveform file that is missing, has another header, holds a short, garbled or infinite row, goes back in time or ends before the run's stop time, fails the bench with the case and corner named. So do a pin edge off its plan, a fight that has not settled and a model card value that is missing or not a number. ``tests/test_contention.py`` runs the detector on records of every case from the bench at tt, decimated to within 5 mV and 10 uA, and holds each threshold, the S2 rule and the factor to a case on each side.

Contention results
~~~~~~~~~~~~~~~~~~

From the library stage of the CI run on commit e574afe, held to two cores, where all three rows passed at both corners. Before the commit, a corner took 12 to 18 s of wall time in ``signoff sim`` on a shared machine, extraction included, and each of the five ngspice runs about 2 s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``flagged_opposite``, ``flagged_equal``, ``flagged_short``
     - 1, 1, 1
     - 1, 1, 1
   * - ``flagged_single``, ``flagged_handover``
     - 0, 0
     - 0, 0
   * - ``fight_current_ma``
     - 0.509
     - 0.350
   * - ``hand_current_ma``
     - 0.541
     - 0.277
   * - ``hand_ratio``
     - 0.942
     - 1.265
   * - bus at the high and low drivers in the fight
     - 0.229 V, 0.150 V
     - 0.223 V, 0.168 V

The detector's margins, as printed by the bench in ``overlap_CASE_ps``, ``fight_CASE_ps`` and ``fight_peak_CASE_ma``:

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - case
     - both enables low (tt, ss)
     - fight above 0.2 mA (tt, ss)
     - peak fight current (tt, ss)
     - flagged by
   * - single
     - 0, 0 ps
     - 0, 0 ps
     - 0.073, 0.075 mA
     - none
   * - handover
     - 0, 0 ps
     - 0, 0 ps
     - 0.131, 0.068 mA
     - none
   * - short
     - 100.1, 100.1 ps
     - 3.6, 0 ps
     - 0.203, 0.081 mA
     - enables
   * - opposite
     - 6000, 6000 ps
     - 2968, 2925 ps
     - 0.669, 0.451 mA
     - enables and current
   * - equal
     - 6000, 6000 ps
     - 0, 0 ps
     - 0.097, 0.057 mA
     - enables
