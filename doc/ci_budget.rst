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
`.ci/run` on a clean clone of commit 1c9dd6f, with an empty HOME and every step under `taskset -c 0,1`, read from
the times at which each step wrote its last file. A sizing bench ran on a third core during the run. The run took
1767 s, about 29 minutes. The last run before it, of commit afb8c44 with other work on the other cores, took
965 s, and every step that both runs share took about twice as long in this one, signoff's logic and arcs
checks among them, whose work did not change.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Planned minutes
     - Measured
   * - Python venv and pip packages
     - 2
     - 35 s
   * - Generate nine cells' layouts and LEF, stream GDS with Magic
     - 2
     - 223 s
   * - Extract nine cells, characterise them at two corners, write Verilog models
     - 6
     - 344 s
   * - Tile and route the block of four bit rows, with its antenna check
     - 3
     - 9 s
   * - Pass resistance study, keeper capacitance and the kit full adder's extraction, which the second
       simulations read
     - none
     - 48 s
   * - pytest
     - 2
     - 82 s
   * - signoff whole
     - 4, 8, 18 and 3
     - 867 s
   * - Second simulations
     - none
     - 159 s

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
     - 71 s
   * - Logic and arcs of nine cells
     - 8
     - 734 s and 436 s
   * - Swing and restorer margin benches, with 30 mismatch samples at tt
     - 18
     - 734 s
   * - Faults, the swapped carry rails and the strong restorer
     - 3
     - 127 s

The arcs check runs 666 items, and the keeper's logic and arcs are stood in for by the margin bench. In this run
the generate line stands at nearly twice its 2 minutes and the logic line past its 8 minutes, while the whole
stays within half of the 60-minute limit. The second simulations grew from 24 s to 159 s with the operand,
majority and DCVS margin decks, the sizing bench's bit row and the two ripples of the kit full adder, of which
the ripples take about a minute alone. The faults line was 556 s in the run of commit 411fdb2, when
the strong restorer fault ran the margin bench with a restore cell of fifteen 0.84 um fingers a side on every
carry and P node and its DCVS slice went on bisecting after the carry slices had failed. The fault now widens the
keeper instead, and the bench drops each of its three circuits once that circuit's slices are decided. The run of
commit edcf3ca, whose bench ran the P and DCVS slices with up to four edges in one copy and a step limit of
0.02 ns, took 3477 s in all, with 1724 s in the spec group and 1241 s in the faults group.

3. Generator run time
=====================

The table below gives each cell's generation time, with its area, from one run of `python -m dapper.layout.generate` a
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

The three cells of release 2 and the router's single contact check came later. Three runs of each cell on one
core, with the contact check of commit a568450 but before its strap and stub test was added, took 7.5 to 10.7 s
for dapper_to_dual_1, about 1 s each for dapper_keeper_1 and dapper_tap_1, and 29.5 to 34.0 s for dapper_maj3_1.
dapper_to_dual_1 is 2.76 by 2.72 um and dapper_keeper_1 1.84 by 2.72 um, and dapper_tap_1, which the tap writer
draws without the placer, is 0.92 by 2.72 um.

dapper_to_single_1 came after them. Three runs of its generator on one core, on commit e499f69 with the cell
added, took 0.94 to 1.00 s, and the cell is 2.76 by 2.72 um.

Once the carry pins were put on the template's carry column, three runs of each cell on one core took 62.0, 63.6
and 67.7 s for dapper_carry_buf_1 and 1.1 to 1.3 s for dapper_carry_pass_1. The first two device orders of
dapper_carry_buf_1 do not route with its pins on the carry column, and the router spends most of that time on them
before the third order routes in 21 rounds. Both cells are 3.68 by 2.72 um.

4. Steps not built yet
======================

The reference flow has no measurement yet, and its planned 4 minutes stand until it lands.
