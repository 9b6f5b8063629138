portage_ebufn_8 circuit
=======================

portage_ebufn_8 drives the shared bus. Z follows A while TE_B is low and is released while TE_B is high. One pfet and one nfet drive Z, and each has its own gate signal: PGATE = !(A & TE) from a NAND and NGATE = !(A | TE_B) from a NOR, with TE = !TE_B from a small inverter. While the driver is enabled both gates follow !A. While it is disabled, PGATE is held at VPWR by MPP1 and NGATE at VGND by MNN1.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - devices
     - function
     - nfet W (um)
     - pfet W (um)
   * - MNE, MPE
     - TE = !TE_B
     - 0.42
     - 0.42
   * - MNP0, MNP1, MPP0, MPP1
     - PGATE = !(A & TE)
     - 0.55 in series
     - 0.42 in parallel
   * - MNN0, MNN1, MPN0, MPN1
     - NGATE = !(A | TE_B)
     - 0.42 in parallel
     - 0.84 in series
   * - MNZ0, MNZ1, MPZ0, MPZ1
     - Z, two fingers a side
     - 2 x 1.5
     - 2 x 1.45

Choice of circuit
-----------------

sky130_fd_sc_hd__ebufn_8 puts the enable device in series with the data device on each side of the output, eight fingers each. Every data transition there charges the gates of both data stacks, 13.2 um of gate, and a stack needs nearly twice the width of a single device for the same drive (5.2 um in each nfet of the stack here, against 3.0 um for the single nfet below). Here the enable acts on the gate signals instead, so each side has one device of about half the width, and a data transition charges 5.9 um of output gate and 2.2 um of NAND and NOR input. An enable transition with the bus held charges TE_B, TE and the four enable gates of the NAND and the NOR, while the kit cell charges 7.5 um of enable gate on the output pfets alone.

Z is connected only to the drains of MNZ0 to MPZ1. While TE_B is high their gates sit at the rails, so neither can conduct for any Z between the rails, and no other device sees Z.

Sizing
------

The output pair is sized so that the output slew equals the kit cell's at equal load, which is what the Liberty transition tables compare. The NOR's series pfets set the falling delay and were widened to 0.84 um to keep it below the kit's. Every other device is at or near the 0.42 um floor, because each extra micron of gate is charged on every transition.

Figures of ``cells/sizing/ebufn_8.sp`` (schematic sizes, no layout parasitics, tt, 1.8 V, input ramp of 0.1 ns, ngspice 45), as run for this note:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - load
     - delay rise / fall, kit (ps)
     - delay rise / fall, own (ps)
     - slew rise / fall, kit (ps)
     - slew rise / fall, own (ps)
   * - 0.05 pF
     - 186 / 169
     - 169 / 153
     - 154 / 61
     - 145 / 67
   * - 0.1 pF
     - 285 / 205
     - 263 / 192
     - 288 / 103
     - 282 / 106
   * - 0.3 pF
     - 678 / 341
     - 639 / 325
     - 823 / 280
     - 834 / 263

Over a full cycle at 0.1 pF the supply delivers 0.232 pC to the kit cell and 0.205 pC to this one. Less the 0.18 pC that the load takes, that is 52 fC and 25 fC.

Off state
---------

``python -m portage.offstate`` sweeps Z from 0 V to the supply in 10 mV steps with TE_B high, A low and A high, at tt_025C_1v80 and ss_100C_1v60, and fails if the current of Z exceeds 10 nA anywhere. The limit is about 1e-5 of the output's on current, so it passes leakage and fails any device that conducts. ``tests/test_offstate.py`` runs it on the netlist that ``signoff extract`` writes, on the schematic, on a 1 Mohm resistor whose current is known by hand, and on a buffer with an ungated pull-down, which must fail.

The price of single output devices is leakage. On the schematic, the worst current of Z is 0.64 nA at tt and 3.6 nA at ss, both at Z = 0 V from the pfet. The same sweep of the kit cell's netlist gives 0.038 nA and 0.050 nA, because its output devices are stacked and its pfets are high-Vt. Sixteen bits with four bus drivers and a park driver each then leak about 0.1 uW at tt, against about 25 fJ saved on every output transition of every driver. The specification's off-leakage goal of the kit cell's figure is therefore not expected to be met by this cell. The high-Vt variant of the next release addresses sleep leakage.

After extraction
----------------

``cells/sizing/ebufn_8_extracted.sp`` runs the same testbench on the netlists that ``signoff extract`` writes for this cell and for sky130_fd_sc_hd__ebufn_8. The cell is 10 sites wide, 4.60 um by 5.44 um. The off-state sweep of the extracted netlist gives the same worst currents as the schematic, 0.641 nA at tt and 3.618 nA at ss.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - load
     - delay rise / fall, kit (ps)
     - delay rise / fall, own (ps)
     - slew rise / fall, kit (ps)
     - slew rise / fall, own (ps)
   * - 0.05 pF
     - 204 / 193
     - 191 / 181
     - 164 / 69
     - 150 / 74
   * - 0.1 pF
     - 304 / 231
     - 285 / 224
     - 299 / 111
     - 288 / 114
   * - 0.3 pF
     - 697 / 367
     - 662 / 363
     - 834 / 286
     - 843 / 273

At 0.1 pF a full cycle draws 68.3 fC from the kit cell's supply beyond the load's 180 fC and 33.1 fC from this one. The falling delay at 0.3 pF has the least margin, 1 %.
