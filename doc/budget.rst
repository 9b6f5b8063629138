CI time budget
==============

CI must end within 60 minutes on 2 cores. The table compares each step of the plan's budget with the time measured by ``bash .ci/run`` on a clean clone, with its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine. The last such run, on commit cae5654, took 1053 s, and the run on commit c866511 took 811 s. The rows that those runs could not time keep the figures of the run on commit 637ba71 (673 s), and say so. Steps that are not built yet have no measured time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - step
     - budget
     - measured
     - note
   * - install, layouts and extraction
     - 7 min
     - about 66 s
     - on commit 637ba71, the build's 344 s less its characterisation (268 s) and central block (9.7 s). The build took 319 s on commit c866511, with the same steps. apt-get found its packages already installed; pip fetched the pinned packages into the empty HOME; mag, GDS and LEF of the six central cells, and ``signoff extract`` of the five cells with devices
   * - characterisation of the central cells
     - part of the central stage's 14 min
     - 343 s
     - on commit cae5654; 42 ngspice processes on 2 workers at both corners, 676 s of process time; each process spends about 11 s loading the models, the three-state sweeps of portage_ebufn_8 are the longest at 36 to 39 s each, and the 12 sweeps of portage_mux2_4, one for each side state of each arc, take 273 s between them
   * - central block (``make block``)
     - part of the central stage's 14 min
     - 9.7 s
     - on commit 637ba71; netlist, function test, OpenROAD flow on 2 threads, function test of the routed netlist, figures and GDS merge; timed alone with ``taskset -c 0,1 make block`` in the same clone. Commit c866511 adds the check of the electrical report and the merge's checks of its inputs, which were not timed alone
   * - pytest
     - 3 min
     - 407 s
     - 2064 tests and one listed miss on commit cae5654 (264 s for 1448 tests on commit c866511), over the 3 min budget; on commit 62e55e3 the off-state sweeps and the characteriser's own ngspice tests took about 190 s between them, most of it in loading the models
   * - central stage
     - 14 min
     - 136 s
     - on commit c866511, from the end of pytest to the central stage's report; six cells with their Liberty and the routed central block, ending in SIGNOFF PASS; the eleven planted-fault entries took 98 s of it
   * - library stage
     - 24 min
     - 86 s
     - on commit c866511, from the end of the central stage to the library stage's report; the same six cells and the central block, and the energy bench at both corners, ending in SIGNOFF OPEN; the bench took 79 s of it, its two corners in parallel with the other checks. ``python -m portage.energy_report verify`` after it takes about 1 s
   * - both sign-off stages
     - 38 min
     - 215 s
     - on commit cae5654, from the end of pytest to the end of ``make check``; the central stage ended in SIGNOFF PASS and the library stage in SIGNOFF PASS, whose spec check (the energy, energy_check and contention benches at both corners) took 106 s
   * - total
     - 48 min
     - 1053 s
     - commit cae5654, with a build of 424 s (811 s on commit c866511)

The checks of one stage run in parallel, so the times that ``signoff`` prints for each check overlap and do not add up to the stage's time. The build step as CI prints it (344 s on commit 637ba71, 319 s on commit c866511) holds the first three rows.

If characterisation grows past its share, the first cut is the number of processes, not the tables or the checks: about half of its process time is spent loading the models, and the leakage runs of all cells of a corner could share one process.
