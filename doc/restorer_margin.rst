=====================
Restorer ratio margin
=====================

1. Design
=========

A keeper, dapper_keeper_1, is the cross-coupled pfet_01v8 pair alone. It holds a pass node pair at full rail, and
the pass network must pull one node of the pair down against the pfet that still holds it high. Every P node and
every carry node but the first carries a keeper. The margin bench measures how far both keeper pfets could be
widened before a falling node no longer reaches 0.02 V within one addition's window, which is 5 ns at tt and
10 ns at ss and at any other section run at 1.6 V. The margin is the first failing keeper width over the drawn
width. A margin of 1 means that the drawn keeper already fails, and a sweep that finds no failing width up to 64
times the drawn width fails the bench. The cross-coupled loads of the DCVS majority gate dapper_maj3_1 are judged
the same way against its two nfet trees.

The bench is dapper/margin.py, which signoff runs as the command bench restorer once for each corner and mismatch
sample, on the extracted netlists of dapper_xor2_1, dapper_restore_1, dapper_carry_pass_1, dapper_maj3_1,
dapper_keeper_1 and dapper_to_dual_1. It stops with an error, before any simulation, where the netlist lacks any
of these cells. Beside each pfet of the keeper under test it places a bank of parallel fingers, each a copy of
the drawn device of 0.42 um by 0.15 um with its drawn diffusion areas, and it bisects the number of fingers. The
keeper width therefore moves from the drawn width to 64 times it in steps of one drawn width, with no finger wider
than 1 um.

One ngspice, loaded as a shared library, runs the bench. The slices of section 2 form three circuits, the P
slice, the three carry cases and the DCVS slice, which ngspice reads and bisects one after the other. Within a
circuit the slices are bisected in step. Each round sets the finger counts with alterparam and reset and runs
one transient, and a circuit is dropped as soon as every slice in it is decided. A circuit whose keepers fail at
the drawn width therefore costs one transient. ngspice starts the mismatch draws of every circuit that it reads
from the same seed, so cases in separate circuits would share their draws. The three carry cases, whose least is
one figure, therefore share one circuit, and no figure combines the P, carry and DCVS circuits. A run keeps its
mismatch sample across reset. At the drawn width each bank holds a
millionth of a finger, because ngspice cannot solve a device with m = 0.

Each node under test is read one window after the edge of the ideal source that starts its path. Every copy in a
slice has at most two edges, two windows apart, and the copies switch at the same times, so each transient ends
one window and one lead time after the second edge. The transient's step is limited to 0.05 ns. Runs of the bench
on the extracted netlists of commit edcf3ca at tt and ss gave the same margins with a limit of 0.05 ns as with
0.02 ns in about half the time, with levels at the drawn width a few uV apart, while at 0.1 ns the P margin at tt
moved from 49 to 50. An edge that follows a failed edge in the same slice is not judged, since the slice then
starts from the wrong state. The bench stops with an error on any ngspice error, on a missing or malformed
vector, and on an edge that holds at a wider keeper than one at which it failed.

2. Slices and drivers
=====================

Each keeper is driven through the pull-down path that it sees in the macro, from the cells that drive it there,
as the table below shows. Every operand and the carry in enter through a dapper_to_dual_1 whose input comes
from an ideal source. Only the keeper under test carries the extra fingers, and every other keeper keeps its
drawn size.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Slice
     - Path to the node under test
     - Edges judged
   * - P
     - Two copies of one dapper_xor2_1 whose outputs carry the P keeper under test, each with converters on A and
       B. In the first copy A switches with B low, and in the second B switches with A high.
     - Data edges in the first copy and gate edges with the source already low in the second, each once on X
       and once on X_N
   * - Carry, buffer
     - The carry buffer's stand-in drives CI of the first of four dapper_carry_pass_1 stages with P high and G
       held low. Each stage's output node carries its own dapper_keeper_1, and the last node's is under test.
     - The segment's carry falls, then its complement falls
   * - Carry, operand
     - A converter drives G of the first stage, which has P low and CI held high. The other three stages
       propagate, and each stage's output node carries its own keeper. The same converter drives an XOR2 with its
       P keeper, whose second operand follows the first so that P stays low.
     - The segment's carry falls, then its complement falls
   * - Carry, majority
     - The bit-0 dapper_maj3_1 drives CI of the first of four propagating stages. The gate drives this first
       carry node full rail, and the node has no keeper. Converters hold A high and the carry in low, and a third
       switches B, so one path of each tree switches the gate.
     - The segment's carry falls, then its complement falls
   * - DCVS, maj3
     - Three copies of dapper_maj3_1 alone, with each input driven by a converter. Each copy carries a bank beside
       each of its cross-coupled loads.
     - Each of the six tree paths pulls its inner node down once

The carry buffer dapper_carry_buf_1 is not built yet. Its stand-in is a dapper_restore_1 fed from ideal
complementary sources, whose minimum-size output inverters give full-rail complementary outputs from VPWR and
VGND as the buffer will. The bench reports the least of the three carry cases as restorer.carry_margin, and each
case under its own name, as carry_chain_margin, carry_operand_margin and carry_majority_margin.

The loads of the majority gate lie inside the cell, so the bench writes a copy of the cell's subcircuit from the
netlist it is given, with a bank of fingers beside each load inside the copy and the two inner nodes added as
ports after the cell's own, which keep their declared order. A single parameter of the copy sets the finger count
of both banks. Magic renames inner nets, so the bench finds the loads by their structure and not by the names Y
and Y_N. It takes the one pair of pfets in which each joins VPWR to an inner node and takes the other's node as
its gate, with any fingers in parallel, and it stops with an error where it finds no such pair or more than one,
or where the two sides differ in size. The inner node that the nfets gated by A, B and C pull down is the one
that the true tree discharges, and the other is the complement tree's. The output inverters' pfets are not
mistaken for loads, because no pfet is gated by the output that they drive. The keeper's pair is found the same
way, as the pfets that join VPWR to A or A_N and take the other pin as gate.

The table below gives the input states of the three copies. Each copy starts from the state in the first row and
steps to the next row at each edge, two windows apart. Each step turns on one path of one tree alone and turns
the other tree off, and the two trees take turns, so the node under test was held high by its load before the
edge. The node is judged by the restorer's own criterion.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 10 20 10 20

   * - Edge
     - Copy 1, A B C
     - Copy 1, path
     - Copy 2, A B C
     - Copy 2, path
     - Copy 3, A B C
     - Copy 3, path
   * - Start
     - 0 0 0
     - Complement tree on
     - 1 1 1
     - True tree on
     - 0 0 0
     - Complement tree on
   * - First
     - 1 1 0
     - True tree A.B
     - 0 1 0
     - Complement tree C_N.A_N
     - 1 0 1
     - True tree C.A
   * - Second
     - 0 0 1
     - Complement tree A_N.B_N
     - 0 1 1
     - True tree C.B
     - 1 0 0
     - Complement tree C_N.B_N

A load fights harder than a keeper of the same width. The pass network drives the far side of a keeper to within
a threshold of VPWR, so the keeper pfet that fights the falling node has little gate drive. The far node of a
load is the other inner node, which is still low when the tree starts to pull, so the load fights with its gate
at VGND until the far node rises.

The six paths are split over three copies so that the slice needs no longer a transient than the carry slices. The
bench reports the slice's margin as dcvs_maj3_margin and the least margin over the DCVS gates as
restorer.dcvs_margin, which is the same figure while dapper_maj3_1 is the only DCVS gate. It also prints the
drawn width of one load as dcvs_load_width_um, the failing width as dcvs_fail_width_um and the highest node
level at the drawn width as dcvs_drawn_level_v.

Parts of the macro are not in the slices yet. The segment ends in a keeper and not in the carry buffer, so the
buffer's own keeper pair has no margin, and the buffer itself is a stand-in. The sum XOR3 does not load the
operand or the kept carry, and the majority gates of the DCVS slice drive no load.

3. Runs
=======

Every figure in sections 4 to 6 comes from a clone of commit 2f87dda with the change that brought in this form
of the bench, built with `make all` and run under `taskset -c 2,3,4` while other work ran on the machine's other
cores. The figures at the sign-off corners and under mismatch come from `signoff run signoff/dapper.toml --only
spec`, and each is read from the bench's printed lines in that run's logs. The figures at fs come from
`make study-fs` in the same clone. The figures of section 7 with restore cells come from the run that this
document gave before, `signoff run signoff/dapper.toml` as the sign-off step of `.ci/run` on a clean clone of
commit 411fdb2 and `make study-fs` on the same commit.

The keeper was then redrawn with its poly contacts one level higher, in commit a568450. The sign-off step of
`.ci/run` on a clean clone of that commit, under `taskset -c 0,1`, gave the same margin in every case at both
corners, and the same least margins under mismatch in the same samples. `make study-fs` in that clone gave the
same margins at fs. The node levels at the drawn width moved by a few microvolts, the P node at tt to 84.7 uV.

4. Sign-off corners
===================

The table below gives the bench's figures at both sign-off corners with no mismatch. Every margin row is met.
The majority gate's path gives the least carry margin at tt, one drawn width below the buffer and operand cases,
and the three cases tie at ss. At tt a hand-written deck of its own gives the same failing ratio for the P slice
and the buffer case, as the document Second simulations gives in its section on the restorer margin.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Bound
   * - Addition window
     - 5 ns
     - 10 ns
     -
   * - p_margin
     - 50
     - 32
     - at least 2.0
   * - P keeper failing width
     - 21.00 um
     - 13.44 um
     -
   * - P node level at the drawn width
     - 80.3 uV
     - 29.7 uV
     -
   * - Carry margin, buffer case
     - 27
     - 16
     -
   * - Carry margin, operand case
     - 27
     - 16
     -
   * - Carry margin, majority case
     - 26
     - 16
     -
   * - carry_margin
     - 26
     - 16
     - at least 2.0
   * - Carry keeper failing width
     - 10.92 um
     - 6.72 um
     -
   * - Carry node level at the drawn width
     - 101 uV
     - 16.9 uV
     -
   * - dcvs_margin, the loads of dapper_maj3_1
     - 4
     - 4
     - at least 2.0
   * - Load failing width
     - 1.68 um
     - 1.68 um
     -
   * - Inner node level at the drawn width
     - 19.1 uV
     - 7.2 uV
     -

5. Mismatch
===========

The table below summarises the 30 mismatch samples at tt_025C_1v80. Every mismatch row is met, with a least P
margin of 24 in sample 2 (a failing width of 10.08 um), a least carry margin of 12 in sample 5 (5.04 um), set by
the majority case, and a DCVS load margin of 4 in every sample.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Least
     - Median
     - Mean
     - Std dev
     - Greatest
     - Bound
   * - p_margin
     - 24
     - 40.5
     - 40.2
     - 8.8
     - 56
     - at least 1.5
   * - Carry margin, buffer case
     - 14
     - 25.5
     - 25.2
     - 6.0
     - 37
     -
   * - Carry margin, operand case
     - 16
     - 24
     - 23.8
     - 4.3
     - 32
     -
   * - Carry margin, majority case
     - 12
     - 21.5
     - 20.9
     - 4.5
     - 32
     -
   * - carry_margin
     - 12
     - 19
     - 19.0
     - 3.3
     - 25
     - at least 1.5
   * - dcvs_margin
     - 4
     - 4
     - 4.0
     - 0.0
     - 4
     - at least 1.5

The majority case alone gave the least carry margin in 15 samples, the buffer case in 8 and the operand case in
5, and in the other 2 the operand and majority cases tied, so no one driver bounds the carry keeper. The medians
lie below the margins without mismatch, 40.5 against 50 for P and 19 against 26 for the carry. The DCVS load
margin does not move with mismatch at the resolution of one drawn width, because the loads fail between three
and four times their width in every sample. The greatest P margin, 56 in sample 17, lies eight drawn widths below
the top of the sweep. A sample whose margin passed 64 would fail the bench although its margin is then larger.

6. Slow nfet and fast pfet
==========================

The table below gives the bench's figures in the kit's section fs at 1.6 V and 100 C, with the 10 ns window,
against the project's bound of 1.5 there. Every margin meets the bound. The section lowers the P margin from 32
at ss to 19 and the carry margin from 16 to 8, while the DCVS load margin rises from 4 to 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fs, 1.6 V, 100 C
     - ss_100C_1v60
     - Bound at fs
   * - p_margin
     - 19
     - 32
     - at least 1.5
   * - P keeper failing width
     - 7.98 um
     - 13.44 um
     -
   * - P node level at the drawn width
     - 146 uV
     - 29.7 uV
     -
   * - Carry margin, buffer case
     - 8
     - 16
     -
   * - Carry margin, operand case
     - 8
     - 16
     -
   * - Carry margin, majority case
     - 8
     - 16
     -
   * - carry_margin
     - 8
     - 16
     - at least 1.5
   * - Carry keeper failing width
     - 3.36 um
     - 6.72 um
     -
   * - Carry node level at the drawn width
     - 0.49 mV
     - 16.9 uV
     -
   * - dcvs_margin
     - 5
     - 4
     - at least 1.5
   * - Load failing width
     - 2.10 um
     - 1.68 um
     -

The same run gave the saturation currents of one nfet_01v8 and one pfet_01v8 of 1 um by 0.15 um at
Vgs = Vds = 1.8 V and 25 C, from benches/saturation.sp, in three sections of the kit's library, as the table
below shows. The section named fs has the slower nfet and the faster pfet against tt, and sf the reverse, so fs is
the corner where the pull-down is weakest against the keeper.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Section
     - nfet_01v8
     - pfet_01v8
     - Ratio
   * - tt
     - 476.9 uA/um
     - 183.0 uA/um
     - 2.61
   * - fs
     - 438.9 uA/um
     - 206.9 uA/um
     - 2.12
   * - sf
     - 515.2 uA/um
     - 158.5 uA/um
     - 3.25

7. Keepers in place of restore cells
====================================

Before this form of the bench, every kept node carried a dapper_restore_1, whose restorer pair is the same
0.42 um by 0.15 um pair as the keeper's and whose two output inverters also loaded the node, and every operand
came from a restore cell on ideal complementary sources. Now every P node and every carry node but the first
carries dapper_keeper_1, the bisected pair is the keeper's, and every operand and carry in comes from
dapper_to_dual_1 on one ideal source. Only the carry buffer is still a stand-in. The slices split into three
circuits at the same time, and the keeper and the converter joined the cells that the bench requires.

The table below sets the figures of the two forms side by side. Every margin rose or held, by one or two drawn
widths, and the least under mismatch stayed at 12.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Restore cells, 411fdb2
     - Keepers, section 3
     - Corner
   * - p_margin
     - 49
     - 50
     - tt
   * - carry_margin
     - 24
     - 26
     - tt
   * - p_margin
     - 31
     - 32
     - ss
   * - carry_margin
     - 14
     - 16
     - ss
   * - p_margin
     - 17
     - 19
     - fs
   * - carry_margin
     - 7
     - 8
     - fs
   * - Least p_margin under mismatch
     - 23
     - 24
     - tt
   * - Least carry_margin under mismatch
     - 12
     - 12
     - tt
   * - dcvs_margin
     - 4
     - 4
     - tt and ss

The samples of the two forms are not compared one by one, because the changed circuits take their mismatch
draws in another order.

8. Against the reference notes
==============================

The reference notes, Basic Characteristics of Transmission Gates, advise in their section on level restoration
of NMOS transmission gates that the restorer pfet must not be too large or the circuit fails to work. They draw
it at minimum size, which adds the least drain capacitance, and say that behind many series pass stages it may
even be drawn with W/L below 1.

Dapper draws both keeper pfets at the kit's minimum width of 0.42 um and the template's length of 0.15 um. The
bench bears out the first point, since every slice fails once its keeper is widened far enough. It agrees with
the last point in direction, since without mismatch the carry keeper behind four series pass devices fails at
about half the width of the P keeper behind one, or less, at every corner. The least margins found, 8 at fs and
12 under mismatch at tt, leave the drawn keeper far from its limit, so the present slices give no reason for a
weaker keeper. In this kit a pfet with W/L below 1 would need a channel longer than 0.42 um, because the width
cannot go below 0.42 um.

9. Run time
===========

With two corners and 30 mismatch samples, the bench ran 32 times. In the run of section 3 signoff's spec group,
which also holds the swing bench, took 138 s on three cores. An earlier run of the same change with all five
slices in one circuit took 222 s for the group on the same cores. The deliberate fault strong_restorer widens
both keeper pfets to 13.65 um, 1.25 times the carry failing width at tt, in 21 fingers of 0.65 um. Its
simulation of the row carry_restorer_margin at both corners took 46 s in
`signoff run signoff/dapper.toml --only faults` in the same clone, against 295 s with the one-circuit bench,
whose P and DCVS slices went on bisecting with every faulted keeper in the circuit. The whole faults group took
464 s, of which signoff's clean runs of the logic and spec groups took 375 s and 405 s side by side.
