.. ==============================================================================
.. dapper_carry_pass_1.rst  written by dapper.datasheets from Liberty; do not edit
.. ==============================================================================

===================
dapper_carry_pass_1
===================

1. Function
===========

dapper_carry_pass_1 is one stage of the carry chain. Four nfet_01v8 pass devices select the incoming carry CI when
the propagate signal P is high and the operand G when P is low, on both rails. CI, CI_N, G and G_N reach the
outputs through the pass devices, and P and P_N drive their gates only. The outputs are reduced-swing nodes, and
the dapper_keeper_1 that sits on them in the slice holds them at full rail.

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
   * - P
     - input
     - gate input, true rail
     -
     - 1.87 fF
     - 1.84 fF
   * - P_N
     - input
     - gate input, complement rail
     -
     - 2.04 fF
     - 2.01 fF
   * - CI
     - input
     - data input, carry in, true rail
     -
     - 3.65 fF
     - 3.88 fF
   * - CI_N
     - input
     - data input, carry in, complement rail
     -
     - 3.66 fF
     - 3.89 fF
   * - G
     - input
     - data input, true rail
     -
     - 3.71 fF
     - 3.94 fF
   * - G_N
     - input
     - data input, complement rail
     -
     - 3.65 fF
     - 3.88 fF
   * - CO
     - output
     - carry out, true rail, reduced swing
     - (P&CI)|(!P&G)
     -
     -
   * - CO_N
     - output
     - carry out, complement rail, reduced swing
     - (P&CI_N)|(!P&G_N)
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

The picture below is drawn by KLayout from build/gds/dapper_carry_pass_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_carry_pass_1.png
   :alt: layout of dapper_carry_pass_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__mux2_1, the kit's two-input
multiplexer of the smallest drive, with S in the place of P, A1 in the place of CI and A0 in the place of G. The
areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_carry_pass_1
     - 10.01 um2
   * - dapper_carry_pass_1 with its dapper_keeper_1
     - 15.01 um2
   * - sky130_fd_sc_hd__mux2_1
     - 11.26 um2

3. Timing, energy and leakage
=============================

This section sets the arc from CI to CO, with G low and P high, beside the arc from A1 to X of
sky130_fd_sc_hd__mux2_1, at an input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by
bilinear interpolation inside the Liberty tables. Delay is measured at half the supply and transition from 20% to
80% of it. Energy is one rise and one fall of the input, without the energy that charges the load, as the kit's
internal_power tables count it. dapper_carry_pass_1 carries the load on each of its outputs, and its energy is
summed over both outputs. The figures of dapper_carry_pass_1 include the dapper_keeper_1 that every pass output
carries in the slice, attached when the cell was characterised, so its energy counts the keeper's supply and the
energy that the data inputs deliver through the pass devices. The characteriser drives every input from an ideal
source, so a delay from a data input leaves out the driving cell, whose resistance is in series with the pass
device in use.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_carry_pass_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__mux2_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_carry_pass_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__mux2_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_carry_pass_1, tt_025C_1v80
     - sky130_fd_sc_hd__mux2_1, tt_025C_1v80
     - dapper_carry_pass_1, ss_100C_1v60
     - sky130_fd_sc_hd__mux2_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 64.4 ps
     - 109.1 ps
     - 110.5 ps
     - 206.2 ps
   * - Delay, output falling, 2 fF
     - 41.5 ps
     - 278.6 ps
     - 60.4 ps
     - 627.0 ps
   * - Transition, output rising, 2 fF
     - 119.7 ps
     - 39.1 ps
     - 173.5 ps
     - 71.0 ps
   * - Transition, output falling, 2 fF
     - 29.4 ps
     - 51.7 ps
     - 51.8 ps
     - 104.7 ps
   * - Energy per input cycle, 2 fF
     - 20.47 fJ
     - 19.24 fJ
     - 17.61 fJ
     - 16.23 fJ
   * - Delay, output rising, 10 fF
     - 156.6 ps
     - 163.6 ps
     - 283.9 ps
     - 298.4 ps
   * - Delay, output falling, 10 fF
     - 86.6 ps
     - 334.9 ps
     - 138.6 ps
     - 734.4 ps
   * - Transition, output rising, 10 fF
     - 283.3 ps
     - 102.7 ps
     - 436.1 ps
     - 170.6 ps
   * - Transition, output falling, 10 fF
     - 88.7 ps
     - 92.2 ps
     - 157.5 ps
     - 181.8 ps
   * - Energy per input cycle, 10 fF
     - 25.15 fJ
     - 20.96 fJ
     - 23.18 fJ
     - 17.44 fJ
   * - Leakage, mean over input states
     - 39 pW
     - 4.03 pW
     - 211 pW
     - 6130 pW
   * - Capacitance of CI and A1
     - 3.65 fF
     - 1.88 fF
     - 3.88 fF
     - 1.83 fF
