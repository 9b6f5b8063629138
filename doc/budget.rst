CI time budget
==============

CI must end within 60 minutes on 2 cores. The table compares each step of the plan's budget with the time measured by ``bash .ci/run`` on a clean clone of commit bd132eb, with its processes held to two cores by ``taskset -c 0,1`` on an 8-core machine. The whole run took 85 s. Steps that are not built yet have no measured time.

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
     - apt-get and pip found every package already present on this machine; a new machine downloads them
   * - layouts, Magic round trip, extraction of all cells and kit neighbours
     - 4 min
     - 5 s
     - mag, GDS, LEF and Verilog of the four first central cells; the round trip itself runs inside pytest
   * - pytest
     - 3 min
     - 25 s
     - 262 tests, of which the Magic round trip of every cell takes about 14 s
   * - central stage
     - 14 min
     - 37 s
     - four cells, no characterisation and no block yet; the six planted-fault entries took 23 s of it
   * - library stage
     - 24 min
     - not run
     - signoff/portage.toml does not exist yet
   * - total
     - 48 min
     - 85 s
     -

The checks of one stage run in parallel, so the times that ``signoff`` prints for each check overlap and do not add up to the stage's time.
