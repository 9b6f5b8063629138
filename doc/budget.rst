CI time budget
==============

CI must end within 60 minutes on 2 cores. The table compares each step of the plan's budget with the time measured by ``bash .ci/run`` on a clean clone of commit 8a269fe, with its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine. The whole run took 88 s. Steps that are not built yet have no measured time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - step
     - budget
     - measured
     - note
   * - install (apt packages, virtual environment, pinned packages)
     - 3 min
     - 18 s
     - apt-get found its packages already installed; pip fetched the pinned packages from PyPI into the empty HOME
   * - layouts, Magic round trip, extraction of all cells and kit neighbours
     - 4 min
     - 5 s
     - mag, GDS, LEF and Verilog of the four first central cells; the round trip itself runs inside pytest; the 21 s that CI prints for ``make all`` include the virtual environment
   * - pytest
     - 3 min
     - 32 s
     - 435 tests and one listed miss, of which the Magic round trip of every cell takes about 13 s
   * - central stage
     - 14 min
     - 33 s
     - four cells, no characterisation and no block yet; the six planted-fault entries took 20 s of it
   * - library stage
     - 24 min
     - not run
     - signoff/portage.toml does not exist yet
   * - total
     - 48 min
     - 88 s
     -

The checks of one stage run in parallel, so the times that ``signoff`` prints for each check overlap and do not add up to the stage's time.
