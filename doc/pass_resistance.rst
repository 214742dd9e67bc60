========================================
Pass resistance and carry buffer spacing
========================================

1. Design
=========

This study is the first check of the reference notes' rules for pass devices on SKY130, as the Dapper
architecture asks in section 7.3. It measures the equivalent resistance of the nfet_01v8 pass device of the
carry chain passing a high and passing a low level, the capacitance of one carry node, and the first estimate of
the number of pass stages between carry buffers. The reference notes are Basic Characteristics of Transmission
Gates, whose section on NMOS transmission-gate equivalent resistance gives the averaged resistance and the ratio
of 2 to 3 between passing a high and passing a low, and whose section on cascading transmission gates gives
m_opt = 1.7 sqrt(t_pbuf / (C R_eq)) and the advice of 3 to 4 stages.

The command `python -m dapper.studies.resistance` runs one ngspice process for each sign-off corner on the netlists that
`signoff extract` writes, with the kit's models and the corners of the library's limits file. Each process runs
one transient with every copy of the bench and then two DC sweeps.

The resistance copies hold P high and P_N low on an extracted dapper_carry_pass_1, load CO and CO_N with an
extracted dapper_restore_1 and 5 fF each, and step CI and CI_N in opposite directions in 2 ps. One copy raises
CI and the other lowers it, so the device between CI and CO passes a high in one and a low in the other. The
device current is the current of the CI source. The code tells the two cases apart by the level at which the
input ends and checks that the output moves toward it.

The equivalent resistance is V_ds / I_d averaged over the output voltage, from where the output stands 2 ps after
the input edge ends to half the supply, which is the interval of the notes' delay. The output must still be
within 5% of the supply of its starting rail when the average starts, and a transition that never reaches half
the supply fails the run. The notes' own shortcut, the mean of V_ds / I_d at the two ends of that interval, is
reported beside it. A DC sweep of the output of a lone stage gives the device's static current over the same
swing as a check.

The capacitance copies drive one carry node, which is the CO pair of one stage, the CI pair of the next and the
A pair of a restore cell, from ideal sources in 10 ps. The nodes before and after it follow the same ramp, so the
charge that the node's source delivers counts the node's capacitance to fixed nodes and to its complement and not
the coupling to its neighbours. C is that charge over the supply, the mean of a rising and a falling edge.

The restore cell stands in for the carry buffer until dapper_carry_buf_1 exists. Its delay t_pbuf is the mean of
the rise and fall delays to X in the library's Liberty at each corner, from A_N, the rail whose inverter drives
X, at an input transition of 100 ps and a load equal to the measured C.

2. Runs
=======

The figures below come from `make resistance`, run after `make all` in a clean tree of commit 0a29097, which
wrote them to build/pass_resistance.txt.

3. Equivalent resistance
========================

The table below gives the resistance of the device between CI and CO at both corners. The device between CI_N
and CO_N gave the same figures within 0.2%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Notes
   * - R_eq passing a high, mean over the swing
     - 38.7 kohm
     - 172.1 kohm
     -
   * - R_eq passing a low, mean over the swing
     - 7.57 kohm
     - 12.67 kohm
     -
   * - Ratio, high over low
     - 5.1
     - 13.6
     - 2 to 3
   * - R_eq passing a high, mean of the two ends
     - 136.8 kohm
     - 903 kohm
     -
   * - R_eq passing a low, mean of the two ends
     - 7.52 kohm
     - 12.57 kohm
     -
   * - Ratio of the two-end figures
     - 18.2
     - 71.9
     - 2 to 3
   * - Static sweep passing a high, same swing
     - 40.4 kohm
     - 195.9 kohm
     -
   * - Static sweep passing a low, same swing
     - 7.54 kohm
     - 12.61 kohm
     -

The ratio is well above the notes' 2 to 3 at both corners. The table below gives the measured output voltage and
device current at the two ends of each transition, which show why.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Transition end
     - tt_025C_1v80
     - ss_100C_1v60
   * - Passing a high, start
     - 0.078 V, 168.5 uA
     - 0.043 V, 93.0 uA
   * - Passing a high, half the supply
     - 0.900 V, 3.42 uA
     - 0.800 V, 0.447 uA
   * - Passing a low, start
     - 1.753 V, 183.6 uA
     - 1.577 V, 98.9 uA
   * - Passing a low, half the supply
     - 0.900 V, 163.9 uA
     - 0.800 V, 87.0 uA

At half the supply the device passing a high has a gate-source voltage of 0.90 V at tt and 0.80 V at ss. That is
near the threshold of 0.93 V that the swing study reports for a pass device of the same size at its high level
(XOR2 pass-output swing, section 2), and its current there is 48 times smaller than passing a low at tt and 195
times smaller at ss. The last part of the rise comes from the restore cell, and the resistance averaged over the
swing is dominated by that end. The two-end shortcut weighs the end even more, so it overstates the ratio further.

The transient figure counts all of the CI source's current, which near cut-off carries displacement current
besides the conduction current. The static sweep of the same device over the same swing gives a resistance
passing a high 5% above the transient figure at tt and 14% above it at ss, and within 0.5% of it passing a low.

4. Hand check
=============

At tt, passing a low, the two ends of the table in section 3 give 1.753 V / 183.6 uA = 9.55 kohm and
0.900 V / 163.9 uA = 5.49 kohm. Their mean is 7.52 kohm, which is the two-end figure that the run reports, and
the mean over the swing, 7.57 kohm, lies within 1% of it. The pytest test of this study makes the same
comparison on a square-law stand-in device whose currents at both ends have a closed form, and fails on a
resistance that is off by more than 15%.

5. Node capacitance
===================

The table below gives the carry node's capacitance from the charge measurement, with two other sums for
comparison.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - C of the CO rail, charge over swing
     - 4.17 fF
     - 4.21 fF
   * - C of the CO_N rail, charge over swing
     - 4.26 fF
     - 4.29 fF
   * - Extracted wiring on CO and CI of a carry stage and A of a restore cell
     - 1.00 fF
     - 1.00 fF
   * - Liberty capacitance of CI and of the restore cell's A
     - 8.00 fF
     - 8.18 fF

The wiring sum counts each extracted capacitor on the three nets once, as if to ground, and it is the same at
both corners because extraction does not depend on the corner. The rest of the charge-measured C is the devices'
own capacitance. The Liberty sum is not used for C. The characteriser measures CI's capacitance with P high, so
it includes the charge that passes through the on device into the next node's restore cell and load.

6. Buffer spacing
=================

The table below gives the stand-in buffer delay and m_opt from the notes' formula, once with the resistance
passing a low and once with the resistance passing a high, since a carry edge moves one rail each way at once.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Notes
   * - t_pbuf, restore cell from A_N to X
     - 89.3 ps
     - 119.8 ps
     -
   * - m_opt with R_eq passing a low
     - 2.86
     - 2.55
     - 3 to 4
   * - m_opt with R_eq passing a high
     - 1.27
     - 0.69
     - 3 to 4

Both estimates fall below the notes' advice of 3 to 4 stages at both corners, the one with the resistance passing
a high by the most. These figures are comparisons, not pass marks. The sweep of m from 1 to 8 in the tiled chain
that the architecture asks for in section 7.3 needs dapper_carry_buf_1, which comes with release 2, and the
shipped spacing follows from that sweep.

7. Second simulations
=====================

At tt the resistances, t_pbuf and m_opt of this study are simulated a second way, as the document Second
simulations gives in its section on the pass resistance study, in the run that it names. A lone stage charging
and discharging 100 fF gives 40.72 kohm passing a high and 7.58 kohm passing a low, within 6% and 0.2% of
section 3, and a lone restore cell gives t_pbuf within 0.5%. A buffered segment of three stages, the m_opt passing a low rounded, takes 315.9 ps against
the 219.8 ps that the notes' delay gives, because each node's restore pfet holds the falling rail high until
the rising rail turns it off. The m_opt above therefore rests on a per-stage delay about half the simulated
one, and the shipped spacing comes from the sweep of the tiled chain.

