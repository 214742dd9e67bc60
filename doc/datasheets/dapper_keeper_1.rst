.. ==============================================================================
.. dapper_keeper_1.rst  written by dapper.datasheets from the schematic, its LEF and the records of runs; do not edit
.. ==============================================================================

===============
dapper_keeper_1
===============

1. Function
===========

dapper_keeper_1 holds a pass pair at full rail. It is a cross-coupled pfet_01v8 pair alone. Once the pass network
has pulled one node of the pair low, the pfet that this node gates lifts the other node from the pass device's
reduced high level to VPWR. The pfets are kept weak, because the pass network must pull a node low against the
pfet that still holds it high. In the bit row one keeper sits on the XOR2 outputs that carry P and one on every
carry node after the first.

The table below lists the pins. The keeper has no output of its own, since its pins are the nodes that it holds.
Its Liberty gives both pins as inputs, with their capacitance and the cell's leakage, and no arc, so that static
timing takes the slew of a kept node from the cell that drives it.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Pin
     - Direction
     - Use
   * - A
     - input
     - kept node, true rail
   * - A_N
     - input
     - kept node, complement rail
   * - VPWR, VGND, VPB, VNB
     - supply
     - power, ground and wells, as in the kit's cells

Nothing reads a keeper's pins, so a synthesis or placement flow takes the cell for unused logic. In a run of the
stock sky130hd flow on a 4-bit adder of the library's cells, Yosys's opt_clean removed every keeper, and so did
OpenROAD's eliminate_dead_logic at floorplan, whether the pins were inputs or inout. A block that synthesises or
places the keeper therefore marks each instance (* keep *) for Yosys and dont_touch in OpenROAD from before the
floorplan to the supply grid, which kept all five keepers of that adder through routing. The library's own tiler
places its instances directly and needs neither.

The table below gives the devices as cells/dapper_keeper_1.cdl draws them.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - Model
     - W
     - L
   * - XP1
     - pfet_01v8
     - 0.42 um
     - 0.15 um
   * - XP2
     - pfet_01v8
     - 0.42 um
     - 0.15 um

2. Layout
=========

The picture below is drawn by KLayout from build/gds/dapper_keeper_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_keeper_1.png
   :alt: layout of dapper_keeper_1

The cell is 1.84 um wide and 2.72 um high, 5.00 um2, as its LEF, lef/dapper_keeper_1.lef, gives it.

3. Input capacitance
====================

The capacitance that the keeper adds to each node it holds is measured on its extracted netlist by
dapper.studies.keeper, from doc/datasheets/runs/keeper_cin.txt. Both pins are driven from ideal sources by a small
signal at 0.1 GHz in antiphase, as the pair moves in use, in each of the two held states. Each figure is the
imaginary part of the pin's admittance over the angular frequency, as the mean of the two states. The swing bench
measures the same capacitance from the charge over a full swing, and the second simulations document compares the
two at tt_025C_1v80.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Pin
     - Capacitance, tt_025C_1v80
     - Capacitance, ss_100C_1v60
   * - A
     - 1.75 fF
     - 1.77 fF
   * - A_N
     - 1.63 fF
     - 1.66 fF

4. Ratio margin
===============

The margin is the first width of both keeper pfets at which a node that the pass network pulls low no longer
reaches 0.02 V within one addition's window, over the drawn width. It is read from the output of the margin bench,
dapper.studies.margin, at each corner (doc/datasheets/runs/margin_tt_025C_1v80.txt,
doc/datasheets/runs/margin_ss_100C_1v60.txt) and, as the least over 30 mismatch samples at tt_025C_1v80, from
doc/datasheets/runs/margin_tt_025C_1v80_sample_*.txt. The bounds are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 16 15 15

   * - Keeper
     - tt_025C_1v80
     - ss_100C_1v60
     - Mismatch, least of 30
     - Bound
     - Bound under mismatch
   * - P keeper behind one XOR2 pass device
     - 50
     - 32
     - 24
     - at least 2
     - at least 1.5
   * - carry keepers and the carry buffer's pair, least over the drivers
     - 24
     - 14
     - 11
     - at least 2
     - at least 1.5

5. Sizing
=========

The sizing bench, dapper.studies.sizing, set the keeper pfets against two alternatives on the schematics, with the
drawn converter, in the bench that the converter's datasheet describes. Energy is per input cycle, over the whole
bit row and over the P keeper's own supply. The margin is taken on a ladder of multiples of the keeper, 1, 2, 3,
4, 6, 8, 12, 16, 24, 32, 48, 64, on the P keeper behind the XOR2 by the same 0.02 V criterion, and the column
gives the first multiple on the ladder that fails. The energies at tt_025C_1v80 come from the bench's tighter run.
The drawn keeper has the least energy at tt_025C_1v80 among those whose kept nodes settle at both corners and
whose margin is at least 2. The table below gives the alternatives, from doc/datasheets/runs/sizing.txt.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 13 13

   * - Keeper W/L (um)
     - Energy, tt_025C_1v80
     - P keeper, tt_025C_1v80
     - Energy, ss_100C_1v60
     - Settling, ss_100C_1v60
     - Margin, tt_025C_1v80
     - Margin, ss_100C_1v60
   * - 0.42/0.15, drawn
     - 106.69 fJ
     - 14.99 fJ
     - 87.41 fJ
     - 503 ps
     - 64
     - 32
   * - 0.42/0.30
     - 108.03 fJ
     - 13.34 fJ
     - 88.56 fJ
     - 626 ps
     - above 64
     - 64
   * - 0.55/0.15
     - 111.93 fJ
     - 17.71 fJ
     - 92.33 fJ
     - 531 ps
     - 48
     - 24

On the extracted netlists of the converter, the XOR2, the carry pass stage and the keeper, from
doc/datasheets/runs/sizing_extracted.txt, the drawn keeper's ladder first fails at 48 at tt_025C_1v80 and at 32 at
ss_100C_1v60.
