.. ==============================================================================
.. dapper_maj3_1.rst  written by dapper.datasheets from Liberty; do not edit
.. ==============================================================================

=============
dapper_maj3_1
=============

1. Function
===========

dapper_maj3_1 is the differential cascode voltage switch majority gate that generates the carry of bit 0 and
drives the first carry node at full rail. Two nfet_01v8 trees of W 0.84 um, drawn as two fingers each, pull one of
the inner nodes low, the true tree when at least two of A, B and C are high and the complement tree otherwise. A
cross-coupled pfet_01v8 pair lifts the other inner node to VPWR, and two inverters drive X and X_N from them.
Every input drives gates only.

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
     - 4.00 fF
     - 3.89 fF
   * - A_N
     - input
     - input, complement rail
     -
     - 4.17 fF
     - 4.06 fF
   * - B
     - input
     - input, true rail
     -
     - 3.21 fF
     - 3.11 fF
   * - B_N
     - input
     - input, complement rail
     -
     - 3.07 fF
     - 2.97 fF
   * - C
     - input
     - input, carry in, true rail
     -
     - 1.85 fF
     - 1.79 fF
   * - C_N
     - input
     - input, carry in, complement rail
     -
     - 1.77 fF
     - 1.71 fF
   * - X
     - output
     - output, true rail, full swing
     - (A&B)|(C&(A|B))
     -
     -
   * - X_N
     - output
     - output, complement rail, full swing
     - !((A&B)|(C&(A|B)))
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

The picture below is drawn by KLayout from build/gds/dapper_maj3_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_maj3_1.png
   :alt: layout of dapper_maj3_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__maj3_1, the kit's majority gate of the
smallest drive. The areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_maj3_1
     - 35.03 um2
   * - sky130_fd_sc_hd__maj3_1
     - 10.01 um2

3. Timing, energy and leakage
=============================

This section sets the arc from A to X, with B low and C high, beside the arc from A to X of
sky130_fd_sc_hd__maj3_1, at an input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by
bilinear interpolation inside the Liberty tables. Delay is measured at half the supply and transition from 20% to
80% of it. Energy is one rise and one fall of the input, without the energy that charges the load, as the kit's
internal_power tables count it. dapper_maj3_1 carries the load on each of its outputs, and its energy is summed
over both outputs.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_maj3_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__maj3_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_maj3_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__maj3_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_maj3_1, tt_025C_1v80
     - sky130_fd_sc_hd__maj3_1, tt_025C_1v80
     - dapper_maj3_1, ss_100C_1v60
     - sky130_fd_sc_hd__maj3_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 146.0 ps
     - 137.2 ps
     - 258.4 ps
     - 264.3 ps
   * - Delay, output falling, 2 fF
     - 308.8 ps
     - 329.8 ps
     - 523.1 ps
     - 707.5 ps
   * - Transition, output rising, 2 fF
     - 78.5 ps
     - 43.7 ps
     - 127.4 ps
     - 77.6 ps
   * - Transition, output falling, 2 fF
     - 43.6 ps
     - 58.0 ps
     - 67.1 ps
     - 126.7 ps
   * - Energy per input cycle, 2 fF
     - 97.27 fJ
     - 26.02 fJ
     - 87.00 fJ
     - 20.06 fJ
   * - Delay, output rising, 10 fF
     - 263.1 ps
     - 196.8 ps
     - 431.4 ps
     - 363.1 ps
   * - Delay, output falling, 10 fF
     - 367.2 ps
     - 387.4 ps
     - 613.5 ps
     - 833.4 ps
   * - Transition, output rising, 10 fF
     - 221.2 ps
     - 115.5 ps
     - 313.9 ps
     - 190.3 ps
   * - Transition, output falling, 10 fF
     - 95.0 ps
     - 97.8 ps
     - 152.8 ps
     - 214.8 ps
   * - Energy per input cycle, 10 fF
     - 98.10 fJ
     - 28.12 fJ
     - 87.57 fJ
     - 21.72 fJ
   * - Leakage, mean over input states
     - 74.5 pW
     - 2.09 pW
     - 418 pW
     - 3670 pW
   * - Capacitance of A
     - 4.00 fF
     - 2.75 fF
     - 3.89 fF
     - 2.63 fF
