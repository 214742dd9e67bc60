.. ==============================================================================
.. dapper_xor2_1.rst  written by dapper.datasheets from Liberty; do not edit
.. ==============================================================================

=============
dapper_xor2_1
=============

1. Function
===========

dapper_xor2_1 is the complementary pass-transistor XOR2 that forms the propagate signal of each bit. Four
nfet_01v8 pass devices give X = A xor B and its complement X_N from dual-rail inputs. A and A_N reach the outputs
through the pass devices, and B and B_N drive their gates only. The outputs are reduced-swing nodes, and the
dapper_keeper_1 that sits on them in the slice holds them at full rail.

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
     - data input, true rail
     -
     - 4.61 fF
     - 4.89 fF
   * - A_N
     - input
     - data input, complement rail
     -
     - 4.60 fF
     - 4.87 fF
   * - B
     - input
     - gate input, true rail
     -
     - 2.16 fF
     - 2.13 fF
   * - B_N
     - input
     - gate input, complement rail
     -
     - 2.18 fF
     - 2.16 fF
   * - X
     - output
     - output, true rail, reduced swing
     - (A&!B)|(A_N&B)
     -
     -
   * - X_N
     - output
     - output, complement rail, reduced swing
     - (A_N&!B)|(A&B)
     -
     -
   * - VPWR, VGND, VPB, VNB
     - supply
     - power, ground and wells, as in the kit's cells
     -
     -
     -

The capacitance of a data input includes the charge that passes through an on pass device into the keeper and the
load on the output.

2. Layout
=========

The picture below is drawn by KLayout from build/gds/dapper_xor2_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_xor2_1.png
   :alt: layout of dapper_xor2_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__xor2_1, the kit's XOR2 of the smallest
drive. The areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_xor2_1
     - 7.51 um2
   * - dapper_xor2_1 with its dapper_keeper_1
     - 12.51 um2
   * - sky130_fd_sc_hd__xor2_1
     - 8.76 um2

3. Timing, energy and leakage
=============================

This section sets the arc from A to X, with B low, beside the arc from A to X of sky130_fd_sc_hd__xor2_1, at an
input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by bilinear interpolation inside the
Liberty tables. Delay is measured at half the supply and transition from 20% to 80% of it. Energy is one rise and
one fall of the input, without the energy that charges the load, as the kit's internal_power tables count it.
dapper_xor2_1 carries the load on each of its outputs, and its energy is summed over both outputs. The figures of
dapper_xor2_1 include the dapper_keeper_1 that every pass output carries in the slice, attached when the cell was
characterised, so its energy counts the keeper's supply and the energy that the data inputs deliver through the
pass devices. The characteriser drives every input from an ideal source, so a delay from a data input leaves out
the driving cell, whose resistance is in series with the pass device in use.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_xor2_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__xor2_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_xor2_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__xor2_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_xor2_1, tt_025C_1v80
     - sky130_fd_sc_hd__xor2_1, tt_025C_1v80
     - dapper_xor2_1, ss_100C_1v60
     - sky130_fd_sc_hd__xor2_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 68.0 ps
     - 112.8 ps
     - 117.2 ps
     - 193.9 ps
   * - Delay, output falling, 2 fF
     - 45.3 ps
     - 146.8 ps
     - 67.2 ps
     - 269.9 ps
   * - Transition, output rising, 2 fF
     - 127.2 ps
     - 84.2 ps
     - 185.0 ps
     - 139.7 ps
   * - Transition, output falling, 2 fF
     - 33.5 ps
     - 33.6 ps
     - 60.1 ps
     - 62.8 ps
   * - Energy per input cycle, 2 fF
     - 24.29 fJ
     - 16.89 fJ
     - 20.85 fJ
     - 14.16 fJ
   * - Delay, output rising, 10 fF
     - 161.1 ps
     - 223.4 ps
     - 291.6 ps
     - 372.9 ps
   * - Delay, output falling, 10 fF
     - 90.5 ps
     - 182.5 ps
     - 145.5 ps
     - 335.4 ps
   * - Transition, output rising, 10 fF
     - 291.4 ps
     - 233.3 ps
     - 447.9 ps
     - 378.3 ps
   * - Transition, output falling, 10 fF
     - 93.0 ps
     - 66.3 ps
     - 165.5 ps
     - 124.0 ps
   * - Energy per input cycle, 10 fF
     - 29.05 fJ
     - 17.04 fJ
     - 26.48 fJ
     - 14.26 fJ
   * - Leakage, mean over input states
     - 39 pW
     - 4.28 pW
     - 210 pW
     - 4690 pW
   * - Capacitance of A
     - 4.61 fF
     - 4.38 fF
     - 4.89 fF
     - 4.41 fF
