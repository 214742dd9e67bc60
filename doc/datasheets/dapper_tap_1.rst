.. ==============================================================================
.. dapper_tap_1.rst  written by dapper.datasheets from its layout and LEF; do not edit
.. ==============================================================================

============
dapper_tap_1
============

1. Function
===========

dapper_tap_1 ties the n-well to VPWR and the substrate to VGND. It holds no devices. A row of n tap contacts joins
the well to the VPWR rail and a row of p tap contacts joins the substrate to the VGND rail, each through li1 and
the rail's mcon. The tiler places a column of it at both ends of every bit row and between them as the template's
tap rule requires.

The table below lists the pins.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Pin
     - Direction
     - Use
   * - VPWR, VPB
     - inout
     - power rail, and the n-well that the n tap contacts tie to it
   * - VGND, VNB
     - inout
     - ground rail, and the substrate that the p tap contacts tie to it

2. Layout
=========

The picture below is drawn by KLayout from build/gds/dapper_tap_1.gds, the GDS that Magic streams from the
generated layout, with the kit's layer colours.

.. image:: dapper_tap_1.png
   :alt: layout of dapper_tap_1

The table below compares the cell with sky130_fd_sc_hd__tapvpwrvgnd_1, the kit's well tap. Sizes are read from
lef/dapper_tap_1.lef and the kit's libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef, and contacts are counted in
mag/dapper_tap_1.mag and the kit's libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - dapper_tap_1
     - sky130_fd_sc_hd__tapvpwrvgnd_1
   * - Width
     - 0.92 um
     - 0.46 um
   * - Height
     - 2.72 um
     - 2.72 um
   * - Area
     - 2.50 um2
     - 1.25 um2
   * - N tap contacts to VPWR
     - 4
     - 2
   * - P tap contacts to VGND
     - 2
     - 1

3. Spacing
==========

The template places a tap column at both ends of every bit row and at most 28 um apart between them, so no
diffusion lies more than 14 um from a tap, within the latch-up rules LU.2 and LU.3. The table below gives the
share of a long row that the taps take at that spacing, for this cell and for the kit's tap placed under the same
rule.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Tap
     - Column spacing
     - Share of the row
   * - dapper_tap_1
     - 28 um
     - 3.3%
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 28 um
     - 1.6%

4. Views
========

The Liberty of both corners holds the cell's area and its four supply pins, with no signal pin and no leakage,
since the cell has no device. A gate-level netlist that places the tap therefore reads into Yosys and links in
OpenROAD like any other cell of the library. The Verilog model has the supply ports alone. Like the keeper, the
tap has no output, so Yosys's opt_clean and OpenROAD's eliminate_dead_logic remove an instance of it that is not
marked to be kept.

5. Sign-off
===========

The cell passes signoff's drc, lvs, lef, pex, liberty and abutment checks, and it is the library's tap in the
abutment array and in the routed block. signoff's original check leaves out cells with no device, so it does not
compare this one with the kit's cells, and the pending list holds that as a fault of the tool. In its place a test
of the project, test_no_kit_cell_without_devices_equals_the_tap in tests/layout/test_tap.py, compares the
diffusion, poly and first metal of the built GDS with every kit cell that has no poly, under every turn, mirror
and move, and finds none equal. Diffusion is taken as diff and tap together, and first metal once as li1 and once
as met1. Each tap's diffusion runs the width of the cell between the edge clearances, because a tap that ended at
its contacts equalled sky130_fd_sc_hd__tap_2 in diffusion, poly and met1. The cell has no output, so signoff's
logic and arcs checks have nothing to simulate in it.
