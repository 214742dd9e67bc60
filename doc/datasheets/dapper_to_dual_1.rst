.. ==============================================================================
.. dapper_to_dual_1.rst  written by dapper.datasheets from Liberty and the sizing run; do not edit
.. ==============================================================================

================
dapper_to_dual_1
================

1. Function
===========

dapper_to_dual_1 splits a single-rail operand into the true and complement rails that the bit row reads. Two
inverters run from VPWR and VGND, so both rails are driven from the macro's own supply. The first gives X_N from
A, and the second gives X from X_N. A drives gates only. In the bit row the rails drive the data inputs and gates
of the XOR2 that forms P, the operand input G of the carry pass stage and the inputs of the sum gate.

The table below lists the pins. Functions and capacitances are read from lib/dapper_tt_025C_1v80.lib and
lib/dapper_ss_100C_1v60.lib. The capacitance is the largest charge that the pin draws over its swing, divided by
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
     - input, single rail
     -
     - 1.75 fF
     - 1.72 fF
   * - X
     - output
     - output, true rail, full swing
     - A
     -
     -
   * - X_N
     - output
     - output, complement rail, full swing
     - !A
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

The picture below is drawn by KLayout from build/gds/dapper_to_dual_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_to_dual_1.png
   :alt: layout of dapper_to_dual_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__buf_1 and sky130_fd_sc_hd__inv_1. The
areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_to_dual_1
     - 7.51 um2
   * - sky130_fd_sc_hd__buf_1
     - 3.75 um2
   * - sky130_fd_sc_hd__inv_1
     - 3.75 um2

3. Timing, energy and leakage
=============================

This section sets each output of dapper_to_dual_1 beside the kit cell of the same sense, X beside
sky130_fd_sc_hd__buf_1 and X_N beside sky130_fd_sc_hd__inv_1, at an input transition of 40 ps and loads of 2 fF
and 10 fF. Every figure is read by bilinear interpolation inside the Liberty tables. Delay is measured at half the
supply and transition from 20% to 80% of it. Energy is one rise and one fall of the input, without the energy that
charges the load, as the kit's internal_power tables count it. dapper_to_dual_1 carries the load on both outputs,
and its energy is summed over both, so the same figure stands in both tables.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_to_dual_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - sky130_fd_sc_hd__inv_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_to_dual_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__buf_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib
   * - sky130_fd_sc_hd__inv_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives output X of dapper_to_dual_1 beside sky130_fd_sc_hd__buf_1, the kit's buffer of the smallest
drive.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_to_dual_1 X, tt_025C_1v80
     - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - dapper_to_dual_1 X, ss_100C_1v60
     - sky130_fd_sc_hd__buf_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 89.7 ps
     - 72.3 ps
     - 134.6 ps
     - 126.1 ps
   * - Delay, output falling, 2 fF
     - 104.4 ps
     - 80.8 ps
     - 152.7 ps
     - 138.9 ps
   * - Transition, output rising, 2 fF
     - 40.9 ps
     - 36.7 ps
     - 57.9 ps
     - 61.0 ps
   * - Transition, output falling, 2 fF
     - 31.3 ps
     - 23.3 ps
     - 49.5 ps
     - 44.0 ps
   * - Energy per input cycle, 2 fF
     - 14.70 fJ
     - 16.04 fJ
     - 12.10 fJ
     - 13.68 fJ
   * - Delay, output rising, 10 fF
     - 227.2 ps
     - 136.3 ps
     - 343.8 ps
     - 230.9 ps
   * - Delay, output falling, 10 fF
     - 258.7 ps
     - 118.1 ps
     - 387.6 ps
     - 208.0 ps
   * - Transition, output rising, 10 fF
     - 144.3 ps
     - 127.7 ps
     - 198.6 ps
     - 205.4 ps
   * - Transition, output falling, 10 fF
     - 104.6 ps
     - 65.6 ps
     - 164.1 ps
     - 126.8 ps
   * - Energy per input cycle, 10 fF
     - 15.32 fJ
     - 16.39 fJ
     - 12.48 fJ
     - 13.94 fJ
   * - Leakage, mean over input states
     - 201 pW
     - 1.18 pW
     - 1420 pW
     - 4390 pW
   * - Capacitance of A
     - 1.75 fF
     - 2.10 fF
     - 1.72 fF
     - 2.06 fF

The table below gives output X_N of dapper_to_dual_1 beside sky130_fd_sc_hd__inv_1, the kit's inverter of the
smallest drive.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_to_dual_1 X_N, tt_025C_1v80
     - sky130_fd_sc_hd__inv_1, tt_025C_1v80
     - dapper_to_dual_1 X_N, ss_100C_1v60
     - sky130_fd_sc_hd__inv_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 60.6 ps
     - 41.8 ps
     - 77.3 ps
     - 57.1 ps
   * - Delay, output falling, 2 fF
     - 43.1 ps
     - 29.7 ps
     - 64.2 ps
     - 48.4 ps
   * - Transition, output rising, 2 fF
     - 61.0 ps
     - 28.6 ps
     - 80.6 ps
     - 43.1 ps
   * - Transition, output falling, 2 fF
     - 32.3 ps
     - 18.1 ps
     - 53.4 ps
     - 30.3 ps
   * - Energy per input cycle, 2 fF
     - 14.70 fJ
     - 5.37 fJ
     - 12.10 fJ
     - 5.11 fJ
   * - Delay, output rising, 10 fF
     - 128.8 ps
     - 87.8 ps
     - 168.7 ps
     - 126.1 ps
   * - Delay, output falling, 10 fF
     - 84.6 ps
     - 58.2 ps
     - 133.3 ps
     - 99.4 ps
   * - Transition, output rising, 10 fF
     - 160.8 ps
     - 91.7 ps
     - 213.4 ps
     - 139.2 ps
   * - Transition, output falling, 10 fF
     - 85.8 ps
     - 50.3 ps
     - 144.6 ps
     - 96.7 ps
   * - Energy per input cycle, 10 fF
     - 15.32 fJ
     - 6.00 fJ
     - 12.48 fJ
     - 5.39 fJ
   * - Leakage, mean over input states
     - 201 pW
     - 5.33 pW
     - 1420 pW
     - 4030 pW
   * - Capacitance of A
     - 1.75 fF
     - 2.30 fF
     - 1.72 fF
     - 2.24 fF

The kit's two cells draw their pfet as pfet_01v8_hvt, and the template allows pfet_01v8 only, so dapper_to_dual_1
leaks far more at tt_025C_1v80. One ngspice operating point of the kit's SPICE inv_1 and of the extracted
dapper_to_dual_1 of commit e5c5055, at tt_025C_1v80, gave 3.5 and 6.0 pW for the inverter with A low and high,
against 201 pW for dapper_to_dual_1 in both states.

4. Sizing
=========

The widths were chosen by the sizing bench, dapper.studies.sizing, on the schematics with the kit's models. It
drives the A and B converters of one bit from ideal sources into their loads in the bit row, an XOR2 with its P
keeper, a carry pass stage with its carry keeper and the trial schematic of the DCVS XOR3 standing in for the sum
gate, and steps A and B through one cycle each. Energy is the charge drawn from every supply of the converters and
their loads, and the charge that the ideal sources deliver while an input is high, times the supply, per input
cycle. The bench swept XP1 and XP2 over 0.42, 0.64, 0.84, 1 um and XN1 and XN2 over 0.42, 0.64, 0.84 um, all at L
0.15 um. All 144 points have kept nodes that settle to within 20 mV of their rails inside one addition's window at
both corners, and the choice is made among those. The least points lie a few tenths of a fJ apart, about as far as
the grid's tolerance moves one point, so the bench ran the four least of them again at tt_025C_1v80 with a tenth
of the relative tolerance and half the time step. The drawn point has the least energy in that run.

The table below gives the drawn point and every point that differs from it in one width, from
doc/datasheets/runs/sizing.txt. Delay is the longest time from an input edge to a kept node crossing half the
supply, and settling the longest time to a kept node reaching its rail. The column of the tighter run is filled
for the points that it repeated.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 12 12 13

   * - XP1, XN1, XP2, XN2 (um)
     - Energy, tt_025C_1v80
     - Energy, tt_025C_1v80, tighter run
     - Energy, ss_100C_1v60
     - Delay, tt_025C_1v80
     - Settling, tt_025C_1v80
     - Settling, ss_100C_1v60
   * - 0.64, 0.42, 0.64, 0.42, drawn
     - 106.68 fJ
     - 106.69 fJ
     - 87.41 fJ
     - 220 ps
     - 302 ps
     - 503 ps
   * - 0.42, 0.42, 0.64, 0.42
     - 106.98 fJ
     - 106.97 fJ
     - 87.70 fJ
     - 239 ps
     - 341 ps
     - 533 ps
   * - 0.84, 0.42, 0.64, 0.42
     - 107.03 fJ
     - 107.13 fJ
     - 87.79 fJ
     - 221 ps
     - 304 ps
     - 507 ps
   * - 1, 0.42, 0.64, 0.42
     - 107.59 fJ
     -
     - 88.26 fJ
     - 222 ps
     - 305 ps
     - 509 ps
   * - 0.64, 0.64, 0.64, 0.42
     - 108.78 fJ
     -
     - 89.13 fJ
     - 197 ps
     - 292 ps
     - 452 ps
   * - 0.64, 0.84, 0.64, 0.42
     - 110.46 fJ
     -
     - 90.57 fJ
     - 194 ps
     - 293 ps
     - 457 ps
   * - 0.64, 0.42, 0.42, 0.42
     - 106.84 fJ
     - 106.89 fJ
     - 87.67 fJ
     - 247 ps
     - 328 ps
     - 546 ps
   * - 0.64, 0.42, 0.84, 0.42
     - 107.21 fJ
     -
     - 87.86 fJ
     - 208 ps
     - 292 ps
     - 487 ps
   * - 0.64, 0.42, 1, 0.42
     - 107.86 fJ
     -
     - 88.41 fJ
     - 203 ps
     - 296 ps
     - 480 ps
   * - 0.64, 0.42, 0.64, 0.64
     - 108.58 fJ
     -
     - 88.66 fJ
     - 225 ps
     - 309 ps
     - 514 ps
   * - 0.64, 0.42, 0.64, 0.84
     - 110.15 fJ
     -
     - 89.89 fJ
     - 230 ps
     - 315 ps
     - 523 ps

The table below confirms the drawn point on the extracted netlists of dapper_to_dual_1, the keeper, the XOR2 and
the carry pass stage, from doc/datasheets/runs/sizing_extracted.txt, beside the schematic figure.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Energy, schematic
     - Energy, extracted
     - Settling, schematic
     - Settling, extracted
   * - tt_025C_1v80
     - 106.68 fJ
     - 136.85 fJ
     - 302 ps
     - 445 ps
   * - ss_100C_1v60
     - 87.41 fJ
     - 111.61 fJ
     - 503 ps
     - 744 ps

The wiring and drawn diffusions of the extracted cells raise the energy by 28% at tt_025C_1v80.
