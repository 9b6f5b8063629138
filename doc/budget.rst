CI time budget
==============

CI must end within 60 minutes on 2 cores. The table compares each step of the plan's budget with the time measured by ``bash .ci/run`` on a clean clone, with its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine. The last such run, on commit 6498c44, took 830 s. The rows that it did not change keep the figures of the run on commit 637ba71 (673 s), and say so. Steps that are not built yet have no measured time.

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
     - on commit 637ba71, the build's 344 s less the two rows below (the build took 380 s on commit 6498c44, with the same steps); apt-get found its packages already installed; pip fetched the pinned packages into the empty HOME; mag, GDS and LEF of the six central cells, and ``signoff extract`` of the five cells with devices
   * - characterisation of the central cells
     - part of the central stage's 14 min
     - 268 s
     - on commit 637ba71; 35 ngspice processes on 2 workers at both corners; each process spends about 11 s loading the models, and the table sweeps of portage_ebufn_8 are the longest at 40 to 60 s each
   * - central block (``make block``)
     - part of the central stage's 14 min
     - 9.7 s
     - on commit 637ba71; netlist, function test, OpenROAD flow on 2 threads, function test of the routed netlist, figures and GDS merge; timed alone with ``taskset -c 0,1 make block`` in the same clone
   * - pytest
     - 3 min
     - 240 s
     - 1240 tests and one listed miss on commit 6498c44, over the 3 min budget; on commit 62e55e3 the off-state sweeps and the characteriser's own ngspice tests took about 190 s between them, most of it in loading the models
   * - central stage
     - 14 min
     - about 115 s
     - on commit 6498c44, what is left of the 446 s of tests and sign-off once pytest and the library stage are taken out; six cells with their Liberty and the routed central block, ending in SIGNOFF PASS; the eleven planted-fault entries took 86 s of it
   * - library stage
     - 24 min
     - 88 s
     - on commit 6498c44, from the end of the central stage to the library stage's report; the same six cells and the central block, and the energy bench at both corners, ending in SIGNOFF OPEN; the bench took 81 s of it, its two corners in parallel with the other checks. ``python -m portage.energy_report verify`` after it takes about 1 s
   * - total
     - 48 min
     - 830 s
     - commit 6498c44

The checks of one stage run in parallel, so the times that ``signoff`` prints for each check overlap and do not add up to the stage's time. The build step as CI prints it (344 s on commit 637ba71, 380 s on commit 6498c44) holds the first three rows.

If characterisation grows past its share, the first cut is the number of processes, not the tables or the checks: about half of its process time is spent loading the models, and the leakage runs of all cells of a corner could share one process.
