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

The table below gives the wall time of each step that exists so far. The figures come from one run of
`.ci/run` on a clean clone of commit 411fdb2, with an empty HOME and every step under `taskset -c 2,3`, read from
the times at which each step wrote its last file. Other work ran on the machine's other cores during the run. The
steps add up to 1672 s, about 28 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Planned minutes
     - Measured
   * - Python venv and pip packages
     - 2
     - 30 s
   * - Generate four cells' layouts and LEF, stream GDS with Magic
     - 2
     - 58 s
   * - Extract and characterise four cells at two corners, write Verilog models
     - 6
     - 256 s
   * - Tile and route the block of four bit rows, with its antenna check
     - 3
     - 14 s
   * - Pass resistance study, which the second simulations read
     - none
     - 16 s
   * - pytest
     - 2
     - 55 s
   * - signoff whole
     - 4, 8, 18 and 3
     - 1213 s
   * - Second simulations at tt
     - none
     - 30 s

The signoff line covers the lines that the plan budgets separately. The table below splits it by signoff's own
report of each group's time, where groups run side by side, so the parts add up to more than the whole.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Signoff group
     - Planned minutes
     - Measured
   * - Drawn checks, the routed block, rebuilt views and lock
     - 4
     - 34 s
   * - Logic and arcs of four cells
     - 8
     - 374 s
   * - Swing and restorer margin benches, with 30 mismatch samples at tt
     - 18
     - 658 s
   * - Faults, the swapped carry rails and the strong restorer
     - 3
     - 556 s

The arcs check runs 570 items, 215 of them on dapper_maj3_1. The faults line is past its plan, and it is the
first to be cut back before anything else is added. In that run the strong restorer fault ran the margin bench
with a restore cell of fifteen 0.84 um fingers a side on every carry and P node, and its DCVS slice went on
bisecting after the carry slices had failed. The fault now widens the keeper instead, and the bench drops each of
its three circuits once that circuit's slices are decided. In `signoff run signoff/dapper.toml --only faults`
on a clone of commit 2f87dda with that change, under `taskset -c 2,3,4`, the faulted run took 46 s and the group
464 s, most of it in signoff's clean runs of the logic group (375 s) and the spec group (405 s), which ran side by
side. The run of commit edcf3ca, whose bench ran the P and DCVS slices with up to four edges in one copy and a
step limit of 0.02 ns, took 3477 s in all, with 1724 s in the spec group and 1241 s in the faults group.

3. Generator run time
=====================

The table below gives each cell's generation time, with its area, from one run of `python -m dapper.generate` a
cell under `taskset` on one core while other work shared the machine, for the generator of commit ed6c03e and
that of commit 411fdb2. The earlier generator assigned each net one li1 trunk on a channel track, and it found no
assignment for dapper_maj3_1 with trees of W 0.84 um after trying every width and order it allows. The areas of
the three earlier cells are unchanged. Ordering dapper_maj3_1 by CP-SAT takes about 45 s of its 54 s, and the
router then takes 20 rounds.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Cell
     - Commit ed6c03e
     - Commit 411fdb2
     - Area, both
   * - dapper_xor2_1
     - 1.91 s
     - 1.48 s
     - 2.76 by 2.72 um
   * - dapper_restore_1
     - 1.43 s
     - 1.12 s
     - 3.68 by 2.72 um
   * - dapper_carry_pass_1
     - 2.35 s
     - 1.48 s
     - 3.68 by 2.72 um
   * - dapper_maj3_1
     - no layout, stopped after 437 s
     - 54.09 s
     - 12.88 by 2.72 um, new

4. Steps not built yet
======================

The reference flow has no measurement yet, and its planned 4 minutes stand until it lands.
