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
     - Not built yet: the block flow and the routed check, listed in ``signoff/pending``.
   * - R6
     - The kit's buf_8 drew 114 to 125 fJ on a rising output and 54 to 55 fJ on a falling one against an estimate near 170 to 180 fJ, so a one-edge energy check reads 0.3 to 0.7 on correct cells.
     - serious
     - The energy check integrates over a full cycle, counts each toggling net once, books transmission-gate nodes to the upstream driver and subtracts leakage.
     - Not built yet: the energy_check bench, listed in ``signoff/pending``.
   * - R7
     - An inverter at inv_4 widths loaded by four copies of itself gives an energy ratio of 1.39 to 1.65, because the load's gate charge is nonlinear and Miller-doubled.
     - serious
     - Non-bus cells drive a linear capacitor of four times their measured input capacitance; coupling between nets switching apart counts twice the swing; band 0.85 to 1.40.
     - Not built yet: the energy_check bench and its hand calculation for inv_4.
   * - R8
     - A point whose crossing falls outside its window prints "failed", keeps the previous value, and ngspice exits 0; the far corner of the ss table misses a window sized at tt.
     - serious
     - Results start as NaN, any "failed" or "Error" line fails the arc, stop time per point, no Liberty with a NaN.
     - Not built yet: the characteriser and its test with a window one step too short.
   * - R9
     - Three fault patches change shared code, so a whole-library build inside each fault would take about 21 minutes each.
     - blocking
     - ``make layout CELLS=...`` rebuilds one cell's mag, GDS and LEF; each fault builds portage_inv_4 only and names the check it must fail.
     - The faults check of the central stage; its time in ``doc/budget.rst``.
   * - R10
     - Searching every side state makes characterisation about 21 minutes, not 12.
     - serious
     - Every side state is searched at three table points and only the slowest is swept.
     - Not built yet: the characteriser.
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
     - The template's n-well overhangs each side by 0.19 um, so a one-site gap would leave two wells 0.08 um apart and no gap may stay open. Every gap of the central block is to be filled with portage_tap_1, which is one site wide and is a central cell, so no core cell is needed.
     - Not built yet: the central block; the rule stands in ``signoff/pending`` and in the template's tap policy.
   * - S2
     - All three contention rows require a flag of at least 1 and every case holds contention, so a detector that flags any enabled driver passes all three while it would also flag a healthy bus.
     - serious
     - The contention bench also runs one enabled driver and a clean handover; if either is flagged, all three flagged figures are reported as 0.
     - Not built yet: the contention bench; the rule stands in ``signoff/pending``.
