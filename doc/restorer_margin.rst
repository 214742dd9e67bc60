=====================
Restorer ratio margin
=====================

1. Design
=========

A restore cell's cross-coupled pfet_01v8 pair holds a pass node high, and the pass network must pull the node
down against it. The margin bench measures how far the restorer pfets could be widened before a falling node no
longer reaches 0.02 V within one addition's window, which is 5 ns at tt and 10 ns at ss and at any other section
run at 1.6 V. The margin is the first failing restorer width over the drawn width. A margin of 1 means that the
drawn restorer already fails, and a sweep that finds no failing width up to 64 times the drawn width fails the
bench. The cross-coupled loads of the DCVS majority gate dapper_maj3_1 are judged the same way against its two
nfet trees.

The bench is dapper/margin.py, which signoff runs as the command bench restorer once for each corner and mismatch
sample, on the extracted netlists of dapper_xor2_1, dapper_restore_1, dapper_carry_pass_1 and dapper_maj3_1. It
stops with an error where the netlist holds no dapper_maj3_1. Beside each restorer pfet of the restore cell
under test it places a bank of parallel fingers, each a copy of the drawn device of 0.42 um by 0.15 um with its
drawn diffusion areas, and it bisects the number of fingers. The restorer width therefore moves from the drawn
width to 64 times it in steps of one drawn width, with no finger wider than 1 um.

One ngspice, loaded as a shared library, holds all five slices of section 2 in one circuit for the whole run,
so the kit's models are read once. The five bisections run in step. Each round sets the finger counts with
alterparam and reset and runs one transient. A run keeps its mismatch sample across reset. At the drawn width
each bank holds a millionth of a finger, because ngspice cannot solve a device with m = 0.

Each node under test is read one window after the edge of the ideal source that starts its path. Every copy in a
slice has at most two edges, two windows apart, and the copies switch at the same times, so each transient ends
one window and one lead time after the second edge. The transient's step is limited to 0.05 ns. Runs of the bench
on the extracted netlists of commit edcf3ca at tt and ss gave the same margins with a limit of 0.05 ns as with
0.02 ns in about half the time, with levels at the drawn width a few uV apart, while at 0.1 ns the P margin at tt
moved from 49 to 50. An edge that follows a failed edge in the same slice is not judged, since the slice then
starts from the wrong state. The
bench stops with an error on any ngspice error, on a missing or malformed vector, and on an edge that holds at a
wider restorer than one at which it failed.

2. Slices and stand-ins
=======================

Each restore cell is driven through the pull-down path that it sees in the macro, as the table below shows.
Only the restore cell under test carries the extra fingers, and every other restore cell keeps its drawn size.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Slice
     - Path to the node under test
     - Edges judged
   * - P
     - Two copies of one dapper_xor2_1 whose outputs carry the P restore cell under test, each with converter
       stand-ins on A and B. In the first copy A switches with B low, and in the second B switches with A high.
     - Data edges in the first copy and gate edges with the source already low in the second, each once on X
       and once on X_N
   * - Carry, buffer
     - A carry buffer stand-in drives CI of the first of four dapper_carry_pass_1 stages with P high and G held
       low. Each carry node carries its own dapper_restore_1, and the last node's is under test.
     - The segment's carry falls, then its complement falls
   * - Carry, operand
     - A converter stand-in drives G of the first stage, which has P low and CI held high. The other three
       stages propagate, and each carry node carries its own dapper_restore_1. The same operand drives an
       XOR2 with its restore cell, whose second operand follows the first so that P stays low.
     - The segment's carry falls, then its complement falls
   * - Carry, majority
     - The bit-0 dapper_maj3_1 drives CI of the first of four propagating stages, as the carry buffer stand-in
       does in the buffer case. Stand-ins hold A high and the carry in low, and a third switches B, so one
       path of each tree switches the gate.
     - The segment's carry falls, then its complement falls
   * - DCVS, maj3
     - Three copies of dapper_maj3_1 alone, with each input driven by a stand-in. Each copy carries a bank beside
       each of its cross-coupled loads.
     - Each of the six tree paths pulls its inner node down once

The converter dapper_to_dual_1 and the carry buffer dapper_carry_buf_1 are not built yet. Each stand-in is a
dapper_restore_1 fed from ideal complementary sources, whose output inverters give full-rail complementary
outputs from VPWR and VGND as the real cells will. Its inverters are of minimum size. The bench reports the
least of the three carry cases as restorer.carry_margin, and each case under its own name, as
carry_chain_margin, carry_operand_margin and carry_majority_margin.

The loads of the majority gate lie inside the cell, so the bench writes a copy of the cell's subcircuit from the
netlist it is given, with a bank of fingers beside each load inside the copy and the two inner nodes added as
ports after the cell's own, which keep their declared order. A single parameter of the copy sets the finger count
of both banks. Magic renames inner nets, so the bench finds the loads by their structure and not by the names Y
and Y_N. It takes the one pair of pfets in which each joins VPWR to an inner node and takes the other's node as
its gate, with any fingers in parallel, and it stops with an error where it finds no such pair or more than one,
or where the two sides differ in size. The inner node that the nfets gated by A, B and C pull down is the one
that the true tree discharges, and the other is the complement tree's. The output inverters' pfets are not
mistaken for loads, because no pfet is gated by the output that they drive.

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

A load fights harder than a restorer of the same width. The pass network drives the far side of a restorer to
within a threshold of VPWR, so the restorer that fights the falling node has little gate drive. The far node of a
load is the other inner node, which is still low when the tree starts to pull, so the load fights with its gate
at VGND until the far node rises.

The six paths are split over three copies so that the slice needs no longer a transient than the carry slices. The
bench reports the slice's margin as dcvs_maj3_margin and the least margin over the DCVS gates as
restorer.dcvs_margin, which is the same figure while dapper_maj3_1 is the only DCVS gate. It also prints the
drawn width of one load as dcvs_load_width_um, the failing width as dcvs_fail_width_um and the highest node
level at the drawn width as dcvs_drawn_level_v.

Parts of the macro are not in the slices yet. The segment ends in a restore cell and not in the carry buffer, so
the buffer's own restorer pair has no margin. The sum XOR3 does not load the operand or the restored carry, the
majority gates of the DCVS slice drive no load, and the restore cells' outputs are left open.

3. Runs
=======

The figures at the sign-off corners and under mismatch come from `signoff run signoff/dapper.toml`, the sign-off
step of `make test`, which `.ci/run` ran on a clean clone of commit 411fdb2 under `taskset -c 2,3` with an empty
HOME. Each figure is read from the bench's printed lines in that run's logs. The figures at fs and the saturation
currents come from `make study-fs`, run in a clean tree of the same commit.

4. Sign-off corners
===================

The table below gives the bench's figures at both sign-off corners with no mismatch. Every margin row is met.
The majority gate's path gives the least carry margin at both corners, one drawn width below the buffer and
operand cases. At tt a hand-written deck of its own gives the same failing ratio for the P slice and the buffer
case, as the document Second simulations gives in its section on the restorer margin.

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
     - 49
     - 31
     - at least 2.0
   * - P restorer failing width
     - 20.58 um
     - 13.02 um
     -
   * - P node level at the drawn width
     - 3.6 uV
     - 10.8 uV
     -
   * - Carry margin, buffer case
     - 25
     - 15
     -
   * - Carry margin, operand case
     - 25
     - 15
     -
   * - Carry margin, majority case
     - 24
     - 14
     -
   * - carry_margin
     - 24
     - 14
     - at least 2.0
   * - Carry restorer failing width
     - 10.08 um
     - 5.88 um
     -
   * - Carry node level at the drawn width
     - 5.2 uV
     - 7.6 uV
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
     - 5.4 uV
     - 4.5 uV
     -

5. Mismatch
===========

The table below summarises the 30 mismatch samples at tt_025C_1v80. Every mismatch row is met, with a least P
margin of 23 in sample 29 (a failing width of 9.66 um), a least carry margin of 12 in samples 4 and 10
(5.04 um), and a DCVS load margin of 4 in every sample.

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
     - 23
     - 37
     - 38.5
     - 7.4
     - 55
     - at least 1.5
   * - Carry margin, buffer case
     - 15
     - 23.5
     - 22.8
     - 4.6
     - 32
     -
   * - Carry margin, operand case
     - 15
     - 22
     - 22.6
     - 4.3
     - 32
     -
   * - Carry margin, majority case
     - 12
     - 21.5
     - 21.4
     - 4.5
     - 28
     -
   * - carry_margin
     - 12
     - 19
     - 18.6
     - 3.2
     - 25
     - at least 1.5
   * - dcvs_margin
     - 4
     - 4
     - 4.0
     - 0.0
     - 4
     - at least 1.5

The majority case alone gave the least carry margin in 10 samples, the operand case in 9 and the buffer case in
8, and in the other 3 two or more cases tied, so no one driver bounds the carry restorer. The medians lie below the
margins without mismatch, 37 against 49 for P and 19 against 24 for the carry. The DCVS load margin does not
move with mismatch at the resolution of one drawn width, because the loads fail between three and four times
their width in every sample. The greatest P margin, 55 in sample 17, lies nine drawn widths below the top of the
sweep. A sample whose margin passed 64 would fail the bench although its margin is then larger.

6. Slow nfet and fast pfet
==========================

The table below gives the bench's figures in the kit's section fs at 1.6 V and 100 C, with the 10 ns window,
against the project's bound of 1.5 there. Every margin meets the bound. The section lowers the P margin from 31
at ss to 17 and the carry margin from 14 to 7, while the DCVS load margin rises from 4 to 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fs, 1.6 V, 100 C
     - ss_100C_1v60
     - Bound at fs
   * - p_margin
     - 17
     - 31
     - at least 1.5
   * - P restorer failing width
     - 7.14 um
     - 13.02 um
     -
   * - P node level at the drawn width
     - 87 uV
     - 10.8 uV
     -
   * - Carry margin, buffer case
     - 7
     - 15
     -
   * - Carry margin, operand case
     - 7
     - 15
     -
   * - Carry margin, majority case
     - 7
     - 14
     -
   * - carry_margin
     - 7
     - 14
     - at least 1.5
   * - Carry restorer failing width
     - 2.94 um
     - 5.88 um
     -
   * - Carry node level at the drawn width
     - 0.45 mV
     - 7.6 uV
     -
   * - dcvs_margin
     - 5
     - 4
     - at least 1.5
   * - Load failing width
     - 2.10 um
     - 1.68 um
     -

7. Saturation currents
======================

The table below gives the saturation current of one nfet_01v8 and one pfet_01v8 of 1 um by 0.15 um at
Vgs = Vds = 1.8 V and 25 C in three sections of the kit's library, from benches/saturation.sp. The section
named fs has the slower nfet and the faster pfet against tt, and sf the reverse, so fs is the corner where the
pull-down is weakest against the restorer.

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

8. Against the reference notes
==============================

The reference notes, Basic Characteristics of Transmission Gates, advise in their section on level restoration
of NMOS transmission gates that the restorer pfet must not be too large or the circuit fails to work. They draw
it at minimum size, which adds the least drain capacitance, and say that behind many series pass stages it may
even be drawn with W/L below 1.

Dapper draws both restorer pfets at the kit's minimum width of 0.42 um and the template's length of 0.15 um. The
bench bears out the first point, since every slice fails once its restorer is widened far enough. It agrees with
the last point in direction, since without mismatch the carry restorer behind four series pass devices fails at
half the width of the P restorer behind one, or less, at every corner. The least margins found, 7 at fs and 12
under mismatch at tt, leave the drawn restorer far from its limit, so the present slices give no reason for a
weaker restorer. In this kit a restorer with W/L below 1 would need a channel longer than 0.42 um, because the
width cannot go below 0.42 um.

9. Run time
===========

With two corners and 30 mismatch samples, the bench ran 32 times. In the run of section 3 signoff's spec group,
which also holds the swing bench, took 658 s on two cores, while other work ran on the machine's other cores. The
same group took 1724 s in a run of commit edcf3ca, whose bench ran the P slice with four edges and the DCVS
slice with three in one copy each, under a step limit of 0.02 ns.
