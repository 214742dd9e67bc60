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
clone of commit 29007db, with an empty HOME, each step started under `taskset -c 0,1` in the order that
`.ci/run` uses. The whole `.ci/run` took 104 s in a second run on the same clone under `taskset -c 0,1`.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Planned minutes
     - Measured
   * - Python venv and pip packages
     - 2
     - 21 s
   * - Generate two cells' layouts and LEF, stream GDS with Magic
     - 2
     - 4 s
   * - Extract and characterise two cells at two corners, write Verilog models
     - 6
     - 46 s
   * - Tile and route the first block of four bit rows
     - 3
     - 2 s
   * - pytest
     - 2
     - 18 s
   * - signoff whole, with the swing bench at both corners
     - 4 and 8 and 10
     - 28 s

The signoff line covers the drawn checks, logic and arcs of two cells, the routed block and the swing bench,
which the plan budgets under three separate lines.

3. Steps not built yet
======================

The steps below have no measurement yet, and their planned minutes stand until they land.

.. list-table::
   :header-rows: 1
   :widths: 75 25

   * - Step
     - Planned minutes
   * - Reference flow
     - 4
   * - Faults
     - 3
