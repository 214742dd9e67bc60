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

Each node under test is read one window after the edge of the ideal source that starts its path. Successive edges
in a slice are two windows apart, and the two copies of the DCVS slice switch at the same times. An edge that
follows a failed edge in the same slice is not judged, since the slice then starts from the wrong state. The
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
     - Two converter stand-ins drive A and B of one dapper_xor2_1, whose outputs carry the P restore cell under
       test.
     - A data edge with B low and a gate edge with the source already low, each once on X and once on X_N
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
     - Two copies of dapper_maj3_1 alone, with each input driven by a stand-in. Each copy carries a bank beside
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

The table below gives the input states of the two copies. Each copy starts from the state in the first row and
steps to the next row at each edge, two windows apart. Each step turns on one path of one tree alone and turns
the other tree off, and the two trees take turns, so the node under test was held high by its load before the
edge. The node is judged by the restorer's own criterion.

.. list-table::
   :header-rows: 1
   :widths: 12 14 30 14 30

   * - Edge
     - Copy 1, A B C
     - Copy 1, path
     - Copy 2, A B C
     - Copy 2, path
   * - Start
     - 0 0 0
     - Complement tree on
     - 1 1 1
     - True tree on
   * - First
     - 1 1 0
     - True tree A.B
     - 0 1 0
     - Complement tree C_N.A_N
   * - Second
     - 0 0 1
     - Complement tree A_N.B_N
     - 0 1 1
     - True tree C.B
   * - Third
     - 1 0 1
     - True tree C.A
     - 1 0 0
     - Complement tree C_N.B_N

A load fights harder than a restorer of the same width. The pass network drives the far side of a restorer to
within a threshold of VPWR, so the restorer that fights the falling node has little gate drive. The far node of a
load is the other inner node, which is still low when the tree starts to pull, so the load fights with its gate
at VGND until the far node rises.

The six paths are split over two copies so that the slice needs no longer a transient than the P slice. The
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
step of `make test`, which `.ci/run` ran on a clean clone of commit 0a29097 under `taskset -c 0,1` with an empty
HOME. Each figure is read from the bench's printed lines in that run's logs. The figures at fs and the saturation
currents come from `make study-fs`, run in a clean tree of the same commit. That commit's bench had neither the
majority case nor the DCVS slice, so sections 4 to 6 give no figures for either, and their carry margin is the
lesser of the buffer and operand cases.

4. Sign-off corners
===================

The table below gives the bench's figures at both sign-off corners with no mismatch. Both margin rows are met by
a wide factor. At tt a hand-written deck of its own confirms both failing ratios to the finger, as the document
Second simulations gives in its section on the restorer margin.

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
     - 31
     - at least 2.0
   * - P restorer failing width
     - 21.00 um
     - 13.02 um
     -
   * - P node level at the drawn width
     - 0.58 uV
     - 3.0 uV
     -
   * - Carry margin, buffer case
     - 25
     - 15
     -
   * - Carry margin, operand case
     - 25
     - 15
     -
   * - carry_margin
     - 25
     - 15
     - at least 2.0
   * - Carry restorer failing width
     - 10.50 um
     - 6.30 um
     -
   * - Carry node level at the drawn width
     - 0.64 uV
     - 10.6 uV
     -

5. Mismatch
===========

The table below summarises the 30 mismatch samples at tt_025C_1v80. Both mismatch rows are met, with a least P
margin of 23 in sample 10 (a failing width of 9.66 um) and a least carry margin of 13 in sample 1 (5.46 um).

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
     - 41
     - 40.9
     - 7.7
     - 62
     - at least 1.5
   * - Carry margin, buffer case
     - 14
     - 22.5
     - 22.4
     - 4.1
     - 31
     -
   * - Carry margin, operand case
     - 13
     - 23
     - 22.6
     - 5.2
     - 33
     -
   * - carry_margin
     - 13
     - 20
     - 19.9
     - 3.5
     - 27
     - at least 1.5

The operand case gave the lesser carry margin in 18 samples and the buffer case in 12, so neither path alone
bounds the carry restorer. The medians lie below the margins without mismatch, 41 against 50 for P and 20
against 25 for the carry. The greatest P margin, 62 in sample 9, lies two drawn widths below the top of the
sweep. A sample whose margin passed 64 would fail the bench although its margin is then larger.

6. Slow nfet and fast pfet
==========================

The table below gives the bench's figures in the kit's section fs at 1.6 V and 100 C, with the 10 ns window,
against the project's bound of 1.5 there. Both margins meet the bound. The section lowers the P margin from 31
at ss to 18 and the carry margin from 15 to 7.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fs, 1.6 V, 100 C
     - ss_100C_1v60
     - Bound at fs
   * - p_margin
     - 18
     - 31
     - at least 1.5
   * - P restorer failing width
     - 7.56 um
     - 13.02 um
     -
   * - P node level at the drawn width
     - 84 uV
     - 3.0 uV
     -
   * - Carry margin, buffer case
     - 7
     - 15
     -
   * - Carry margin, operand case
     - 7
     - 15
     -
   * - carry_margin
     - 7
     - 15
     - at least 1.5
   * - Carry restorer failing width
     - 2.94 um
     - 6.30 um
     -
   * - Carry node level at the drawn width
     - 0.45 mV
     - 10.6 uV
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
half the width of the P restorer behind one, or less, at every corner. The least margins found, 7 at fs and 13
under mismatch at tt, leave the drawn restorer far from its limit, so the present slices give no reason for a
weaker restorer. In this kit a restorer with W/L below 1 would need a channel longer than 0.42 um, because the
width cannot go below 0.42 um.

9. Run time
===========

With two corners and 30 mismatch samples, the bench ran 32 times. In the run of section 3 signoff's spec group,
which also holds the swing bench, took 546 s on two cores that other work shared. `make study-fs` and
`make resistance` together took 100 s on the same machine.
