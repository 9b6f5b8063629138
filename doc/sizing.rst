Sizing
======

The central cells are sized on the energy bench's own stimulus and loads, each point of a sweep simulated beside the kit cell in the same ngspice run, so that every ratio below is the bench's own figure for that point. ``python -m cells.sizing.sweep`` runs the sweeps and makes the choice, and ``python -m cells.sizing.drive`` compares a netlist's delay with the kit's Liberty at the kit's largest load. Both work in a scratch folder given on the command line, with one ngspice process of one thread and one folder for each run.

Sweep netlists
--------------

Each point is a schematic netlist written from the point's sizes (``cells/sizing/circuits.py``). A device's source and drain get the area and perimeter that Magic extracts from the generators' columns, and every net gets the wiring capacitors (Cw) that the current cell's extraction puts on the net of the same name.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - diffusion beside a gate
     - length (um)
     - perimeter
   * - at the end of a strip (the gap to the contact, the contact and 40 nm enclosure)
     - 0.265 (0.26 in mux2_4)
     - 2 W plus twice the length
   * - shared between two gates, or a series node at contact pitch
     - 0.14 (0.135 in mux2_4)
     - W plus twice the length

The gap between a gate and a contact is 55 nm in inv_4 and ebufn_8 and 50 nm in mux2_4, as their generators draw them. The restoring inverter of mux2_4 has a strip of its own, and its select inverter shares the first supply column of the output fingers.

The wiring capacitors are held at their extracted values for every point. Most of a net's wiring capacitance is the li1 between the bands and to the pin, which does not change with a width. The share that does grow is the contact strip, well under 0.1 fF a micron of width against 20 fF of load, so the estimate reads low by less than 1 % of the load on the widest points. Nets that the current layout does not have (the series nodes of a stacked output stage) get no wiring capacitance.

The sweeps, the drive comparison and the length study below were run with the scripts of the commit that adds them, on the views of commit dea0448, before that commit and on the same machine. None of the chosen points is drawn yet, so the committed cells keep their sizes, and the choice stays open until each is drawn and confirmed after ``signoff extract``.

At the current sizes the sweep netlists give the figures of the extracted cells to within 0.01 %. The extracted figures of inv_4 and ebufn_8 are those of the energy bench's run by ``signoff sim`` on e574afe, and those of the 7-site mux2_4 come from the sweep's bench command on the netlist that ``signoff extract`` wrote for dea0448.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - cell and corner
     - own energy, extracted
     - own energy, sweep
     - delay, extracted
     - delay, sweep
   * - inv_4, tt
     - 0.9227
     - 0.9227
     - 0.8162
     - 0.8162
   * - inv_4, ss
     - 0.9249
     - 0.9249
     - 0.7906
     - 0.7906
   * - mux2_4, tt
     - 0.7984
     - 0.7984
     - 0.8517
     - 0.8517
   * - mux2_4, ss
     - 0.8043
     - 0.8043
     - 0.8329
     - 0.8329
   * - ebufn_8, tt
     - 0.3477
     - 0.3477
     - 0.8493
     - 0.8493
   * - ebufn_8, ss
     - 0.3523
     - 0.3523
     - 0.7770
     - 0.7770

Each run takes the bench's statements that name its pair, with its subcircuits, supplies and conditions, and the kit cells as the energy bench's own run extracted them. The transient stops where the pair's last window ends (9 ns for inv_4, 29 ns for mux2_4 and 33 ns for ebufn_8). The step stays the bench's and nothing before the stop depends on what follows, so the figures are those of the whole deck. The figures are computed by the bench's own post-processing (``portage.energy``), input charge included, with the delay ratio taken as the bench takes it, the mean of the rising and the falling delay. The rising and falling ratios are kept beside it. A run that fails, or whose log misses a measure, is a failed point in the table, and the choice lists it.

Each point also gets the drive run described under Drive at the kit's largest load, on the same netlist without the kit cell, and the table's drive figure is its slowest edge over every arc as a share of the kit's Liberty delay.

Area on the tall row
--------------------

The area of a point is the sites that its devices need on the 5.44 um row, by the column rule of the current generators. The kit's areas come from its Liberty (6.256, 15.0144 and 26.2752 um\ :sup:`2` for inv_4, mux2_4 and ebufn_8), so 1.25 times the kit cell's area allows 3, 7 and 13 sites.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - item
     - rule
   * - first and last contact column
     - centre 260 nm from the cell edge
   * - contact columns on either side of a gate
     - 280 nm plus the gate length apart (430 nm at 0.15 um), 420 nm in mux2_4
   * - diffusion break where the facing nets differ
     - 520 nm between contact centres
   * - ebufn_8
     - the NAND starts one gate 45 nm further out, the NOR starts on a track and the output supply column steps 60 nm
   * - sites
     - the width, rounded up to whole 0.46 um sites

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - finger height (um)
     - inv_4
     - ebufn_8
   * - nfet
     - 1.735
     - 1.635 (the NGATE line runs under the fingers)
   * - pfet
     - 2.51
     - 1.72 (the PGATE line runs over the fingers)

The nfet band ends at 1.97 um, and its lowest gate keeps a 0.13 um end cap and half a poly space from the flipped row. The pfet band starts at 2.49 um and ends at 5.0 um. The logic of ebufn_8 must keep its NOR nfet under 1.04 um and its pfets under 1.195 um. On the 9-site rule, mux2_4's fingers may be 1.735 um (nfet) and 2.275 um (pfet), the pfets starting above the MUXB contact between the bands.

mux2_4 is counted as 7 sites (1.167 times the kit cell) when its devices fit the 7-site floorplan of its generator, and otherwise by the column rule with the select inverter in columns of its own (9 sites at two output fingers). The floorplan draws two output fingers a side and holds these widths.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - devices
     - what fits (um)
   * - MNT and MNB
     - 0.985 together
   * - MPT and MPB
     - 1.25 together, and MPT plus half of MPB at most 1.06
   * - MNS
     - at most 0.625 and at most MNX
   * - MPS
     - at most MPT plus 0.36, and MPX at least MPS plus 0.215
   * - MNX
     - at most 1.455
   * - MPX
     - at most 1.375 plus MPT plus half of MPB (2.005 at 0.42 and 0.42)

Every mux2_4 point of the sweep fits except the one with a single output finger, which the generator does not draw and which the column rule puts on 9 sites.

Choice
------

For each cell the choice is the least own energy at tt, then at ss, among the points whose every run finished, whose delay ratio is at most 1.0 at tt and at ss, and whose area is at most 1.25 times the kit cell's (rule A). The bench's delay figure is the mean of the rising and falling 50 % delays, so a point inside rule A can have one edge slower than the kit cell's. Two stricter rules are reported beside it: rule B holds the rising and the falling delay each, and rule C also holds the drive name at the kit's largest load (at most 1.1 times the kit's Liberty delay on every edge of every arc, at tt and ss).

.. list-table::
   :header-rows: 1
   :widths: 16 12 8 16 16 16 16

   * - cell, point
     - rule
     - sites
     - own energy tt / ss
     - delay tt / ss
     - rise / fall at tt
     - drive tt / ss
   * - inv_4, now (25)
     - current
     - 3
     - 0.923 / 0.925
     - 0.816 / 0.791
     - 0.736 / 0.926
     - 0.891 / 0.732
   * - inv_4, 03
     - A
     - 3
     - 0.656 / 0.658
     - 0.996 / 0.955
     - 0.829 / 1.223
     - 1.658 / 1.425
   * - inv_4, 12
     - B
     - 3
     - 0.690 / 0.693
     - 0.977 / 0.926
     - 0.982 / 0.971
     - 1.170 / 0.969
   * - inv_4, 31
     - C
     - 3
     - 0.725 / 0.727
     - 0.943 / 0.895
     - 0.932 / 0.957
     - 1.094 / 0.922
   * - mux2_4, now (14)
     - current
     - 7
     - 0.798 / 0.804
     - 0.852 / 0.833
     - 0.899 / 0.820
     - 0.941 / 0.805
   * - mux2_4, 01
     - A
     - 7
     - 0.526 / 0.530
     - 0.853 / 0.845
     - 1.063 / 0.713
     - 1.954 / 1.745
   * - mux2_4, 36
     - B
     - 7
     - 0.552 / 0.558
     - 0.838 / 0.817
     - 1.000 / 0.730
     - 1.943 / 1.747
   * - mux2_4, 11
     - C
     - 7
     - 0.722 / 0.728
     - 0.831 / 0.811
     - 0.900 / 0.785
     - 1.099 / 0.934
   * - ebufn_8, now (12)
     - current
     - 10
     - 0.348 / 0.352
     - 0.849 / 0.777
     - 0.791 / 0.974
     - 0.780 / 0.584
   * - ebufn_8, 06
     - A
     - 10
     - 0.299 / 0.301
     - 0.998 / 0.917
     - 0.974 / 1.049
     - 0.875 / 0.708
   * - ebufn_8, 15
     - B and C
     - 10
     - 0.340 / 0.344
     - 0.880 / 0.798
     - 0.843 / 0.959
     - 0.792 / 0.619
   * - ebufn_8, length study 24
     - recommended
     - 11
     - 0.353 / 0.356
     - 0.968 / 0.911
     - 0.965 / 0.975
     - 0.850 / 0.701

Rule A spends the whole delay margin of the bench's 20 fF load, which a small output stage meets. Its inverter then falls 1.22 times slower than the kit cell's and its mux rises 1.06 times slower, while the mean of the two edges stays under the bound. At the kit's largest load both are 1.4 to 2.0 times slower than the kit's Liberty, so neither holds its drive name. Rule C gives up part of the energy saving to hold every edge at the bench and the drive name, and is the recommended choice for inv_4 and mux2_4. Its margins are small (the inverter's drive ratio at tt is 1.094 and the mux's 1.099 against 1.1), so the drawn cells are confirmed on their extracted netlists with ``python -m cells.sizing.drive``. Where mux2_4's point 11 misses after extraction, point 12 (output fingers of 1.0 and 1.3 um, drive 1.062 and own energy 0.739) is the next one.

The select toggle of mux2_4 charges S, SB and the gates of the select inverter and the transmission gates, so only those widths move it. Its ratio is 0.568 at tt and 0.569 at ss with every one of them at 0.42 um, and 0.594 and 0.596 with the transmission-gate pfets at 0.55 um.

For ebufn_8 the length study below sets the choice, because its off-state leakage is the figure that rule A, B or C does not weigh.

The chosen devices, as lines of the cells' schematics::

   * inv_4, rule C (point 31)
   MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
   MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
   MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15
   MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.35 l=0.15

   * mux2_4, rule C (point 11); every other device as now
   MNX0 X MUXB VGND VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.15
   MNX1 X MUXB VGND VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.15
   MPX0 X MUXB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
   MPX1 X MUXB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.25 l=0.15

   * ebufn_8, length study point 24; enable inverter and NOR as now
   MNP0 PGATE A NSTACK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
   MNP1 NSTACK TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
   MNZ0 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
   MNZ1 Z NGATE VGND VNB sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
   MPZ0 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.18
   MPZ1 Z PGATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.18

The points of rule A are, for the record, inv_4 n 0.7 and p 1.5 um, mux2_4 with MNB, MPB and MPT at 0.42 um and output fingers of 0.5 and 0.65 um, and ebufn_8 with the NAND nfets at 0.42 um and output fingers of 1.2 and 1.15 um. ``python -m cells.sizing.sweep cdl TABLE POINT`` prints the lines of any point.

Drive at the kit's largest load
-------------------------------

The kit's largest loads lie past the project's own tables (0.2 and 0.3 pF), so the comparison simulates that point and never reads a table beyond its last index. For each cell and arc, the kit's delay is the Liberty value at the middle slew and the largest load of its ``cell_rise`` and ``cell_fall`` tables, the slower arc where several share the pin (S of mux2_4). The cell is simulated on its netlist at that load, driven by a straight ramp whose 20 % to 80 % time is the middle slew, taking the slowest side state for each output edge, with each output settled within 1 % of its rail before the next edge. The kit cell's extracted netlist is simulated beside it for reference. A cell more than 1.1 times slower than the kit's Liberty on any edge does not hold its drive name.

The current cells, on the netlists that ``signoff extract`` wrote for dea0448 (the 7-site mux2_4):

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 8 9 12 12 11 12 6

   * - cell
     - arc
     - corner
     - slew (ns)
     - load (pF)
     - own rise / fall (ps)
     - kit Liberty rise / fall (ps)
     - ratio rise / fall
     - kit simulated rise / fall (ps)
     - name held
   * - inv_4
     - A to Y
     - tt
     - 0.1225
     - 0.5631
     - 826 / 476
     - 1105 / 534
     - 0.747 / 0.891
     - 1110 / 507
     - yes
   * - inv_4
     - A to Y
     - ss
     - 0.2236
     - 1.2169
     - 2227 / 1453
     - 3655 / 1984
     - 0.609 / 0.732
     - 3223 / 1594
     - yes
   * - mux2_4
     - A0 to X
     - tt
     - 0.1225
     - 0.5365
     - 1134 / 741
     - 1205 / 832
     - 0.941 / 0.890
     - 1173 / 815
     - yes
   * - mux2_4
     - S to X
     - tt
     - 0.1225
     - 0.5365
     - 1162 / 796
     - 1269 / 860
     - 0.916 / 0.925
     - 1238 / 844
     - yes
   * - mux2_4
     - A0 to X
     - ss
     - 0.2236
     - 1.1559
     - 2959 / 1917
     - 3910 / 2416
     - 0.757 / 0.794
     - 3262 / 2014
     - yes
   * - mux2_4
     - S to X
     - ss
     - 0.2236
     - 1.1559
     - 2998 / 1996
     - 4020 / 2478
     - 0.746 / 0.805
     - 3362 / 2058
     - yes
   * - ebufn_8
     - A to Z
     - tt
     - 0.1225
     - 0.3906
     - 854 / 444
     - 1208 / 569
     - 0.707 / 0.780
     - 899 / 456
     - yes
   * - ebufn_8
     - A to Z
     - ss
     - 0.2236
     - 0.8434
     - 2238 / 1086
     - 3959 / 1860
     - 0.565 / 0.584
     - 2622 / 1244
     - yes

Every current cell holds its drive name. The kit cell's own extracted netlist is between 0.5 % slower and 34 % faster than its Liberty at this point, fastest at ss and for ebufn_8, so the comparison with the Liberty is the kinder of the two. The sweep tables give the same figure for every point (the drive column), on the sweep netlist without the kit cell.

Output length of ebufn_8
------------------------

A disabled ebufn_8 leaks into the bus mainly through its output pfets, with the bus at 0: 641 pA at tt and 3.62 nA at ss against 4.6 pA and 19 pA through its nfets with the bus at VDD. The kit cell leaks 37.6 pA and 62.9 pA. The study lengthens the output devices to 0.18 and 0.25 um, lengthens the pfets alone, and stacks two series devices a side with one gate signal, each with the widths and fingers that hold its delay. Off leakage is the energy bench's figure, the larger current into the bus held at 0 or at VDD, as a share of the kit cell's. The table gives, for each variant, the point of least own energy inside the delay and area bounds, holding each edge and the drive name where such a point exists.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 14 14 14 14 10

   * - output devices (point)
     - sites
     - area
     - own energy tt / ss
     - delay tt / ss (fall at tt)
     - off leakage tt / ss
     - off leakage (pA) tt / ss
     - enable tt / ss
   * - 0.15 um, as now (01)
     - 10
     - 0.952
     - 0.348 / 0.352
     - 0.849 / 0.777 (0.974)
     - 17.1 / 57.5
     - 641 / 3618
     - 0.595 / 0.603
   * - 0.18 um (03)
     - 11
     - 1.048
     - 0.387 / 0.391
     - 0.927 / 0.860 (1.081)
     - 0.19 / 1.59
     - 7.2 / 100
     - 0.635 / 0.640
   * - 0.25 um (10)
     - 13
     - 1.238
     - 0.670 / 0.676
     - 0.949 / 0.886 (1.215)
     - 0.20 / 0.38
     - 7.5 / 24.0
     - 0.937 / 0.937
   * - stacked, 0.15 um (16, the fastest)
     - 16
     - 1.524
     - 0.843 / 0.848
     - 1.075 / 1.016 (1.471)
     - 0.63 / 8.37
     - 23.8 / 527
     - 1.170 / 1.171
   * - nfet 0.15, pfet 0.18 um (24)
     - 11
     - 1.048
     - 0.353 / 0.356
     - 0.968 / 0.911 (0.975)
     - 0.19 / 1.68
     - 7.3 / 106
     - 0.590 / 0.598
   * - nfet 0.15, pfet 0.25 um (32)
     - 12
     - 1.143
     - 0.455 / 0.459
     - 0.971 / 0.913 (0.957)
     - 0.16 / 0.22
     - 6.0 / 13.7
     - 0.722 / 0.731

The 0.15 um devices of sky130_fd_pr__pfet_01v8 leak far more than the longer ones, so 0.18 um cuts the off leakage by 88 times at tt and 34 times at ss. Lengthening the nfets as well buys little, because they leak little, and slows the falling edge past the kit cell's (0.18 and 0.25 um hold the mean delay but not the falling one). The stacked stage misses both the delay and the area bound. Its series devices need about twice the width each, three or four fingers a side that take 14 to 16 sites, and even its fastest point is 1.075 times the kit cell's delay at tt. Its off leakage, 0.63 and 8.4 times the kit cell's, stays above that of the lengthened single devices.

Point 24 is recommended: nfets of 0.15 um and pfets of 0.18 um, two fingers of 1.5 um a side, and the NAND nfets at 0.42 um. Its own energy is 1 % above the current cell's, every edge and the drive name hold, it takes one site more (11 sites, 1.048 times the kit cell), and its enable toggle drops to 0.590 and 0.598, inside the stretch row's 0.6 at both corners. Its off leakage is 0.19 times the kit cell's at tt and 1.68 times at ss, so the off-leakage row is met at tt and missed at ss. Point 32 (pfets of 0.25 um in three fingers) meets the off-leakage row at both corners, at 0.455 of the kit cell's own energy, 12 sites and an enable toggle of 0.72. Between the two, the 0.1 of the kit cell's own energy that point 32 spends on every output transition outweighs the leakage it saves at ss, for a library sized for the energy per transition. The output columns of point 24 carry nfet gates of 0.15 um and pfet gates of 0.18 um, which the generator must then draw as separate poly in each column (the output columns are already cut between the bands), at a column pitch of 460 nm.

Sweep tables
------------

The bounds-met column gives the rules that a point meets, and names the chosen point of each rule. Sizes are widths in um a finger, and fingers a side. Energy is the own-energy ratio, delay the mean delay ratio with the rising and falling ratios beside it, and drive the slowest edge at the kit's largest load over the kit's Liberty. No point of any sweep failed.

inv_4
^^^^^

The table was run on af9ce45 with the sweep's own files added, on the extraction of that commit, which dea0448 leaves unchanged.

.. csv-table::
   :header: "point", "sizes (um, fingers)", "sites", "energy tt", "delay tt (rise / fall)", "drive tt", "energy ss", "delay ss (rise / fall)", "drive ss", "bounds met"

   "01", "fingers 2, n 0.7, p 1.0", "3", "0.551", "1.143 (1.138 / 1.150)", "1.655", "0.554", "1.072 (1.026 / 1.130)", "1.424", "outside"
   "02", "fingers 2, n 0.7, p 1.25", "3", "0.604", "1.050 (0.949 / 1.187)", "1.657", "0.607", "0.996 (0.863 / 1.168)", "1.425", "outside"
   "03", "fingers 2, n 0.7, p 1.5", "3", "0.656", "0.996 (0.829 / 1.223)", "1.658", "0.658", "0.955 (0.760 / 1.204)", "1.425", "chosen A"
   "04", "fingers 2, n 0.7, p 1.75", "3", "0.707", "0.963 (0.747 / 1.258)", "1.660", "0.708", "0.932 (0.691 / 1.240)", "1.426", "A"
   "05", "fingers 2, n 0.7, p 2.0", "3", "0.757", "0.943 (0.687 / 1.293)", "1.661", "0.758", "0.919 (0.641 / 1.274)", "1.427", "A"
   "06", "fingers 2, n 0.85, p 1.0", "3", "0.595", "1.100 (1.158 / 1.022)", "1.459", "0.598", "1.028 (1.046 / 1.005)", "1.199", "outside"
   "07", "fingers 2, n 0.85, p 1.25", "3", "0.648", "1.004 (0.966 / 1.056)", "1.351", "0.650", "0.950 (0.880 / 1.039)", "1.150", "outside"
   "08", "fingers 2, n 0.85, p 1.5", "3", "0.699", "0.947 (0.844 / 1.088)", "1.352", "0.701", "0.906 (0.776 / 1.072)", "1.150", "A"
   "09", "fingers 2, n 0.85, p 1.75", "3", "0.749", "0.912 (0.760 / 1.120)", "1.353", "0.751", "0.880 (0.705 / 1.104)", "1.151", "A"
   "10", "fingers 2, n 0.85, p 2.0", "3", "0.799", "0.890 (0.700 / 1.150)", "1.355", "0.801", "0.865 (0.654 / 1.136)", "1.151", "A"
   "11", "fingers 2, n 1.0, p 1.0", "3", "0.638", "1.077 (1.177 / 0.940)", "1.460", "0.641", "1.007 (1.066 / 0.931)", "1.199", "outside"
   "12", "fingers 2, n 1.0, p 1.25", "3", "0.690", "0.977 (0.982 / 0.971)", "1.170", "0.693", "0.926 (0.897 / 0.963)", "0.969", "A, chosen B"
   "13", "fingers 2, n 1.0, p 1.5", "3", "0.741", "0.918 (0.858 / 1.000)", "1.149", "0.743", "0.880 (0.791 / 0.994)", "0.970", "A"
   "14", "fingers 2, n 1.0, p 1.75", "3", "0.791", "0.882 (0.773 / 1.030)", "1.150", "0.793", "0.852 (0.718 / 1.023)", "0.970", "A"
   "15", "fingers 2, n 1.0, p 2.0", "3", "0.840", "0.858 (0.711 / 1.057)", "1.151", "0.842", "0.836 (0.666 / 1.053)", "0.971", "A"
   "16", "fingers 2, n 1.15, p 1.0", "3", "0.681", "1.061 (1.196 / 0.876)", "1.461", "0.684", "0.988 (1.085 / 0.863)", "1.200", "outside"
   "17", "fingers 2, n 1.15, p 1.25", "3", "0.733", "0.958 (0.999 / 0.903)", "1.171", "0.735", "0.904 (0.913 / 0.892)", "0.961", "A, B"
   "18", "fingers 2, n 1.15, p 1.5", "3", "0.783", "0.897 (0.873 / 0.931)", "1.001", "0.785", "0.856 (0.805 / 0.920)", "0.834", "A, B, C"
   "19", "fingers 2, n 1.15, p 1.75", "3", "0.833", "0.858 (0.786 / 0.957)", "1.002", "0.835", "0.826 (0.732 / 0.948)", "0.834", "A, B, C"
   "20", "fingers 2, n 1.15, p 2.0", "3", "0.881", "0.833 (0.723 / 0.983)", "1.003", "0.884", "0.808 (0.679 / 0.974)", "0.835", "A, B, C"
   "21", "fingers 2, n 1.3, p 1.0", "3", "0.724", "1.051 (1.215 / 0.827)", "1.462", "0.726", "0.977 (1.104 / 0.814)", "1.200", "outside"
   "22", "fingers 2, n 1.3, p 1.25", "3", "0.775", "0.946 (1.015 / 0.852)", "1.172", "0.777", "0.891 (0.930 / 0.841)", "0.961", "A"
   "23", "fingers 2, n 1.3, p 1.5", "3", "0.825", "0.883 (0.886 / 0.878)", "0.982", "0.827", "0.840 (0.820 / 0.867)", "0.804", "A, B, C"
   "24", "fingers 2, n 1.3, p 1.75", "3", "0.874", "0.842 (0.799 / 0.902)", "0.890", "0.876", "0.810 (0.745 / 0.893)", "0.732", "A, B, C"
   "25", "fingers 2, n 1.3, p 2.0", "3", "0.923", "0.816 (0.736 / 0.926)", "0.891", "0.925", "0.791 (0.691 / 0.917)", "0.732", "A, B, C"
   "26", "fingers 1, n 1.3, p 2.0", "3", "0.563", "1.148 (1.140 / 1.160)", "1.686", "0.570", "1.070 (1.031 / 1.120)", "1.413", "outside"
   "27", "fingers 1, n 1.3, p 2.5", "3", "0.621", "1.060 (0.957 / 1.200)", "1.688", "0.629", "0.999 (0.874 / 1.160)", "1.413", "outside"
   "28", "fingers 1, n 1.7, p 2.0", "3", "0.627", "1.094 (1.170 / 0.991)", "1.445", "0.634", "1.013 (1.061 / 0.952)", "1.191", "outside"
   "29", "fingers 1, n 1.7, p 2.5", "3", "0.684", "1.001 (0.983 / 1.026)", "1.297", "0.692", "0.938 (0.900 / 0.986)", "1.063", "outside"
   "30", "fingers 2, n 1.05, p 1.25", "3", "0.704", "0.970 (0.988 / 0.946)", "1.170", "0.707", "0.917 (0.902 / 0.936)", "0.960", "A, B"
   "31", "fingers 2, n 1.05, p 1.35", "3", "0.725", "0.943 (0.932 / 0.957)", "1.094", "0.727", "0.895 (0.854 / 0.948)", "0.922", "A, B, chosen C"
   "32", "fingers 2, n 1.05, p 1.5", "3", "0.755", "0.910 (0.863 / 0.975)", "1.095", "0.757", "0.870 (0.795 / 0.966)", "0.922", "A, B, C"
   "33", "fingers 2, n 1.1, p 1.25", "3", "0.719", "0.964 (0.993 / 0.923)", "1.170", "0.721", "0.910 (0.908 / 0.913)", "0.960", "A, B"
   "34", "fingers 2, n 1.1, p 1.35", "3", "0.739", "0.936 (0.937 / 0.934)", "1.086", "0.741", "0.888 (0.859 / 0.924)", "0.890", "A, B, C"
   "35", "fingers 2, n 1.1, p 1.5", "3", "0.769", "0.903 (0.868 / 0.952)", "1.045", "0.771", "0.862 (0.800 / 0.942)", "0.876", "A, B, C"

mux2_4
^^^^^^

The table was run on 20f347f with the sweep's own files added, on the extraction of the 7-site layout of dea0448.

.. csv-table::
   :header: "point", "sizes (um, fingers)", "sites", "energy tt", "delay tt (rise / fall)", "drive tt", "toggle_ratio tt", "energy ss", "delay ss (rise / fall)", "drive ss", "toggle_ratio ss", "bounds met"

   "01", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.526", "0.853 (1.063 / 0.713)", "1.954", "0.568", "0.530", "0.845 (1.020 / 0.723)", "1.745", "0.569", "chosen A"
   "02", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.588", "0.831 (0.996 / 0.721)", "1.538", "0.568", "0.593", "0.820 (0.962 / 0.720)", "1.312", "0.569", "A, B"
   "03", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.648", "0.834 (0.973 / 0.741)", "1.294", "0.568", "0.653", "0.824 (0.946 / 0.739)", "1.076", "0.569", "A, B"
   "04", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.706", "0.846 (0.963 / 0.768)", "1.109", "0.568", "0.712", "0.839 (0.945 / 0.765)", "0.932", "0.569", "A, B"
   "05", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.723", "0.851 (0.965 / 0.775)", "1.073", "0.568", "0.729", "0.845 (0.948 / 0.774)", "0.895", "0.569", "A, B, C"
   "06", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.741", "0.856 (0.968 / 0.782)", "1.039", "0.568", "0.746", "0.850 (0.953 / 0.779)", "0.861", "0.569", "A, B, C"
   "07", "tg_n 0.42, tg_p 0.42, res_n 0.42, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.783", "0.870 (0.971 / 0.804)", "0.952", "0.568", "0.788", "0.865 (0.959 / 0.799)", "0.803", "0.569", "A, B, C"
   "08", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.541", "0.847 (1.022 / 0.730)", "1.947", "0.568", "0.546", "0.829 (0.956 / 0.740)", "1.748", "0.569", "A"
   "09", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.603", "0.822 (0.948 / 0.738)", "1.530", "0.568", "0.609", "0.800 (0.889 / 0.738)", "1.315", "0.569", "A, B"
   "10", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.663", "0.821 (0.917 / 0.757)", "1.285", "0.568", "0.670", "0.800 (0.863 / 0.756)", "1.079", "0.569", "A, B"
   "11", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.722", "0.831 (0.900 / 0.785)", "1.099", "0.568", "0.728", "0.811 (0.854 / 0.782)", "0.934", "0.569", "A, B, chosen C"
   "12", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.739", "0.835 (0.900 / 0.792)", "1.062", "0.568", "0.745", "0.817 (0.854 / 0.791)", "0.897", "0.569", "A, B, C"
   "13", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.756", "0.839 (0.901 / 0.798)", "1.029", "0.568", "0.762", "0.821 (0.856 / 0.796)", "0.864", "0.569", "A, B, C"
   "14", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.798", "0.852 (0.899 / 0.820)", "0.941", "0.568", "0.804", "0.833 (0.857 / 0.816)", "0.805", "0.569", "A, B, C"
   "15", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.542", "0.845 (1.017 / 0.731)", "1.946", "0.568", "0.547", "0.828 (0.950 / 0.742)", "1.748", "0.569", "A"
   "16", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.605", "0.820 (0.941 / 0.740)", "1.529", "0.568", "0.610", "0.798 (0.882 / 0.740)", "1.315", "0.569", "A, B"
   "17", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.665", "0.819 (0.910 / 0.759)", "1.284", "0.568", "0.671", "0.798 (0.856 / 0.758)", "1.079", "0.569", "A, B"
   "18", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.724", "0.829 (0.892 / 0.786)", "1.098", "0.568", "0.730", "0.809 (0.845 / 0.784)", "0.935", "0.569", "A, B, C"
   "19", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.741", "0.833 (0.892 / 0.794)", "1.061", "0.568", "0.747", "0.815 (0.846 / 0.793)", "0.898", "0.569", "A, B, C"
   "20", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.758", "0.837 (0.892 / 0.800)", "1.027", "0.568", "0.764", "0.818 (0.847 / 0.798)", "0.865", "0.569", "A, B, C"
   "21", "tg_n 0.42, tg_p 0.42, res_n 0.565, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.800", "0.849 (0.890 / 0.822)", "0.939", "0.568", "0.806", "0.830 (0.848 / 0.818)", "0.806", "0.569", "A, B, C"
   "22", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 0.5, out_p 0.65, fingers 2", "7", "0.553", "0.805 (1.040 / 0.648)", "1.949", "0.568", "0.558", "0.786 (0.976 / 0.654)", "1.729", "0.569", "A"
   "23", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 0.65, out_p 0.85, fingers 2", "7", "0.616", "0.774 (0.966 / 0.647)", "1.532", "0.568", "0.622", "0.751 (0.908 / 0.643)", "1.294", "0.569", "A, B"
   "24", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 0.8, out_p 1.05, fingers 2", "7", "0.676", "0.769 (0.936 / 0.658)", "1.287", "0.568", "0.683", "0.746 (0.883 / 0.651)", "1.056", "0.569", "A, B"
   "25", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 0.95, out_p 1.25, fingers 2", "7", "0.735", "0.773 (0.919 / 0.676)", "1.101", "0.568", "0.742", "0.752 (0.874 / 0.668)", "0.908", "0.569", "A, B"
   "26", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 1.0, out_p 1.3, fingers 2", "7", "0.752", "0.776 (0.919 / 0.681)", "1.064", "0.568", "0.759", "0.756 (0.875 / 0.674)", "0.870", "0.569", "A, B, C"
   "27", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 1.05, out_p 1.35, fingers 2", "7", "0.770", "0.779 (0.920 / 0.685)", "1.031", "0.568", "0.776", "0.759 (0.876 / 0.677)", "0.836", "0.569", "A, B, C"
   "28", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.55, out_n 1.15, out_p 1.5, fingers 2", "7", "0.811", "0.788 (0.918 / 0.701)", "0.943", "0.568", "0.818", "0.767 (0.877 / 0.691)", "0.776", "0.569", "A, B, C"
   "29", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.537", "0.844 (1.041 / 0.714)", "1.950", "0.594", "0.542", "0.832 (0.988 / 0.724)", "1.744", "0.596", "A"
   "30", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.599", "0.822 (0.974 / 0.722)", "1.533", "0.594", "0.605", "0.807 (0.930 / 0.722)", "1.313", "0.596", "A, B"
   "31", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.659", "0.825 (0.950 / 0.742)", "1.289", "0.594", "0.666", "0.811 (0.913 / 0.740)", "1.078", "0.596", "A, B"
   "32", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.718", "0.837 (0.939 / 0.769)", "1.104", "0.594", "0.724", "0.826 (0.911 / 0.766)", "0.933", "0.596", "A, B"
   "33", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.735", "0.842 (0.941 / 0.776)", "1.068", "0.594", "0.741", "0.832 (0.914 / 0.775)", "0.896", "0.596", "A, B, C"
   "34", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.752", "0.847 (0.943 / 0.783)", "1.035", "0.594", "0.758", "0.837 (0.918 / 0.780)", "0.863", "0.596", "A, B, C"
   "35", "tg_n 0.42, tg_p 0.55, res_n 0.42, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.794", "0.861 (0.946 / 0.805)", "0.948", "0.594", "0.800", "0.851 (0.925 / 0.800)", "0.804", "0.596", "A, B, C"
   "36", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.552", "0.838 (1.000 / 0.730)", "1.943", "0.594", "0.558", "0.817 (0.925 / 0.741)", "1.747", "0.596", "A, chosen B"
   "37", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.615", "0.813 (0.925 / 0.738)", "1.526", "0.594", "0.621", "0.787 (0.856 / 0.739)", "1.316", "0.596", "A, B"
   "38", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.675", "0.812 (0.893 / 0.758)", "1.281", "0.594", "0.682", "0.787 (0.830 / 0.757)", "1.081", "0.596", "A, B"
   "39", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.733", "0.821 (0.875 / 0.785)", "1.094", "0.594", "0.741", "0.798 (0.820 / 0.783)", "0.936", "0.596", "A, B, C"
   "40", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.751", "0.825 (0.875 / 0.792)", "1.058", "0.594", "0.757", "0.804 (0.820 / 0.792)", "0.899", "0.596", "A, B, C"
   "41", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.768", "0.829 (0.875 / 0.799)", "1.024", "0.594", "0.775", "0.807 (0.822 / 0.798)", "0.866", "0.596", "A, B, C"
   "42", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.810", "0.842 (0.873 / 0.821)", "0.936", "0.594", "0.817", "0.819 (0.822 / 0.817)", "0.807", "0.596", "A, B, C"
   "43", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.554", "0.837 (0.994 / 0.732)", "1.942", "0.594", "0.560", "0.815 (0.919 / 0.743)", "1.747", "0.596", "A, B"
   "44", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.616", "0.811 (0.918 / 0.740)", "1.525", "0.594", "0.623", "0.785 (0.849 / 0.741)", "1.316", "0.596", "A, B"
   "45", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.677", "0.810 (0.886 / 0.760)", "1.279", "0.594", "0.684", "0.785 (0.822 / 0.759)", "1.081", "0.596", "A, B"
   "46", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.735", "0.819 (0.867 / 0.787)", "1.093", "0.594", "0.742", "0.796 (0.811 / 0.785)", "0.937", "0.596", "A, B, C"
   "47", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.752", "0.823 (0.866 / 0.794)", "1.056", "0.594", "0.759", "0.801 (0.812 / 0.794)", "0.900", "0.596", "A, B, C"
   "48", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.770", "0.827 (0.866 / 0.801)", "1.022", "0.594", "0.777", "0.805 (0.813 / 0.799)", "0.867", "0.596", "A, B, C"
   "49", "tg_n 0.42, tg_p 0.55, res_n 0.565, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.812", "0.839 (0.864 / 0.822)", "0.934", "0.594", "0.819", "0.817 (0.813 / 0.819)", "0.808", "0.596", "A, B, C"
   "50", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 0.5, out_p 0.65, fingers 2", "7", "0.564", "0.795 (1.016 / 0.649)", "1.945", "0.594", "0.571", "0.772 (0.942 / 0.655)", "1.729", "0.596", "A"
   "51", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 0.65, out_p 0.85, fingers 2", "7", "0.628", "0.765 (0.941 / 0.647)", "1.527", "0.594", "0.634", "0.738 (0.873 / 0.643)", "1.295", "0.596", "A, B"
   "52", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 0.8, out_p 1.05, fingers 2", "7", "0.688", "0.758 (0.910 / 0.658)", "1.282", "0.594", "0.696", "0.732 (0.847 / 0.652)", "1.057", "0.597", "A, B"
   "53", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 0.95, out_p 1.25, fingers 2", "7", "0.747", "0.762 (0.892 / 0.676)", "1.096", "0.594", "0.755", "0.738 (0.837 / 0.669)", "0.910", "0.597", "A, B, C"
   "54", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 1.0, out_p 1.3, fingers 2", "7", "0.764", "0.765 (0.892 / 0.681)", "1.059", "0.594", "0.771", "0.742 (0.838 / 0.675)", "0.872", "0.597", "A, B, C"
   "55", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 1.05, out_p 1.35, fingers 2", "7", "0.781", "0.768 (0.892 / 0.685)", "1.026", "0.594", "0.789", "0.744 (0.839 / 0.678)", "0.838", "0.597", "A, B, C"
   "56", "tg_n 0.42, tg_p 0.55, res_n 0.55, res_p 0.55, out_n 1.15, out_p 1.5, fingers 2", "7", "0.823", "0.777 (0.890 / 0.701)", "0.938", "0.594", "0.830", "0.752 (0.840 / 0.692)", "0.777", "0.597", "A, B, C"
   "57", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.550", "0.838 (1.025 / 0.714)", "1.946", "0.622", "0.556", "0.824 (0.966 / 0.725)", "1.744", "0.624", "A"
   "58", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.612", "0.816 (0.957 / 0.723)", "1.530", "0.622", "0.619", "0.798 (0.906 / 0.723)", "1.315", "0.624", "A, B"
   "59", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.672", "0.818 (0.933 / 0.742)", "1.286", "0.622", "0.679", "0.802 (0.889 / 0.741)", "1.080", "0.624", "A, B"
   "60", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.731", "0.830 (0.921 / 0.770)", "1.101", "0.622", "0.738", "0.816 (0.887 / 0.767)", "0.936", "0.624", "A, B"
   "61", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.748", "0.835 (0.923 / 0.777)", "1.064", "0.622", "0.755", "0.823 (0.891 / 0.776)", "0.899", "0.624", "A, B, C"
   "62", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.765", "0.840 (0.925 / 0.783)", "1.031", "0.622", "0.772", "0.828 (0.894 / 0.781)", "0.866", "0.624", "A, B, C"
   "63", "tg_n 0.42, tg_p 0.7, res_n 0.42, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.807", "0.854 (0.927 / 0.805)", "0.944", "0.622", "0.814", "0.842 (0.901 / 0.801)", "0.807", "0.624", "A, B, C"
   "64", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.565", "0.831 (0.983 / 0.731)", "1.940", "0.622", "0.572", "0.808 (0.902 / 0.742)", "1.747", "0.624", "A, B"
   "65", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.628", "0.806 (0.907 / 0.739)", "1.522", "0.622", "0.635", "0.778 (0.832 / 0.740)", "1.318", "0.624", "A, B"
   "66", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.688", "0.805 (0.875 / 0.758)", "1.277", "0.623", "0.696", "0.778 (0.806 / 0.758)", "1.083", "0.624", "A, B"
   "67", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.747", "0.814 (0.856 / 0.785)", "1.090", "0.623", "0.754", "0.788 (0.795 / 0.784)", "0.938", "0.624", "A, B, C"
   "68", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.764", "0.818 (0.856 / 0.793)", "1.054", "0.623", "0.771", "0.794 (0.796 / 0.793)", "0.901", "0.624", "A, B, C"
   "69", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.781", "0.822 (0.856 / 0.799)", "1.020", "0.623", "0.789", "0.798 (0.797 / 0.798)", "0.868", "0.624", "A, B, C"
   "70", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.823", "0.834 (0.853 / 0.821)", "0.932", "0.623", "0.830", "0.810 (0.797 / 0.818)", "0.810", "0.624", "A, B, C"
   "71", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 0.5, out_p 0.65, fingers 2", "7", "0.567", "0.830 (0.978 / 0.732)", "1.939", "0.622", "0.573", "0.806 (0.896 / 0.744)", "1.747", "0.624", "A, B"
   "72", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 0.65, out_p 0.85, fingers 2", "7", "0.630", "0.804 (0.901 / 0.741)", "1.521", "0.623", "0.637", "0.776 (0.826 / 0.742)", "1.318", "0.624", "A, B"
   "73", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 0.8, out_p 1.05, fingers 2", "7", "0.690", "0.803 (0.868 / 0.760)", "1.276", "0.623", "0.698", "0.776 (0.798 / 0.760)", "1.083", "0.624", "A, B"
   "74", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 0.95, out_p 1.25, fingers 2", "7", "0.748", "0.812 (0.848 / 0.787)", "1.089", "0.623", "0.756", "0.786 (0.787 / 0.786)", "0.939", "0.624", "A, B, C"
   "75", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 1.0, out_p 1.3, fingers 2", "7", "0.765", "0.816 (0.847 / 0.795)", "1.052", "0.623", "0.773", "0.792 (0.787 / 0.795)", "0.902", "0.624", "A, B, C"
   "76", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 1.05, out_p 1.35, fingers 2", "7", "0.783", "0.820 (0.847 / 0.801)", "1.019", "0.623", "0.790", "0.795 (0.788 / 0.800)", "0.869", "0.624", "A, B, C"
   "77", "tg_n 0.42, tg_p 0.7, res_n 0.565, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.825", "0.831 (0.844 / 0.823)", "0.933", "0.623", "0.832", "0.807 (0.788 / 0.820)", "0.810", "0.624", "A, B, C"
   "78", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 0.5, out_p 0.65, fingers 2", "7", "0.577", "0.788 (0.998 / 0.649)", "1.941", "0.622", "0.584", "0.762 (0.917 / 0.655)", "1.729", "0.624", "A, B"
   "79", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 0.65, out_p 0.85, fingers 2", "7", "0.641", "0.757 (0.922 / 0.648)", "1.524", "0.623", "0.648", "0.727 (0.848 / 0.644)", "1.297", "0.624", "A, B"
   "80", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 0.8, out_p 1.05, fingers 2", "7", "0.701", "0.751 (0.890 / 0.658)", "1.278", "0.623", "0.709", "0.722 (0.821 / 0.653)", "1.060", "0.624", "A, B"
   "81", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 0.95, out_p 1.25, fingers 2", "7", "0.760", "0.754 (0.872 / 0.677)", "1.092", "0.623", "0.768", "0.727 (0.811 / 0.669)", "0.912", "0.624", "A, B, C"
   "82", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 1.0, out_p 1.3, fingers 2", "7", "0.777", "0.757 (0.871 / 0.681)", "1.055", "0.623", "0.785", "0.731 (0.811 / 0.675)", "0.874", "0.624", "A, B, C"
   "83", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 1.05, out_p 1.35, fingers 2", "7", "0.794", "0.760 (0.871 / 0.686)", "1.022", "0.623", "0.802", "0.734 (0.813 / 0.679)", "0.840", "0.624", "A, B, C"
   "84", "tg_n 0.42, tg_p 0.7, res_n 0.55, res_p 0.55, out_n 1.15, out_p 1.5, fingers 2", "7", "0.836", "0.768 (0.869 / 0.702)", "0.934", "0.623", "0.844", "0.742 (0.813 / 0.692)", "0.779", "0.624", "A, B, C"
   "85", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.798", "0.852 (0.903 / 0.818)", "0.941", "0.628", "0.804", "0.832 (0.860 / 0.813)", "0.797", "0.630", "A, B, C"
   "86", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.15, out_p 1.5, fingers 2", "7", "0.798", "0.852 (0.903 / 0.818)", "0.941", "0.594", "0.804", "0.832 (0.860 / 0.813)", "0.796", "0.596", "A, B, C"
   "87", "tg_n 0.42, tg_p 0.42, res_n 0.55, res_p 0.42, out_n 1.6, out_p 2.1, fingers 1", "9", "0.686", "0.815 (0.922 / 0.745)", "1.276", "0.568", "0.696", "0.791 (0.868 / 0.738)", "1.046", "0.569", "outside"

ebufn_8
^^^^^^^

The table was run on af9ce45 with the sweep's own files added, on the extraction of that commit, which dea0448 leaves unchanged.

.. csv-table::
   :header: "point", "sizes (um, fingers)", "sites", "energy tt", "delay tt (rise / fall)", "drive tt", "toggle_ratio tt", "leakage_ratio tt", "energy ss", "delay ss (rise / fall)", "drive ss", "toggle_ratio ss", "leakage_ratio ss", "bounds met"

   "01", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.65, out_n 1.05, out_p 1.0, fingers 2", "10", "0.272", "1.133 (1.094 / 1.216)", "0.996", "0.517", "15.0", "0.269", "1.040 (0.989 / 1.144)", "0.806", "0.538", "56.1", "outside"
   "02", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.65, out_n 1.2, out_p 1.15, fingers 2", "10", "0.295", "1.032 (0.973 / 1.157)", "0.927", "0.531", "15.7", "0.296", "0.951 (0.887 / 1.081)", "0.721", "0.542", "56.3", "outside"
   "03", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.65, out_n 1.35, out_p 1.3, fingers 2", "10", "0.317", "0.958 (0.884 / 1.118)", "0.880", "0.546", "16.4", "0.320", "0.888 (0.813 / 1.039)", "0.660", "0.554", "56.7", "A"
   "04", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.65, out_n 1.5, out_p 1.45, fingers 2", "10", "0.339", "0.903 (0.815 / 1.093)", "0.845", "0.562", "17.1", "0.343", "0.841 (0.756 / 1.011)", "0.615", "0.568", "57.5", "A"
   "05", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.05, out_p 1.0, fingers 2", "10", "0.276", "1.101 (1.095 / 1.114)", "0.992", "0.535", "15.0", "0.273", "1.008 (0.989 / 1.046)", "0.806", "0.558", "56.1", "outside"
   "06", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.2, out_p 1.15, fingers 2", "10", "0.299", "0.998 (0.974 / 1.049)", "0.875", "0.549", "15.7", "0.301", "0.917 (0.888 / 0.977)", "0.708", "0.562", "56.3", "chosen A"
   "07", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.35, out_p 1.3, fingers 2", "10", "0.321", "0.923 (0.885 / 1.004)", "0.818", "0.564", "16.4", "0.325", "0.852 (0.814 / 0.929)", "0.634", "0.573", "56.7", "A"
   "08", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 2", "10", "0.344", "0.866 (0.816 / 0.974)", "0.780", "0.580", "17.1", "0.348", "0.803 (0.757 / 0.896)", "0.584", "0.587", "57.5", "A, B, C"
   "09", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.05, out_p 1.0, fingers 2", "10", "0.280", "1.087 (1.074 / 1.115)", "0.980", "0.551", "15.0", "0.278", "0.987 (0.957 / 1.047)", "0.797", "0.573", "56.1", "outside"
   "10", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.2, out_p 1.15, fingers 2", "10", "0.303", "0.983 (0.953 / 1.049)", "0.870", "0.565", "15.7", "0.305", "0.894 (0.853 / 0.977)", "0.699", "0.577", "56.3", "A"
   "11", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.35, out_p 1.3, fingers 2", "10", "0.325", "0.907 (0.862 / 1.005)", "0.818", "0.580", "16.4", "0.329", "0.827 (0.777 / 0.929)", "0.631", "0.589", "56.7", "A"
   "12", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 2", "10", "0.348", "0.849 (0.791 / 0.974)", "0.780", "0.595", "17.1", "0.352", "0.777 (0.718 / 0.896)", "0.584", "0.603", "57.5", "A, B, C"
   "13", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.05, out_p 1.0, fingers 2", "10", "0.294", "1.064 (1.058 / 1.076)", "0.969", "0.605", "15.0", "0.293", "0.962 (0.938 / 1.011)", "0.791", "0.629", "56.1", "outside"
   "14", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.2, out_p 1.15, fingers 2", "10", "0.317", "0.958 (0.935 / 1.007)", "0.852", "0.619", "15.7", "0.320", "0.867 (0.832 / 0.938)", "0.693", "0.634", "56.3", "A"
   "15", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.35, out_p 1.3, fingers 2", "10", "0.340", "0.880 (0.843 / 0.959)", "0.792", "0.635", "16.4", "0.344", "0.798 (0.754 / 0.887)", "0.619", "0.645", "56.7", "A, chosen B, chosen C"
   "16", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.45, fingers 2", "10", "0.362", "0.820 (0.771 / 0.925)", "0.752", "0.650", "17.1", "0.367", "0.746 (0.694 / 0.851)", "0.571", "0.660", "57.5", "A, B, C"
   "17", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 2", "10", "0.348", "0.849 (0.791 / 0.974)", "0.780", "0.620", "17.1", "0.352", "0.777 (0.718 / 0.896)", "0.584", "0.629", "57.5", "A, B, C"

ebufn_8 output length
^^^^^^^^^^^^^^^^^^^^^

The table was run on dea0448 with the sweep's own files added; the sizes give the output lengths of the nfets (length) and pfets (p_length) and whether the stage is stacked.

.. csv-table::
   :header: "point", "sizes (um, fingers)", "sites", "energy tt", "delay tt (rise / fall)", "drive tt", "leakage_ratio tt", "leakage_pa tt", "energy ss", "delay ss (rise / fall)", "drive ss", "leakage_ratio ss", "leakage_pa ss", "bounds met"

   "01", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 2, length 0.15, p_length 0.15, stacked False", "10", "0.348", "0.849 (0.791 / 0.974)", "0.780", "17.1", "641", "0.352", "0.777 (0.718 / 0.896)", "0.584", "57.5", "3618", "A, chosen B, chosen C"
   "02", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 2, length 0.18, p_length 0.18, stacked False", "11", "0.361", "1.005 (0.964 / 1.095)", "0.871", "0.2", "7", "0.364", "0.931 (0.898 / 0.996)", "0.711", "1.7", "108", "outside"
   "03", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.6, out_p 1.7, fingers 2, length 0.18, p_length 0.18, stacked False", "11", "0.387", "0.927 (0.855 / 1.081)", "0.850", "0.2", "7", "0.391", "0.860 (0.801 / 0.980)", "0.633", "1.6", "100", "A"
   "04", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.2, out_p 1.2, fingers 3, length 0.18, p_length 0.18, stacked False", "12", "0.431", "0.905 (0.827 / 1.073)", "0.825", "0.3", "12", "0.438", "0.850 (0.784 / 0.984)", "0.602", "3.0", "187", "A"
   "05", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.35, out_p 1.3, fingers 3, length 0.25, p_length 0.25, stacked False", "12", "0.504", "1.171 (1.116 / 1.291)", "0.962", "0.1", "6", "0.507", "1.092 (1.058 / 1.162)", "0.794", "0.3", "17", "outside"
   "06", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 3, length 0.25, p_length 0.25, stacked False", "12", "0.545", "1.117 (1.037 / 1.287)", "0.936", "0.2", "6", "0.551", "1.042 (0.986 / 1.154)", "0.720", "0.3", "20", "outside"
   "07", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 4, length 0.25, p_length 0.25, stacked False", "13", "0.653", "1.016 (0.872 / 1.325)", "0.922", "0.2", "8", "0.659", "0.956 (0.843 / 1.184)", "0.578", "0.4", "24", "outside"
   "08", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.35, out_p 1.3, fingers 3, length 0.25, p_length 0.25, stacked False", "12", "0.520", "1.121 (1.082 / 1.205)", "0.943", "0.1", "6", "0.524", "1.040 (1.018 / 1.084)", "0.785", "0.3", "17", "outside"
   "09", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.45, fingers 3, length 0.25, p_length 0.25, stacked False", "12", "0.562", "1.062 (1.001 / 1.195)", "0.882", "0.2", "6", "0.568", "0.985 (0.943 / 1.070)", "0.710", "0.3", "20", "outside"
   "10", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.45, fingers 4, length 0.25, p_length 0.25, stacked False", "13", "0.670", "0.949 (0.825 / 1.215)", "0.858", "0.2", "8", "0.676", "0.886 (0.789 / 1.083)", "0.556", "0.4", "24", "A"
   "11", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 3, length 0.15, p_length 0.15, stacked True", "14", "0.625", "1.316 (1.216 / 1.529)", "1.094", "0.5", "18", "0.624", "1.233 (1.135 / 1.429)", "0.820", "6.3", "396", "outside"
   "12", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.45, fingers 4, length 0.15, p_length 0.15, stacked True", "16", "0.759", "1.210 (1.033 / 1.590)", "1.088", "0.6", "24", "0.762", "1.148 (0.986 / 1.476)", "0.710", "8.4", "526", "outside"
   "13", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.6, out_p 1.7, fingers 4, length 0.15, p_length 0.15, stacked True", "16", "0.830", "1.168 (0.960 / 1.615)", "1.093", "0.6", "24", "0.833", "1.117 (0.929 / 1.495)", "0.699", "8.4", "527", "outside"
   "14", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.45, fingers 3, length 0.15, p_length 0.15, stacked True", "14", "0.641", "1.247 (1.169 / 1.414)", "1.027", "0.5", "18", "0.641", "1.160 (1.079 / 1.322)", "0.807", "6.3", "396", "outside"
   "15", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.45, fingers 4, length 0.15, p_length 0.15, stacked True", "16", "0.775", "1.125 (0.973 / 1.452)", "1.008", "0.6", "24", "0.779", "1.057 (0.914 / 1.344)", "0.669", "8.4", "526", "outside"
   "16", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.6, out_p 1.7, fingers 4, length 0.15, p_length 0.15, stacked True", "16", "0.843", "1.075 (0.891 / 1.471)", "1.009", "0.6", "24", "0.848", "1.016 (0.847 / 1.357)", "0.656", "8.4", "527", "outside"
   "17", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.7, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.370", "0.892 (0.852 / 0.977)", "0.781", "0.2", "7", "0.374", "0.831 (0.798 / 0.899)", "0.616", "1.6", "100", "A, B, C"
   "18", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.0, out_p 1.35, fingers 3, length 0.15, p_length 0.18, stacked False", "12", "0.411", "0.834 (0.755 / 1.003)", "0.797", "0.3", "11", "0.418", "0.793 (0.719 / 0.942)", "0.610", "2.7", "171", "A"
   "19", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.5, out_p 1.7, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.384", "0.858 (0.826 / 0.928)", "0.753", "0.2", "7", "0.389", "0.796 (0.767 / 0.854)", "0.608", "1.6", "100", "A, B, C"
   "20", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.0, out_p 1.35, fingers 3, length 0.15, p_length 0.18, stacked False", "12", "0.424", "0.798 (0.726 / 0.952)", "0.769", "0.3", "11", "0.432", "0.754 (0.684 / 0.895)", "0.597", "2.7", "171", "A, B, C"
   "21", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.2, out_p 1.35, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.317", "1.043 (1.039 / 1.052)", "0.925", "0.2", "8", "0.317", "0.982 (0.983 / 0.979)", "0.769", "1.8", "113", "outside"
   "22", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.35, out_p 1.5, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.340", "0.976 (0.962 / 1.007)", "0.849", "0.2", "7", "0.342", "0.920 (0.915 / 0.931)", "0.700", "1.7", "106", "chosen A"
   "23", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.35, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.343", "1.023 (1.045 / 0.973)", "0.926", "0.2", "8", "0.344", "0.958 (0.990 / 0.894)", "0.770", "1.8", "113", "outside"
   "24", "nand_n 0.42, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.5, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.353", "0.968 (0.965 / 0.975)", "0.850", "0.2", "7", "0.356", "0.911 (0.918 / 0.896)", "0.701", "1.7", "106", "A, B, C"
   "25", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.2, out_p 1.35, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.320", "1.025 (1.012 / 1.052)", "0.910", "0.2", "8", "0.321", "0.955 (0.942 / 0.980)", "0.758", "1.8", "113", "outside"
   "26", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.35, out_p 1.5, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.344", "0.957 (0.934 / 1.008)", "0.834", "0.2", "7", "0.346", "0.891 (0.871 / 0.932)", "0.689", "1.7", "106", "A"
   "27", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.35, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.347", "1.004 (1.019 / 0.974)", "0.912", "0.2", "8", "0.348", "0.931 (0.949 / 0.895)", "0.759", "1.8", "113", "outside"
   "28", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.5, out_p 1.5, fingers 2, length 0.15, p_length 0.18, stacked False", "11", "0.357", "0.949 (0.937 / 0.975)", "0.834", "0.2", "7", "0.360", "0.882 (0.874 / 0.897)", "0.689", "1.7", "106", "A, B, C"
   "29", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.0, out_p 1.45, fingers 3, length 0.15, p_length 0.25, stacked False", "12", "0.443", "1.013 (1.014 / 1.009)", "0.876", "0.2", "6", "0.447", "0.958 (0.964 / 0.946)", "0.717", "0.2", "14", "outside"
   "30", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 1.0, out_p 1.6, fingers 3, length 0.15, p_length 0.25, stacked False", "12", "0.464", "0.970 (0.950 / 1.013)", "0.812", "0.2", "6", "0.468", "0.921 (0.906 / 0.951)", "0.657", "0.2", "14", "A"
   "31", "nand_n 0.55, nand_p 0.42, nor_n 0.42, nor_p 0.84, out_n 0.75, out_p 1.35, fingers 4, length 0.15, p_length 0.25, stacked False", "13", "0.475", "0.926 (0.878 / 1.030)", "0.815", "0.2", "8", "0.476", "0.886 (0.847 / 0.966)", "0.627", "0.3", "19", "A"
   "32", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.0, out_p 1.45, fingers 3, length 0.15, p_length 0.25, stacked False", "12", "0.455", "0.971 (0.977 / 0.957)", "0.854", "0.2", "6", "0.459", "0.913 (0.920 / 0.899)", "0.706", "0.2", "14", "A, B, C"
   "33", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 1.0, out_p 1.6, fingers 3, length 0.15, p_length 0.25, stacked False", "12", "0.474", "0.926 (0.910 / 0.960)", "0.789", "0.2", "6", "0.479", "0.873 (0.858 / 0.902)", "0.646", "0.2", "14", "A, B, C"
   "34", "nand_n 0.7, nand_p 0.55, nor_n 0.55, nor_p 1.0, out_n 0.75, out_p 1.35, fingers 4, length 0.15, p_length 0.25, stacked False", "13", "0.482", "0.879 (0.834 / 0.976)", "0.785", "0.2", "8", "0.484", "0.835 (0.795 / 0.917)", "0.614", "0.3", "19", "A, B, C"

Runs
----

The sweeps ran on six cores (2 to 7) of the project's machine, one ngspice process of one thread a run, with a bench run and a drive run for each point at each corner. The mux2_4 sweep (87 points, 174 runs) took 13.4 min and the length study (34 points, 68 runs) 13.1 min. The inv_4 (35 points) and ebufn_8 (17 points) sweeps ran in one session with two sweeps since superseded, 296 runs in 36.1 min; their ngspice time, 1355 s and 2627 s, comes to about 4 and 7 min on six cores. About 10 s of every run is spent reading the kit's models. The drive comparison of the current cells took 41 s. The commands were::

   python -m cells.sizing.sweep run WORK --grids inv_4 mux2_4 ebufn_8 ebufn_8_length --kit KIT
   python -m cells.sizing.drive WORK --kit KIT

where KIT holds the kit cells' netlists as the energy bench's run extracted them (``build/signoff/portage.sim.energy/netlists`` after ``signoff sim signoff/portage.toml energy``).
