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

``cells/sizing/mux2_4_extracted.sp`` runs the same testbench on the netlists that ``signoff extract`` writes for this cell and for sky130_fd_sc_hd__mux2_4, so both sides carry their wiring and junction capacitance. The cell is 9 sites wide, 4.14 um by 5.44 um.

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
