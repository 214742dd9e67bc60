=====================
Restorer ratio margin
=====================

1. Design
=========

A keeper, dapper_keeper_1, is the cross-coupled pfet_01v8 pair alone. It holds a pass node pair at full rail, and
the pass network must pull one node of the pair down against the pfet that still holds it high. The carry
buffer dapper_carry_buf_1 holds the last node of a carry segment with a pair of its own before its two output
inverters drive the next segment. The margin bench measures how far both pfets of a pair could be widened before
a falling node no longer reaches 0.02 V within one addition's window at the corner, which section 2 gives. The
margin is the first failing width over the drawn width. A margin of 1 means that the drawn pair already fails.
The cross-coupled loads of the DCVS majority gate dapper_maj3_1 are judged the same way against its two nfet
trees.

The bench is dapper/studies/margin.py, which signoff runs as the command bench restorer once for each corner and mismatch
sample, on the extracted netlists of dapper_xor2_1, dapper_carry_pass_1, dapper_maj3_1, dapper_keeper_1,
dapper_to_dual_1 and dapper_carry_buf_1. It stops with an error, before any simulation, where the netlist lacks
any of these cells or where no window is given for the corner. Beside each pfet of the pair under test it places
a bank of parallel fingers, each a copy of the drawn device of 0.42 um by 0.15 um with its drawn diffusion areas,
and it bisects the number of fingers. No finger is wider than 1 um.

The bisection first runs the drawn width and 64 times it. Where 64 times the drawn width still passes, the top
of the range doubles, to 128, 256, 512 and at most 1024 times the drawn width, so the bench reports a margin past
64 where one exists. A sweep that finds no failing width up to 1024 times the drawn width fails the bench. The
count of four doublings is a constant of the bench, and no limit of time enters the search.

One ngspice, loaded as a shared library, runs the bench. The slices of section 3 form three circuits, the P
slice, the six carry cases and the DCVS slice, which ngspice reads and bisects one after the other. Within a
circuit the slices are bisected in step. Each round sets the finger counts with alterparam and reset and runs
one transient, and a circuit is dropped as soon as every slice in it is decided. A circuit whose pairs fail at
the drawn width therefore costs one transient. ngspice starts the mismatch draws of every circuit that it reads
from the same seed, so cases in separate circuits would share their draws. The six carry cases, whose least is
one figure, therefore share one circuit, and no figure combines the P, carry and DCVS circuits. A run keeps its
mismatch sample across reset. At the drawn width each bank holds a millionth of a finger, because ngspice cannot
solve a device with m = 0.

Each node under test is read one window after the edge of the ideal source that starts its path. Every copy in a
slice has at most two edges, two windows apart, and the copies switch at the same times, so each transient ends
one window and one lead time after the second edge. The transient's step is limited to 0.05 ns. Runs of the bench
on the extracted netlists of commit edcf3ca at tt and ss gave the same margins with a limit of 0.05 ns as with
0.02 ns in about half the time, with levels at the drawn width a few uV apart, while at 0.1 ns the P margin at tt
moved from 49 to 50. An edge that follows a failed edge in the same slice is not judged, since the slice then
starts from the wrong state. The bench stops with an error on any ngspice error, on a missing or malformed
vector, and on an edge that holds at a wider pair than one at which it failed.

2. Addition windows
===================

The window is the time that the vector bench allows one addition at a corner. The plan fixes it at 5 ns at
tt_025C_1v80 and 10 ns at ss_100C_1v60. Every other corner of the kit's Liberty for sky130_fd_sc_hd scales the
slow corner's 10 ns by the kit full adder's carry delay there against ss_100C_1v60, rounds the result up to a
whole ns and takes at least 5 ns. The carry delay is that of one stage deep in a ripple of
sky130_fd_sc_hd__fa_1 from CIN to COUT, as the mean of its rise and fall delay. The stage is loaded with the
capacitance of the next stage's CIN, and its input slew is the stage's own output transition on the same edge,
which settles within a few stages. The rule gives both of the plan's values by itself, since the tt delay is 0.46
times the slow corner's.

The table below gives the carry delay and the window of each corner. dapper/studies/windows.py computes both from the
kit's Liberty files and holds the windows with the delays beside them. The test of the rule runs it
on the kit and fails where the table differs. The bench looks the window up by process section, supply and
temperature, and it fails on any other corner. The kit gives no Liberty for its skewed sections fs and sf, so
each takes the window of ss at the same supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Carry delay
     - Window
   * - ff_n40C_1v56
     - 250.8 ps
     - 5 ns
   * - ff_n40C_1v65
     - 218.9 ps
     - 5 ns
   * - ff_100C_1v65
     - 206.9 ps
     - 5 ns
   * - ff_n40C_1v76
     - 190.5 ps
     - 5 ns
   * - ff_n40C_1v95
     - 158.0 ps
     - 5 ns
   * - ff_100C_1v95
     - 163.5 ps
     - 5 ns
   * - ss_n40C_1v28
     - 2284.3 ps
     - 39 ns
   * - ss_n40C_1v35
     - 1565.9 ps
     - 27 ns
   * - ss_n40C_1v40
     - 1252.6 ps
     - 22 ns
   * - ss_100C_1v40
     - 892.5 ps
     - 16 ns
   * - ss_n40C_1v44
     - 1067.4 ps
     - 18 ns
   * - ss_n40C_1v60
     - 658.1 ps
     - 12 ns
   * - ss_100C_1v60
     - 594.4 ps
     - 10 ns
   * - ss_n40C_1v76
     - 464.2 ps
     - 8 ns
   * - tt_025C_1v80
     - 275.6 ps
     - 5 ns
   * - tt_100C_1v80
     - 272.0 ps
     - 5 ns

3. Slices and drivers
=====================

Each pair is driven through the pull-down path that it sees in the macro, from the cells that drive it there, as
the table below shows. Every operand and the carry in enter through a dapper_to_dual_1 whose input comes from an
ideal source. Only the pair under test carries the extra fingers, and every other pair keeps its drawn size.

Every carry segment has four dapper_carry_pass_1 stages. The nodes after the first three stages carry their own
dapper_keeper_1, and the fourth node ends in a dapper_carry_buf_1, whose pair alone holds it, since in the macro
the next bit's keeper sits on the buffer's output. The buffer drives one propagating stage of the next segment
with its keeper. Each driver runs two copies of its segment. In the keeper case the keeper of the third node
carries the fingers, and the bench judges both the third node and the fourth behind it. In the buffer case the
end buffer's pair carries the fingers, and the bench judges the fourth node.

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
   * - Carry, chain
     - A dapper_carry_buf_1 on ideal complementary sources drives CI of the first stage. Every stage has P high
       and G held low.
     - The segment's carry falls, then its complement falls
   * - Carry, operand
     - A converter drives G of the first stage, which has P low and CI held high. The other three stages
       propagate. The same converter drives an XOR2 with its P keeper, whose second operand follows the first so
       that P stays low.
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

The bench prints the keeper cases as carry_chain_margin, carry_operand_margin and carry_majority_margin, and the
buffer cases as carry_buffer_chain_margin, carry_buffer_operand_margin and carry_buffer_majority_margin, with the
least buffer case as carry_buffer_margin. It reports the least of all six as restorer.carry_margin, with the
failing width of that case as carry_fail_width_um. The buffer's pair is found as the keeper's is, as the pfets
that join VPWR to CI or CI_N and take the other pin as gate, and the two sides must match. The pfets of its
output inverters join VPWR to CO and CO_N, so they are not mistaken for the pair.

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

A load fights harder than a keeper of the same width. The pass network drives the far side of a keeper to within
a threshold of VPWR, so the keeper pfet that fights the falling node has little gate drive. The far node of a
load is the other inner node, which is still low when the tree starts to pull, so the load fights with its gate
at VGND until the far node rises.

The six paths are split over three copies so that the slice needs no longer a transient than the carry slices. The
bench reports the slice's margin as dcvs_maj3_margin and the least margin over the DCVS gates as
restorer.dcvs_margin, which is the same figure while dapper_maj3_1 is the only DCVS gate. It also prints the
drawn width of one load as dcvs_load_width_um, the failing width as dcvs_fail_width_um and the highest node
level at the drawn width as dcvs_drawn_level_v.

Parts of the macro are not in the slices yet. The sum XOR3 does not load the operand or the kept carry, and the
majority gates of the DCVS slice drive no load.

4. Runs
=======

Every figure in sections 5 and 6 comes from the sign-off step of `.ci/run` on a clean clone of commit afb8c44,
under `taskset -c 0,1` with an empty HOME, and each is read from the bench's printed lines in that run's logs.
The figures of sections 7 and 8 come from `make study-fs` and `make study-cold` in a tree of the same commit
built with `make all`. The figures of earlier forms in section 10 are those that this document gave before, from
the sign-off step of `.ci/run` and `make study-fs` on clean clones of commits 411fdb2 and a568450.

5. Sign-off corners
===================

The table below gives the bench's figures at both sign-off corners with no mismatch. Every margin row is met.
The buffer's pair gives the least carry margin at both corners. Its cases lie two to four drawn widths below
the keeper cases, since its node lies one stage further down the segment. At tt the majority gate's path gives
the least of each kind, and at ss the three drivers tie in the buffer cases. At tt hand-written decks of their
own give the same failing ratio for the P slice, all six carry cases and the DCVS slice, as the document Second
simulations gives in its section on the restorer margin.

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
     - 84.7 uV
     - 31.8 uV
     -
   * - Keeper case, chain
     - 29
     - 17
     -
   * - Keeper case, operand
     - 28
     - 17
     -
   * - Keeper case, majority
     - 28
     - 16
     -
   * - Buffer case, chain
     - 25
     - 14
     -
   * - Buffer case, operand
     - 25
     - 14
     -
   * - Buffer case, majority
     - 24
     - 14
     -
   * - carry_buffer_margin
     - 24
     - 14
     -
   * - carry_margin
     - 24
     - 14
     - at least 2.0
   * - Carry failing width
     - 10.08 um
     - 5.88 um
     -
   * - Carry node level at the drawn width
     - 52.6 uV
     - 12.8 uV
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
     - 18.8 uV
     - 7.2 uV
     -

6. Mismatch
===========

The table below summarises the 30 mismatch samples at tt_025C_1v80. Every mismatch row is met, with a least P
margin of 24 in sample 2 (a failing width of 10.08 um), a least carry margin of 11 in sample 25 (4.62 um), set by
the majority gate's buffer case, and a DCVS load margin of 4 in every sample. The standard deviations are those of the
30 samples.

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
     - 40.3
     - 8.8
     - 56
     - at least 1.5
   * - Keeper case, chain
     - 14
     - 25.5
     - 26.0
     - 6.4
     - 39
     -
   * - Keeper case, operand
     - 16
     - 25
     - 25.2
     - 5.3
     - 36
     -
   * - Keeper case, majority
     - 15
     - 24
     - 24.8
     - 5.7
     - 36
     -
   * - Buffer case, chain
     - 13
     - 22
     - 22.0
     - 4.3
     - 29
     -
   * - Buffer case, operand
     - 14
     - 21
     - 21.9
     - 5.3
     - 33
     -
   * - Buffer case, majority
     - 11
     - 21
     - 21.6
     - 4.7
     - 30
     -
   * - carry_margin
     - 11
     - 17
     - 17.3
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

The buffer cases alone set the least carry margin in 23 samples and the keeper cases alone in 4, and in the
other 3 a keeper case and a buffer case tied. Among the drivers the chain set or shared the least in 14
samples, the operand path in 12 and the majority gate in 12, so neither one pair nor one driver bounds the carry
margin. The medians lie below the
margins without mismatch, 40.5 against 50 for P and 17 against 24 for the carry. The DCVS load margin does not
move with mismatch at the resolution of one drawn width, because the loads fail between three and four times
their width in every sample. The greatest P margin, 56 in sample 17, lies within the first range of 64, so no
sample needed a doubling.

7. Slow nfet and fast pfet
==========================

The table below gives the bench's figures in the kit's section fs at 1.6 V and 100 C, with the 10 ns window of
ss at that supply and temperature, against the project's bound of 1.5 there. Every margin meets the bound. The
section lowers the P margin from 32 at ss to 19 and the carry margin from 14 to 6, while the DCVS load margin
rises from 4 to 5.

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
     - 148 uV
     - 31.8 uV
     -
   * - Keeper case, chain
     - 8
     - 17
     -
   * - Keeper case, operand
     - 8
     - 17
     -
   * - Keeper case, majority
     - 8
     - 16
     -
   * - Buffer case, chain
     - 7
     - 14
     -
   * - Buffer case, operand
     - 7
     - 14
     -
   * - Buffer case, majority
     - 6
     - 14
     -
   * - carry_margin
     - 6
     - 14
     - at least 1.5
   * - Carry failing width
     - 2.52 um
     - 5.88 um
     -
   * - Carry node level at the drawn width
     - 0.49 mV
     - 12.8 uV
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

8. Slow corner at -40 C
=======================

At ss, 1.6 V and -40 C the form of the bench of commit e499f69, whose search stopped at 64 times the drawn width,
found no failing P keeper with its 10 ns window and stopped with an error, in a run on the same extracted cells
in the same clone. The study `make study-cold` runs the present bench there, in the kit's section ss with
`.temp -40` and the corner's 12 ns window. The doubled range finds a limit in every case. The P keeper fails at
109 times its drawn width, after one doubling to 128, and the carry keepers at 65 to 67 times theirs. The
buffer's pair, at 57 and 58, stays within the first range. The DCVS load margin falls to 3, one drawn width
below the sign-off corners, which is still above the bound of 2.0 that holds at those corners. The table below
gives the figures beside those at ss_100C_1v60.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, 1.6 V, -40 C
     - ss_100C_1v60
   * - Addition window
     - 12 ns
     - 10 ns
   * - p_margin
     - 109
     - 32
   * - P keeper failing width
     - 45.78 um
     - 13.44 um
   * - Keeper case, chain
     - 67
     - 17
   * - Keeper case, operand
     - 67
     - 17
   * - Keeper case, majority
     - 65
     - 16
   * - Buffer case, chain
     - 58
     - 14
   * - Buffer case, operand
     - 58
     - 14
   * - Buffer case, majority
     - 57
     - 14
   * - carry_margin
     - 57
     - 14
   * - Carry failing width
     - 23.94 um
     - 5.88 um
   * - dcvs_margin
     - 3
     - 4
   * - Load failing width
     - 1.26 um
     - 1.68 um

9. Against the reference notes
==============================

The reference notes, Basic Characteristics of Transmission Gates, advise in their section on level restoration
of NMOS transmission gates that the restorer pfet must not be too large or the circuit fails to work. They draw
it at minimum size, which adds the least drain capacitance, and say that behind many series pass stages it may
even be drawn with W/L below 1.

Dapper draws both keeper pfets and the carry buffer's pair at the kit's minimum width of 0.42 um and the
template's length of 0.15 um. The bench bears out the first point, since every slice fails once its pair is
widened far enough. It agrees with the last point in direction, since without mismatch the buffer's pair behind
four series pass devices fails at about half the width of the P keeper behind one, or less, at every corner
run. The least margins found, 6 at fs and 11 under mismatch at tt, leave the drawn pairs far from their limit,
so the present slices give no reason for a weaker keeper. In this kit a pfet with W/L below 1 would need a
channel longer than 0.42 um, because the width cannot go below 0.42 um.

10. Earlier forms of the bench
==============================

At commit 411fdb2 every kept node carried a dapper_restore_1, whose restorer pair is the same 0.42 um by
0.15 um pair as the keeper's and whose two output inverters also loaded the node, and every operand came from a
restore cell on ideal complementary sources. At commit a568450 every P node and every carry node but the first
carried dapper_keeper_1, every operand and carry in came from dapper_to_dual_1, and a restore cell on ideal
sources stood in for the carry buffer at the head of the chain's segment. The last node of each segment then
carried a keeper behind four stages, and no case judged the buffer's pair.

The table below sets the least figures of the three forms side by side. The keepers behind three stages gain up
to three drawn widths over those that stood behind four, and the buffer's pair behind four stages lies two drawn
widths below the keeper that held the same node before at every corner, since the buffer's inverters add their
gates to the node. The least carry margin under mismatch falls from 12 to 11.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Restore cells, 411fdb2
     - Stand-in, a568450
     - Carry buffer, section 4
     - Corner
   * - p_margin
     - 49
     - 50
     - 50
     - tt
   * - carry_margin
     - 24
     - 26
     - 24
     - tt
   * - p_margin
     - 31
     - 32
     - 32
     - ss
   * - carry_margin
     - 14
     - 16
     - 14
     - ss
   * - p_margin
     - 17
     - 19
     - 19
     - fs
   * - carry_margin
     - 7
     - 8
     - 6
     - fs
   * - Least p_margin under mismatch
     - 23
     - 24
     - 24
     - tt
   * - Least carry_margin under mismatch
     - 12
     - 12
     - 11
     - tt
   * - dcvs_margin
     - 4
     - 4
     - 4
     - tt and ss

The P circuit is the same in the last two forms, and its margin agrees in each of the 30 samples with the records
of the run of commit a568450 that the keeper's datasheet reads. The carry samples of the forms are not compared
one by one, because the changed circuits take their mismatch draws in another order.

11. Run time
============

With two corners and 30 mismatch samples, the bench ran 32 times. In the run of section 4 signoff's spec group,
which also holds the swing bench, took 407 s on two cores. The carry circuit holds six segments where it held
three. The bench alone at tt on the extracted cells of commit afb8c44 took 84 s on one core.

The deliberate fault strong_restorer widens both keeper pfets to 12.60 um in 15 fingers of 0.84 um. That is 1.25
times the carry failing width of 10.08 um at tt, which the buffer's pair sets, and 1.07 times the 11.76 um at
which the keeper alone first fails there, in its operand and majority cases. It brings every carry case to a
margin of 1 at both corners, since the widened keepers of the first three nodes also hold back the buffer's
node. In the run of section 4 the
faults group took 83 s.
