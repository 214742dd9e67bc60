.. ==============================================================================
.. dapper_restore_1.rst  written by dapper.datasheets from Liberty; do not edit
.. ==============================================================================

================
dapper_restore_1
================

1. Function
===========

dapper_restore_1 restores a pass pair to full rail and drives it on. A cross-coupled pfet_01v8 pair on A and A_N
lifts whichever input is high to VPWR, and two inverters give X, which follows A, and X_N, which follows A_N. The
restorer pfets are kept weak, because a pass network must pull an input low against the restorer that still holds
it high.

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
     - input, true rail
     -
     - 3.11 fF
     - 3.06 fF
   * - A_N
     - input
     - input, complement rail
     -
     - 3.01 fF
     - 2.96 fF
   * - X
     - output
     - output, true rail, full swing
     - !A_N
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

The picture below is drawn by KLayout from build/gds/dapper_restore_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_restore_1.png
   :alt: layout of dapper_restore_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__buf_1, the kit's buffer of the
smallest drive. The areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_restore_1
     - 10.01 um2
   * - sky130_fd_sc_hd__buf_1
     - 3.75 um2

3. Timing, energy and leakage
=============================

This section sets the arc from A_N to X, with no side condition, beside the arc from A to X of
sky130_fd_sc_hd__buf_1, at an input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by
bilinear interpolation inside the Liberty tables. Delay is measured at half the supply and transition from 20% to
80% of it. Energy is one rise and one fall of the input, without the energy that charges the load, as the kit's
internal_power tables count it. dapper_restore_1 carries the load on each of its outputs, and its energy is summed
over both outputs.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_restore_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_restore_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__buf_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_restore_1, tt_025C_1v80
     - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - dapper_restore_1, ss_100C_1v60
     - sky130_fd_sc_hd__buf_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 60.1 ps
     - 72.3 ps
     - 79.8 ps
     - 126.1 ps
   * - Delay, output falling, 2 fF
     - 33.0 ps
     - 80.8 ps
     - 47.6 ps
     - 138.9 ps
   * - Transition, output rising, 2 fF
     - 56.0 ps
     - 36.7 ps
     - 78.9 ps
     - 61.0 ps
   * - Transition, output falling, 2 fF
     - 22.1 ps
     - 23.3 ps
     - 33.7 ps
     - 44.0 ps
   * - Energy per input cycle, 2 fF
     - 10.79 fJ
     - 16.04 fJ
     - 8.24 fJ
     - 13.68 fJ
   * - Delay, output rising, 10 fF
     - 165.6 ps
     - 136.3 ps
     - 226.7 ps
     - 230.9 ps
   * - Delay, output falling, 10 fF
     - 74.4 ps
     - 118.1 ps
     - 116.3 ps
     - 208.0 ps
   * - Transition, output rising, 10 fF
     - 210.6 ps
     - 127.7 ps
     - 292.0 ps
     - 205.4 ps
   * - Transition, output falling, 10 fF
     - 73.8 ps
     - 65.6 ps
     - 124.7 ps
     - 126.8 ps
   * - Energy per input cycle, 10 fF
     - 11.50 fJ
     - 16.39 fJ
     - 8.67 fJ
     - 13.94 fJ
   * - Leakage, mean over input states
     - 55.2 pW
     - 1.18 pW
     - 396 pW
     - 4390 pW
   * - Capacitance of A_N and A
     - 3.01 fF
     - 2.10 fF
     - 2.96 fF
     - 2.06 fF
