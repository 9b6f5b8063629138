portage_mux2_4 circuit
======================

portage_mux2_4 gives X = S ? A1 : A0. An inverter makes SB from S. Two transmission gates pass A0 (while S is low) or A1 (while S is high) onto the node MUX. A small restoring inverter drives MUXB, and an output inverter of two fingers a side drives X.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - devices
     - function
     - nfet W (um)
     - pfet W (um)
   * - MNS, MPS
     - SB = !S
     - 0.42
     - 0.42
   * - MNT0, MPT0
     - A0 to MUX (gates SB and S)
     - 0.42
     - 0.42
   * - MNT1, MPT1
     - A1 to MUX (gates S and SB)
     - 0.42
     - 0.42
   * - MNB, MPB
     - MUXB = !MUX
     - 0.55
     - 0.42
   * - MNX0, MNX1, MPX0, MPX1
     - X = !MUXB, two fingers a side
     - 2 x 1.15
     - 2 x 1.5

Choice of circuit
-----------------

A data transition charges MUX (the diffusion of the two gates and 0.97 um of restoring gate), MUXB and X. MUX is charged through the transmission gate by the cell that drives A0 or A1, so that charge belongs to the upstream driver and the data pin's capacitance depends on S. A select transition with the output held charges S, SB and four gates of 0.42 um, against 3.3 um of gate on S and 1.65 um on its complement in sky130_fd_sc_hd__mux2_4. The restoring inverter keeps the 5.3 um of output gate off the transmission gates. The pfets are standard-Vt, while the kit cell's are high-Vt, so the output pfet is 3.0 um against the kit's 4.0 um at equal drive.

Sizing
------

The output inverter is sized so that its slew equals the kit cell's at 0.3 pF, where the slew follows the drive and not the input edge. At lighter loads this cell's slew is the same or faster. The transmission gates and the select inverter are at the 0.42 um floor. MNB was widened to 0.55 um because the select path's rising delay was within 2 % of the kit's at 0.42 um.

Figures of ``cells/sizing/mux2_4.sp`` (schematic sizes, no layout parasitics, tt, 1.8 V, inputs from a kit inv_2 on its own supply, ngspice 45), as run for this note:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - load
     - data delay rise / fall, kit (ps)
     - data delay rise / fall, own (ps)
     - select delay rise / fall, kit (ps)
     - select delay rise / fall, own (ps)
   * - 0.05 pF
     - 210 / 280
     - 186 / 221
     - 214 / 300
     - 200 / 246
   * - 0.1 pF
     - 304 / 337
     - 277 / 270
     - 308 / 353
     - 291 / 296
   * - 0.3 pF
     - 672 / 515
     - 640 / 443
     - 676 / 525
     - 654 / 468

The output slew at 0.3 pF is 795 / 346 ps for the kit cell and 806 / 340 ps here. Over a full data cycle at 0.05 pF the cell's supply and the input driver's supply deliver 27.5 fC and 6.4 fC beyond the load's 90 fC to the kit cell, and 20.0 fC and 7.6 fC to this one. The larger input charge is the MUX node, which the driver of A0 charges through the transmission gate.

After extraction
----------------

``cells/sizing/mux2_4_extracted.sp`` runs the same testbench on the netlists that ``signoff extract`` writes for this cell and for sky130_fd_sc_hd__mux2_4, so both sides carry their wiring and junction capacitance. The table below was measured on the 9-site layout (4.14 um by 5.44 um) that the cell had up to commit af9ce45. The energy bench's figures of the 7-site layout are in Energy bench, Results.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - load
     - data delay rise / fall, kit (ps)
     - data delay rise / fall, own (ps)
     - select delay rise / fall, kit (ps)
     - select delay rise / fall, own (ps)
   * - 0.05 pF
     - 240 / 326
     - 212 / 260
     - 252 / 370
     - 240 / 311
   * - 0.1 pF
     - 334 / 389
     - 304 / 313
     - 346 / 427
     - 331 / 364
   * - 0.3 pF
     - 703 / 578
     - 667 / 492
     - 714 / 606
     - 695 / 543

At 0.05 pF a data cycle draws 36.1 fC from the kit cell's supply and 7.1 fC from its input driver beyond the load's 90 fC, against 24.4 fC and 10.3 fC here, so 34.7 fC against 43.2 fC in all. The select path's rising delay has the least margin, 5 % at 0.05 pF.

Floorplan
---------

The cell is 7 sites wide, 3.22 um by 5.44 um (17.52 um^2, 1.17 times the 15.01 um^2 of sky130_fd_sc_hd__mux2_4). One strip of contact and gate columns holds, from the left, the transmission gates (A0, MUX and A1 between the two gates), a break, then the select inverter, whose supply column is shared with the first output finger, and the two output fingers around X. The restoring inverter is split into a small nfet below the transmission gates' n row and a small pfet above their p row, each taking MUX through its own poly contact. The two halves of MUXB meet through the output gates' poly, with a bar below and above the fingers. Contacts sit 0.05 um from the gates, the standard-cell spacing.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - device
     - width range (um)
     - what sets the edge
   * - MNT0, MNT1
     - 0.42 to 0.435
     - MNT and MNB share the n band, at most 0.985 um together
   * - MNB
     - 0.42 to 0.565
     - the same sum
   * - MNS
     - 0.42 to 0.625
     - the SB contact against the S pin, and no wider than MNX
   * - MPS
     - 0.42 to 0.78
     - at most MPT plus 0.36
   * - MPT0, MPT1 and MPB
     - 0.42 to 0.83
     - MPT and MPB share the p band under the rail
   * - MNX0, MNX1
     - 0.42 (and at least MNS) to 1.45
     - the lower MUXB bar
   * - MPX0, MPX1
     - MPS plus 0.215 to 2.0
     - the upper MUXB bar

Against the 9-site floorplan the cell gives up the li column that joined MUXB's halves (the poly path between them adds about 0.7 kOhm, which the extraction without resistance does not see), and the restoring inverter no longer shares a supply column. MUXB's wiring capacitance rises from 0.74 fF to 1.33 fF, and SB's falls from 0.96 fF to 0.66 fF. The generator refuses widths past these ranges, naming the devices.

A 6-site cell, the kit's own area, was not reached. The strip needs 3.205 um against 2.76 um for 6 sites. Stacking both inverters with the transmission gates leaves the n band 1.735 um, room for the gates' row and one merged inverter row, and the stacked gates swap S and SB between the rows, which needs a track that the 0.27 um gap beside them cannot hold. A mux2_2 with one output finger less would take about 2.785 um, so 7 sites and 1.56 times sky130_fd_sc_hd__mux2_2 (design review T2).
