.. ==============================================================================
.. dapper_carry_buf_1.rst  written by dapper.datasheets from Liberty; do not edit
.. ==============================================================================

==================
dapper_carry_buf_1
==================

1. Function
===========

dapper_carry_buf_1 restores the carry pair after a segment of carry pass stages and drives the next segment. A
cross-coupled pfet_01v8 pair on CI and CI_N, kept as weak as dapper_keeper_1, lifts whichever input is high to
VPWR, and two inverters from VPWR and VGND give CO, which follows CI, and CO_N, which follows CI_N. CI, CI_N, CO
and CO_N lie under the met2 tracks of the template's carry column, so a column of buffers lines up with the carry
pass stages above and below it.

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
   * - CI
     - input
     - carry in, true rail, kept node
     -
     - 4.30 fF
     - 4.26 fF
   * - CI_N
     - input
     - carry in, complement rail, kept node
     -
     - 3.98 fF
     - 3.94 fF
   * - CO
     - output
     - carry out, true rail, full swing
     - !CI_N
     -
     -
   * - CO_N
     - output
     - carry out, complement rail, full swing
     - !CI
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

The picture below is drawn by KLayout from build/gds/dapper_carry_buf_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_carry_buf_1.png
   :alt: layout of dapper_carry_buf_1

The table below compares the area of the cell with that of sky130_fd_sc_hd__buf_1, the kit's buffer of the
smallest drive. The areas are read from the tt_025C_1v80 Liberty files named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Area
   * - dapper_carry_buf_1
     - 10.01 um2
   * - sky130_fd_sc_hd__buf_1
     - 3.75 um2

3. Timing, energy and leakage
=============================

This section sets the arc from CI_N to CO, with no side condition, beside the arc from A to X of
sky130_fd_sc_hd__buf_1, at an input transition of 40 ps and loads of 2 fF and 10 fF. Every figure is read by
bilinear interpolation inside the Liberty tables. Delay is measured at half the supply and transition from 20% to
80% of it. Energy is one rise and one fall of the input, without the energy that charges the load, as the kit's
internal_power tables count it. dapper_carry_buf_1 carries the load on each of its outputs, and its energy is
summed over both outputs.

The columns come from these files, the kit's in libs.ref/sky130_fd_sc_hd/lib under the kit's root.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - File
   * - dapper_carry_buf_1, tt_025C_1v80
     - lib/dapper_tt_025C_1v80.lib
   * - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - dapper_carry_buf_1, ss_100C_1v60
     - lib/dapper_ss_100C_1v60.lib
   * - sky130_fd_sc_hd__buf_1, ss_100C_1v60
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The table below gives the figures at these points.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - dapper_carry_buf_1, tt_025C_1v80
     - sky130_fd_sc_hd__buf_1, tt_025C_1v80
     - dapper_carry_buf_1, ss_100C_1v60
     - sky130_fd_sc_hd__buf_1, ss_100C_1v60
   * - Delay, output rising, 2 fF
     - 42.2 ps
     - 72.3 ps
     - 51.4 ps
     - 126.1 ps
   * - Delay, output falling, 2 fF
     - 36.8 ps
     - 80.8 ps
     - 54.4 ps
     - 138.9 ps
   * - Transition, output rising, 2 fF
     - 37.5 ps
     - 36.7 ps
     - 48.5 ps
     - 61.0 ps
   * - Transition, output falling, 2 fF
     - 26.8 ps
     - 23.3 ps
     - 43.5 ps
     - 44.0 ps
   * - Energy per input cycle, 2 fF
     - 16.20 fJ
     - 16.04 fJ
     - 12.67 fJ
     - 13.68 fJ
   * - Delay, output rising, 10 fF
     - 93.9 ps
     - 136.3 ps
     - 118.7 ps
     - 230.9 ps
   * - Delay, output falling, 10 fF
     - 78.3 ps
     - 118.1 ps
     - 123.3 ps
     - 208.0 ps
   * - Transition, output rising, 10 fF
     - 113.0 ps
     - 127.7 ps
     - 147.4 ps
     - 205.4 ps
   * - Transition, output falling, 10 fF
     - 79.6 ps
     - 65.6 ps
     - 134.6 ps
     - 126.8 ps
   * - Energy per input cycle, 10 fF
     - 17.01 fJ
     - 16.39 fJ
     - 13.19 fJ
     - 13.94 fJ
   * - Leakage, mean over input states
     - 413 pW
     - 1.18 pW
     - 2430 pW
     - 4390 pW
   * - Capacitance of CI_N and A
     - 3.98 fF
     - 2.10 fF
     - 3.94 fF
     - 2.06 fF

The kit's buffer draws both of its pfets as pfet_01v8_hvt in its SPICE netlist, and the template allows pfet_01v8
only, so dapper_carry_buf_1 leaks far more at tt_025C_1v80.

4. Sizing
=========

The inverter widths were chosen by the carry buffer sizing bench, dapper.studies.buffer_sizing, on the schematics
with the kit's models. An ideal carry drives a buffer, which drives a segment of carry pass stages with a
dapper_keeper_1 on every node. The segment ends in a second buffer, which drives a second segment, and a third
buffer ends that one and drives the first stage of the next. Every stage propagates, and all three buffers take
the point under test. Energy is the charge drawn from the supply of the second buffer and of the keepers of its
segment, times the supply, over one carry cycle of a rise and a fall, because that buffer reads a kept node as a
buffer in the chain does. Settling is the longest time for a segment's last node to come within 20 mV of its
rails, the first segment from the ideal edge and the second from the first segment's last node crossing half the
supply.

The bench swept XP3 and XP4 together over 0.42, 0.55, 0.64, 0.84, 1.26, 1.68 um and XN3 and XN4 together over
0.42, 0.55, 0.64, 0.84 um, all at L 0.15 um with the keeper pair at 0.42/0.15 um, in segments of 4 and 8 stages at
both corners. All 24 points settle within one addition's window in every run, and the choice is made among those
by the energy at tt_025C_1v80 summed over the two lengths. The bench ran the four least of them again at
tt_025C_1v80 with a tenth of the relative tolerance and half the time step, and the drawn point has the least
energy in that run.

The table below gives the drawn point and every point that differs from it in one width, from
doc/datasheets/runs/buffer_sizing.txt. Energies are those of the grid run, and the column of the tighter run,
summed over both lengths, is filled for the points that it repeated.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - XP3 and XP4, XN3 and XN4 (um)
     - Energy, tt_025C_1v80, 4 stages
     - Energy, tt_025C_1v80, 8 stages
     - Energy, tt_025C_1v80, both, tighter run
     - Energy, ss_100C_1v60, 8 stages
     - Settling, tt_025C_1v80, 8 stages
     - Settling, ss_100C_1v60, 8 stages
   * - 0.84, 0.42, drawn
     - 102.87 fJ
     - 200.37 fJ
     - 303.35 fJ
     - 167.89 fJ
     - 1907 ps
     - 3795 ps
   * - 0.42, 0.42
     - 106.93 fJ
     - 208.61 fJ
     -
     - 174.11 fJ
     - 1866 ps
     - 3711 ps
   * - 0.55, 0.42
     - 104.28 fJ
     - 204.19 fJ
     - 308.55 fJ
     - 170.10 fJ
     - 1872 ps
     - 3724 ps
   * - 0.64, 0.42
     - 103.13 fJ
     - 202.00 fJ
     - 305.24 fJ
     - 168.77 fJ
     - 1880 ps
     - 3741 ps
   * - 1.26, 0.42
     - 105.84 fJ
     - 201.90 fJ
     - 307.81 fJ
     - 170.34 fJ
     - 1979 ps
     - 3938 ps
   * - 1.68, 0.42
     - 110.38 fJ
     - 205.90 fJ
     -
     - 174.46 fJ
     - 2056 ps
     - 4092 ps
   * - 0.84, 0.55
     - 106.50 fJ
     - 206.74 fJ
     -
     - 174.84 fJ
     - 1853 ps
     - 3659 ps
   * - 0.84, 0.64
     - 109.36 fJ
     - 212.38 fJ
     -
     - 179.22 fJ
     - 1822 ps
     - 3612 ps
   * - 0.84, 0.84
     - 115.09 fJ
     - 222.97 fJ
     -
     - 187.02 fJ
     - 1799 ps
     - 3567 ps

The table below repeats the drawn point on the extracted netlists of dapper_carry_buf_1, the carry pass stage and
the keeper, from doc/datasheets/runs/buffer_sizing_extracted.txt, beside the schematic figure.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner and segment
     - Energy, schematic
     - Energy, extracted
     - Settling, schematic
     - Settling, extracted
   * - tt_025C_1v80, 4 stages
     - 102.87 fJ
     - 146.93 fJ
     - 714 ps
     - 1026 ps
   * - tt_025C_1v80, 8 stages
     - 200.37 fJ
     - 277.88 fJ
     - 1907 ps
     - 2596 ps
   * - ss_100C_1v60, 4 stages
     - 86.70 fJ
     - 122.49 fJ
     - 1386 ps
     - 1969 ps
   * - ss_100C_1v60, 8 stages
     - 167.89 fJ
     - 229.53 fJ
     - 3795 ps
     - 5147 ps
