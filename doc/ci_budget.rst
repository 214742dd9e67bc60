=================
Dapper CI budget
=================

1. Design
=========

CI must finish within 60 minutes on a machine with two cores. The plan gives each step of the finished project
a budget, and each step's budget is replaced by its measured wall time as the step lands. A step that grows past
its line is cut back before anything else is added.

2. Measured steps
=================

The table below gives the wall time of each step that exists so far. The figures come from one run on a clean
clone of commit 00b6a76, with an empty HOME, each step started under `taskset -c 0,1` in
the order that `.ci/run` uses. The whole `.ci/run` took 38 s in a second run on the same clone under
`taskset -c 0,1`.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Planned minutes
     - Measured
   * - Python venv and pip packages
     - 2
     - 17 s
   * - Generate the cells' layouts and LEF, stream GDS with Magic
     - 2
     - 3 s
   * - pytest
     - 2
     - 9 s
   * - signoff drawn checks of two cells, rebuilt views and lock
     - 4
     - 8 s

3. Steps not built yet
======================

The steps below have no measurement yet, and their planned minutes stand until they land.

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Step
     - Planned minutes
   * - Characterise 9 cells at 2 corners
     - 6
   * - Tile and route the macro
     - 3
   * - Reference flow
     - 4
   * - signoff logic and arcs
     - 8
   * - Benches
     - 10
   * - Faults
     - 3
