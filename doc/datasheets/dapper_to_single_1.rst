.. ==============================================================================
.. dapper_to_single_1.rst  written by dapper.datasheets from Liberty and the sizing runs; do not edit
.. ==============================================================================

==================
dapper_to_single_1
==================

1. Function
===========

dapper_to_single_1 turns a kept dual-rail pair into one full-rail output. An inverter from the complement rail A_N
gives X, so X follows A. A pfet with both terminals on VPWR and an nfet with both terminals on VGND load the true
rail A with their gates alone, so that both rails of the pair carry the same capacitance. In the adder macro the
cell reads the last carry node, which a dapper_keeper_1 holds, and drives the carry-out pin.

The table below lists the pins. Functions and capacitances are read from lib/dapper_tt_025C_1v80.lib and
lib/dapper_ss_100C_1v60.lib. Each capacitance is the largest charge that the pin draws over its swing, divided by
the supply, over the characteriser's runs at the smallest input transition and load.

.. list-table::
   :header-rows: 1
   :widths: 14 10 34 16 13 13

   * - Pin
     - Direction
     - Use
     - Function
     - Capacitance, tt_025C_1v80
     - Capacitance, ss_100C_1v60
   * - A
     - input
     - input, true rail, gate loads only
     -
     - 1.64 fF
     - 1.61 fF
   * - A_N
     - input
     - input, complement rail
     -
     - 1.64 fF
     - 1.60 fF
   * - X
     - output
     - output, single rail, full swing
     - !A_N
     -
     -
   * - VPWR, VGND, VPB, VNB
     - supply
     - power, ground and wells, as in the kit's cells
     -
     -
     -

2. Layout
=========

The picture below is drawn by KLayout from build/gds/dapper_to_single_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_to_single_1.png
   :alt: layout of dapper_to_single_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__buf_1, the kit's buffer of the
smallest drive. The areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_to_single_1
     - 7.51 um2
   * - sky130_fd_sc_hd__buf_1
     - 3.75 um2

3. Timing, energy and leakage
=============================

This section sets the arc from A_N to X, with no side condition, beside the arc from A to X of
sky130_fd_sc_hd__buf_1, at an input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by
bilinear interpolation inside the Liberty tables. Delay is measured at half the supply and transition from 20% to
80% of it. Energy is one rise and one fall of the input, without the energy that charges the load, as the kit's
internal_power tables count it.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_to_single_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_to_single_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__buf_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_to_single_1, tt_025C_1v80
     - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - dapper_to_single_1, ss_100C_1v60
     - sky130_fd_sc_hd__buf_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 61.9 ps
     - 72.3 ps
     - 82.5 ps
     - 126.1 ps
   * - Delay, output falling, 2 fF
     - 33.9 ps
     - 80.8 ps
     - 49.0 ps
     - 138.9 ps
   * - Transition, output rising, 2 fF
     - 57.2 ps
     - 36.7 ps
     - 80.4 ps
     - 61.0 ps
   * - Transition, output falling, 2 fF
     - 22.2 ps
     - 23.3 ps
     - 34.2 ps
     - 44.0 ps
   * - Energy per input cycle, 2 fF
     - 3.89 fJ
     - 16.04 fJ
     - 3.37 fJ
     - 13.68 fJ
   * - Delay, output rising, 10 fF
     - 167.7 ps
     - 136.3 ps
     - 229.7 ps
     - 230.9 ps
   * - Delay, output falling, 10 fF
     - 75.2 ps
     - 118.1 ps
     - 117.8 ps
     - 208.0 ps
   * - Transition, output rising, 10 fF
     - 211.6 ps
     - 127.7 ps
     - 293.4 ps
     - 205.4 ps
   * - Transition, output falling, 10 fF
     - 74.3 ps
     - 65.6 ps
     - 125.3 ps
     - 126.8 ps
   * - Energy per input cycle, 10 fF
     - 4.29 fJ
     - 16.39 fJ
     - 3.61 fJ
     - 13.94 fJ
   * - Leakage, mean over input states
     - 14.6 pW
     - 1.18 pW
     - 100 pW
     - 4390 pW
   * - Capacitance of A_N and A
     - 1.64 fF
     - 2.10 fF
     - 1.60 fF
     - 2.06 fF

4. Sizing
=========

The inverter and the dummy were chosen by the sizing bench, dapper.studies.single, on the schematics with the
kit's models. A dapper_to_dual_1 drives the G pair of a dapper_carry_pass_1, whose select holds it on G, into a
node that a dapper_keeper_1 holds, and the cell turns that node into X. X carries 3 fF of wiring and the input of
the kit's sky130_fd_sc_hd__inv_1, the load that the adder's vector bench puts on the carry-out pin with an
allowance for its routing. The bench steps the converter's input through one cycle. Energy is the charge drawn
from the supplies of the cell, the keeper and the converter and from the sources that hold the pass stage's other
terminals, with the charge that the ideal source delivers while the input is high, times the supply, per input
cycle. The supply of the kit's inverter is left out. A second copy of the cell with the same load has its rails
driven in antiphase from ideal sources, and the capacitance of each rail is the charge that its source delivers
over the rail's rising edge, divided by the supply.

The bench swept XP1 over 0.42, 0.55, 0.64, 0.84 um and XN1 over 0.42, 0.55, 0.64 um, all at L 0.15 um, each with
three forms of dummy on A. These are none, an identical inverter whose output is an inner net, and gate loads at 1
to 1.3 times the inverter's widths in steps of 0.025. For each inverter and form the bench keeps the dummy whose
rails stand nearest to each other at the worse corner. It chooses among those whose rails lie within 5% of each
other and whose output settles to within 20 mV of its rail inside one addition's window at both corners. The four
least of them were run again at tt_025C_1v80 with a tenth of the relative tolerance and half the time step, and
the inverter of XP1 of 0.42 um and XN1 of 0.42 um with gate loads 0.47, 0.47 um has the least energy in that run.

The table below gives the three forms of dummy at the chosen inverter, from doc/datasheets/runs/single.txt. The
gate loads are those nearest to matching. The cell's own supply is the part of the energy that an identical
inverter raises, since its inner output switches too. The last column gives the share by which the rails'
capacitances differ, at the worse corner.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 11 11 12

   * - Dummy on A (um)
     - Energy, tt_025C_1v80
     - Energy, tt_025C_1v80, tighter run
     - Energy, ss_100C_1v60
     - Cell supply, tt_025C_1v80
     - A, tt_025C_1v80
     - A_N, tt_025C_1v80
     - Rails apart
   * - identical inverter
     - 61.01 fJ
     - 61.12 fJ
     - 49.40 fJ
     - 21.41 fJ
     - 1.099 fF
     - 1.108 fF
     - 0.8%
   * - gate loads 0.47, 0.47, chosen
     - 58.80 fJ
     - 58.92 fJ
     - 47.52 fJ
     - 19.10 fJ
     - 1.093 fF
     - 1.108 fF
     - 1.4%
   * - none
     - 54.33 fJ
     -
     - 44.04 fJ
     - 19.09 fJ
     - 0.000 fF
     - 1.108 fF
     - 100.0%

The table below gives every inverter with its nearest gate loads. Delay is the longer of the two times from A_N
crossing half the supply to X crossing it, and settling the time from the input edge to X within 20 mV of its
rail. The column of the tighter run is filled for the points that it repeated.

.. list-table::
   :header-rows: 1
   :widths: 14 14 11 11 11 10 10 10 9

   * - XP1, XN1 (um)
     - XP2, XN2 (um)
     - Energy, tt_025C_1v80
     - Energy, tt_025C_1v80, tighter run
     - Energy, ss_100C_1v60
     - Delay, tt_025C_1v80
     - Settling, tt_025C_1v80
     - Settling, ss_100C_1v60
     - Rails apart
   * - 0.42, 0.42, chosen
     - 0.47, 0.47
     - 58.80 fJ
     - 58.92 fJ
     - 47.52 fJ
     - 106 ps
     - 382 ps
     - 559 ps
     - 1.4%
   * - 0.42, 0.55
     - 0.485, 0.63
     - 60.70 fJ
     - 60.83 fJ
     - 49.06 fJ
     - 110 ps
     - 390 ps
     - 574 ps
     - 1.6%
   * - 0.42, 0.64
     - 0.485, 0.735
     - 61.93 fJ
     -
     - 50.04 fJ
     - 111 ps
     - 396 ps
     - 583 ps
     - 0.9%
   * - 0.55, 0.42
     - 0.62, 0.47
     - 60.30 fJ
     - 60.44 fJ
     - 48.78 fJ
     - 88 ps
     - 319 ps
     - 470 ps
     - 0.3%
   * - 0.55, 0.55
     - 0.62, 0.62
     - 62.04 fJ
     -
     - 50.22 fJ
     - 91 ps
     - 326 ps
     - 481 ps
     - 0.6%
   * - 0.55, 0.64
     - 0.63, 0.735
     - 63.37 fJ
     -
     - 51.27 fJ
     - 92 ps
     - 331 ps
     - 489 ps
     - 0.8%
   * - 0.64, 0.42
     - 0.72, 0.47
     - 61.21 fJ
     -
     - 49.57 fJ
     - 79 ps
     - 286 ps
     - 431 ps
     - 0.8%
   * - 0.64, 0.55
     - 0.72, 0.62
     - 62.99 fJ
     -
     - 51.00 fJ
     - 81 ps
     - 294 ps
     - 436 ps
     - 0.2%
   * - 0.64, 0.64
     - 0.72, 0.72
     - 64.25 fJ
     -
     - 51.98 fJ
     - 83 ps
     - 297 ps
     - 444 ps
     - 1.1%
   * - 0.84, 0.42
     - 0.945, 0.47
     - 63.46 fJ
     -
     - 51.40 fJ
     - 68 ps
     - 267 ps
     - 447 ps
     - 1.2%
   * - 0.84, 0.55
     - 0.945, 0.62
     - 65.24 fJ
     -
     - 52.79 fJ
     - 70 ps
     - 254 ps
     - 416 ps
     - 0.5%
   * - 0.84, 0.64
     - 0.945, 0.72
     - 66.45 fJ
     -
     - 53.74 fJ
     - 71 ps
     - 258 ps
     - 402 ps
     - 0.2%

Layout wiring and the coupling of A_N to X load the complement rail more than the true rail, so the widths of the
dummy were set on the extracted cell. The cell was drawn with each dummy in the table below in turn, extracted by
signoff and run in the same bench with the extracted netlists of the converter, the pass stage and the keeper,
from doc/datasheets/runs/single_extracted.txt. At the schematic's nearest gate loads, 0.47 um, the extracted rails
stand 11.4% apart at tt_025C_1v80. The drawn gate loads of 0.56 um stand nearest, 0.5% apart at tt_025C_1v80. An
identical inverter takes 78.19 fJ extracted against 74.84 fJ for the drawn cell, so the gate loads keep the lower
energy after extraction. They are wider than the inverter and cannot share its diffusion, so the cell is wider
than one with an identical inverter.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 10 10 12

   * - Dummy on A (um)
     - Energy, tt_025C_1v80
     - Energy, ss_100C_1v60
     - A, tt_025C_1v80
     - A_N, tt_025C_1v80
     - Apart, tt_025C_1v80
     - Apart, ss_100C_1v60
     - Delay, tt_025C_1v80
   * - identical inverter
     - 78.19 fJ
     - 62.92 fJ
     - 1.689 fF
     - 1.732 fF
     - 2.5%
     - 2.0%
     - 121 ps
   * - gate loads 0.47, 0.47
     - 73.48 fJ
     - 59.10 fJ
     - 1.452 fF
     - 1.639 fF
     - 11.4%
     - 11.9%
     - 121 ps
   * - gate loads 0.55, 0.55
     - 74.15 fJ
     - 59.65 fJ
     - 1.623 fF
     - 1.642 fF
     - 1.1%
     - 1.2%
     - 121 ps
   * - gate loads 0.56, 0.56, drawn
     - 74.84 fJ
     - 60.23 fJ
     - 1.645 fF
     - 1.637 fF
     - 0.5%
     - 0.9%
     - 122 ps
   * - gate loads 0.57, 0.57
     - 74.30 fJ
     - 59.78 fJ
     - 1.666 fF
     - 1.638 fF
     - 1.7%
     - 1.6%
     - 121 ps
