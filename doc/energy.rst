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

From the library stage of ``bash .ci/run`` on a clean clone of commit 6498c44, held to two cores. The same run on commit c866511 gave the same value of every row in ``spec/values.csv``. Areas are from the typical Liberty files, the project's and the kit's.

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
     - 27.85
     - 35.43
     - 0.786
     - 22.30
     - 28.14
     - 0.792
     - 0.6
   * - mux2_4 delay (ps)
     - 188.5
     - 227.6
     - 0.829
     - 289.1
     - 356.4
     - 0.811
     - 1.0
   * - mux2_4 select energy (fJ)
     - 9.13
     - 15.14
     - 0.603
     - 7.25
     - 12.01
     - 0.604
     - 0.6
   * - mux2_4 area (um\ :sup:`2`)
     - 22.52
     - 15.01
     - 1.500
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

portage_mux2_4 spends 6.7 of its 27.8 fJ at tt in its data pin, against the kit cell's 4.0 fJ, because the pin charges the output stage's gates through the transmission gate. The rest is 21.2 fJ against 31.5 fJ, a ratio of 0.67. In the half cycle in which X falls, its supply gives 28.0 fJ against the kit cell's 35.6 fJ, for the output stage's inner node.

The select and enable energies are within 1 % of their limit at both corners, on the wrong side at three of the four points.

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
