CI time budget
==============

CI must end within 60 minutes on 2 cores. The table compares each step of the plan's budget with the time measured by ``bash .ci/run`` on a clean clone of commit 6e1a3d1, with its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine. The whole run took 306 s. Steps that are not built yet have no measured time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - step
     - budget
     - measured
     - note
   * - install (apt packages, virtual environment, pinned packages)
     - 3 min
     - 27 s
     - apt-get found its packages already installed; pip fetched the pinned packages from PyPI into the empty HOME; CI prints 57 s for install and layouts together, and ``make all`` alone took 30 s in the same clone
   * - layouts, Magic round trip, extraction of all cells and kit neighbours
     - 4 min
     - 30 s
     - mag, GDS, LEF and Verilog of the six central cells; the round trip and the extraction of portage_ebufn_8 run inside pytest
   * - pytest
     - 3 min
     - 152 s
     - 472 tests and one listed miss; the off-state sweeps take about 80 s (eight ngspice runs of 10 to 12 s each, most of it loading the models), and the Magic round trip of every cell about 30 s
   * - central stage
     - 14 min
     - 91 s
     - six cells, no characterisation and no block yet; the eight planted-fault entries took 65 s of it
   * - library stage
     - 24 min
     - not run
     - signoff/portage.toml does not exist yet
   * - total
     - 48 min
     - 306 s
     -

The checks of one stage run in parallel, so the times that ``signoff`` prints for each check overlap and do not add up to the stage's time.
