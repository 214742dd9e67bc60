=====================
Dapper row template
=====================

1. Design
=========

The row template fixes the geometry that every Dapper cell and the tiler share. It follows the row conventions
of sky130_fd_sc_hd, so Dapper cells and kit cells abut in the same rows. The generator and the tiler read every
number below from the module ``dapper/layout/template.py``. The module stores each length as an integer in Magic's
internal unit of 5 nm, and this document gives the lengths in um. Each table also names the constant that holds
the value.

2. Site and rows
================

Every cell sits on the kit's unithd site, and one bit of the adder is one row, as the table below sets out.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - Site
     - unithd
     - SITE_NAME
   * - Site width
     - 0.46 um, and every cell width is a multiple of it
     - SITE_WIDTH
   * - Cell height
     - 2.72 um
     - CELL_HEIGHT
   * - Bit pitch
     - one row, so equal to the cell height
     - BIT_PITCH
   * - Row orientation
     - bit 0 at R0 and odd bits flipped about the x axis (MX), so neighbouring bits share a rail
     - ODD_ROW_FLIP

3. Rails
========

Each cell carries the kit's four supply pins VPWR, VGND, VPB and VNB. The two rails run across the full width of
the cell with the dimensions in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - VPWR rail
     - met1, centred on the top edge of the cell
     -
   * - VGND rail
     - met1, centred on the bottom edge of the cell
     -
   * - Met1 rail width
     - 0.48 um
     - RAIL_MET1_WIDTH
   * - Li1 rail under the met1 rail
     - 0.17 um wide
     - RAIL_LI_WIDTH
   * - Mcon pitch along the rail
     - 0.46 um
     - RAIL_MCON_PITCH
   * - First mcon
     - starts at x = 0.145 um, so each mcon is centred on a site
     - RAIL_MCON_FIRST

4. Wells and implants
=====================

The n-well covers the pfet half of the row. The nsdm and psdm implants run across the full width of the cell,
like those of the kit's rows, and the generator writes them into the .mag file as Magic mask hints. The kit's
rows also carry hvtp along the VPWR edge, so a Dapper cell carries a band of hvtp there too, with a hole that
clears every one of its own pfet gates by the rule's spacing. Without the band, a kit cell and a Dapper cell in
neighbouring rows would meet at an hvtp corner. The table below gives the extents, with y measured from the
bottom edge of the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - N-well bottom edge
     - y = 1.305 um
     - NWELL_BOTTOM
   * - N-well top edge
     - y = 2.91 um
     - NWELL_TOP
   * - N-well past each side of the cell
     - 0.19 um
     - NWELL_OVERHANG
   * - Nsdm implant
     - from y = −0.19 um to 1.015 um
     - NSDM_BOTTOM, NSDM_TOP
   * - Psdm implant
     - from y = 1.355 um to 2.91 um
     - PSDM_BOTTOM, PSDM_TOP
   * - Hvtp band
     - from y = 1.25 um to 2.91 um, less a hole 0.18 um clear of the pfet gates
     - HVTP_BOTTOM, HVTP_TOP, HVTP_GATE_SPACE
   * - Least hvtp width
     - 0.38 um, so a band narrower than that under the hole is left out
     - HVTP_MIN_WIDTH

5. Devices
==========

The cells use only the kit's standard 1.8 V devices, with no hvt device and no standard-cell marker (no areaid.sc,
no scnfet or scpfet). The table below gives the devices and their sizes.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - Nfet
     - sky130_fd_pr__nfet_01v8, Magic type nfet
     - DEVICE_MODELS
   * - Pfet
     - sky130_fd_pr__pfet_01v8, Magic type pfet
     - DEVICE_MODELS
   * - Least device width, pass devices included
     - 0.42 um
     - MIN_WIDTH
   * - Widest nfet
     - 0.73 um, which keeps the nfet diffusion 0.34 um from the n-well
     - NMOS_MAX_WIDTH
   * - Widest pfet
     - 0.86 um, which keeps the pfet diffusion 0.18 um inside the n-well
     - PMOS_MAX_WIDTH
   * - Device length
     - 0.15 um
     - PASS_LENGTH
   * - Nfet diffusion bottom edge
     - y = 0.235 um
     - NDIFF_BOTTOM
   * - Pfet diffusion top edge
     - y = 2.35 um, low enough for the hvtp band above the gates
     - PDIFF_TOP

6. Routing tracks
=================

Data runs along the bit on met1 and met3, and the carry and control run across the bits on met2. Inside a cell
the wiring is li1, with met1 straps only where nets must cross, and every strap is an OBS in the LEF. A strap
sits on one of the met1 track heights and closes that track over its length, because two nets whose terminals
alternate along the row, as the outputs and tree nodes of a DCVS gate always do, cannot both stay on li1. The
cells that need no strap leave every met1 track free. The tiler's track report lists, for each cell with straps,
how many tracks the straps close and how many nets must pass over the cell. Every pin is on li1 and offers at
least two places on met1 track heights, clear of the cell's own met1, where a router can drop an mcon. Each
signal pin in the LEF carries ANTENNAGATEAREA, the
area of poly over diffusion on its net, and ANTENNADIFFAREA, the source and drain diffusion that its contacts
join, both taken from the drawn shapes, so that a router can judge and repair antennas on the wires it adds.

The table below gives the tracks.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - Met1 data tracks, horizontal
     - y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um
     - MET1_TRACKS
   * - Met1 track pitch
     - 0.34 um
     - MET1_PITCH
   * - Met2 carry and control tracks, vertical
     - x = 0.23 um + k times the met2 pitch, and carry cells put their CI and CO pins on the same tracks in every
       bit
     - MET2_OFFSET
   * - Met2 track pitch
     - 0.46 um
     - MET2_PITCH
   * - Met3 operand tracks, horizontal
     - four a bit, carrying the operand rails over the carry columns
     - MET3_PER_BIT
   * - Met3 track pitch
     - 0.68 um
     - MET3_PITCH
   * - In-cell li1 levels
     - 0.17 um apart from y = 0 to 2.72 um, the met1 track heights among them
     - LEVEL_PITCH in dapper/layout/tracks.py
   * - In-cell column grid
     - 0.23 um, with diffusion contacts on even columns from x = 0.46 um and gates on odd ones
     - COLUMN_PITCH

The carry runs across the bits on met2, so every carry cell puts its carry pins under the same met2 tracks,
counted from the cell's left edge. The true rail enters and leaves on one track and the complement rail on
another, so that carry cells standing in one column of the block have their carry pins under the same two
tracks in every bit. The table below gives the carry column, which the module holds as CARRY_TRACKS.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin
     - Met2 track
     - x from the left edge
     - Rail
   * - CI, CO
     - 0
     - 0.23 um
     - true
   * - CI_N, CO_N
     - 3
     - 1.61 um
     - complement

A pin's entry in the cell's parameter file takes ``track = "carry"`` for its track in the carry column, or
``track = K`` for the met2 track K counted from 0 at the left edge, in place of a side. The generator then draws
one of the pin's devices towards that track, and the router takes the pin's first access point on the grid column
under the track, so that the pin's li1 covers an mcon centred on the track at a met1 track height, clear of the
cell's own met1. The router takes the second access point under the track too where the pin's li1 already crosses
it at a second met1 track height, and elsewhere on the pin otherwise. A pin that offers no access point under its
track stops the generator, as does a track that is neither ``carry`` nor a whole number from 0, a carry track on a
pin that the carry column does not hold, and a track together with a side.

Rows of odd bits are flipped about the x axis, which reverses the order of a cell's CI and CO access points
along their track. A met2 wire that runs straight up the track from one bit's CO to the next bit's CI therefore
passes over the CO access point of the bit above, so two carry cells of neighbouring bits cannot be joined on
one straight track alone.

7. Tap rule
===========

Every bit row has a tap column at each end and further tap columns in between, so that no diffusion lies too far
from a tap. The table below gives the rule.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - Tap cell
     - dapper_tap_1, with an ntap to VPWR and a ptap to VGND
     - TAP_CELL
   * - Distance between tap columns
     - at most 28 um
     - TAP_SPACING_MAX
   * - Distance from any diffusion to a tap
     - at most 14 um, against 15 um allowed by rules LU.2 and LU.3
     - TAP_REACH_MAX

8. Drawing rules of the generator
=================================

The generator also draws each cell to the spacing and enclosure values below, which the module holds in its
RULES table.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - Item
     - Value
     - Key in RULES
   * - Poly width
     - 0.15 um
     - poly_width
   * - Poly spacing
     - 0.21 um
     - poly_space
   * - Poly end cap past diffusion
     - 0.13 um
     - poly_endcap
   * - Poly to diffusion spacing
     - 0.075 um
     - poly_diff_space
   * - Diffusion spacing
     - 0.27 um
     - diff_space
   * - Diffusion to cell edge spacing
     - 0.135 um
     - edge_diff_space
   * - Licon size
     - 0.17 um
     - licon_size
   * - Licon spacing
     - 0.17 um
     - licon_space
   * - Licon enclosure by diffusion
     - 0.06 um
     - licon_diff_enclose
   * - Diffusion licon to gate spacing
     - 0.07 um
     - licon_gate_space
   * - Poly licon to n diffusion spacing
     - 0.19 um
     - polycon_diff_space
   * - Poly licon to p diffusion spacing, which adds the psdm margin
     - 0.235 um
     - polycon_pdiff_space
   * - Poly enclosure of a poly licon, sides
     - 0.05 um
     - polycon_poly_side
   * - Poly enclosure of a poly licon, ends
     - 0.08 um
     - polycon_poly_end
   * - Li1 width
     - 0.17 um
     - li_width
   * - Li1 spacing
     - 0.17 um
     - li_space
   * - Li1 end enclosure of a licon
     - 0.08 um
     - li_licon_end
   * - Mcon size
     - 0.17 um
     - mcon_size
   * - Mcon spacing
     - 0.19 um
     - mcon_space
   * - Met1 width of an in-cell strap between its mcons
     - 0.14 um
     - met1_width
   * - Met1 spacing between in-cell straps
     - 0.14 um
     - met1_space
   * - Met1 enclosure of an mcon along a strap
     - 0.06 um
     - met1_mcon_end
   * - Met1 enclosure of an mcon across a strap
     - 0.03 um
     - met1_mcon_side

A device wider than a row holds is drawn as parallel fingers, whose number the cell's parameter file gives
beside the device's size. Where an nfet and a pfet in one column have different gate nets, the poly column is
split in the channel and each part gets its own contact.

The router works on a grid. Li1 nodes stand on every column, 0.23 um apart, at levels 0.17 um apart from the
VGND rail to the VPWR rail, so the six met1 track heights are levels too. Nodes of different nets keep one free
column or one free level between them, which is the li1 spacing, and li1 may cross both diffusion rows wherever
no contact of another net is near. Met1 nodes stand on the six track heights and join li1 through mcons. A poly
contact may sit at any level where its licon keeps 0.19 um from n diffusion (licon.14) and 0.235 um from p
diffusion (licon.9 with psdm.5a), 0.17 um from every other licon (licon.2), and where its pad, the strap to a
pad beside its gate and the stub from its gate's end cap keep the poly spacing from all other poly, their own
gate's included. Where poly of the same net fills the whole space between two such shapes, as the stub from a
gate's end cap up to its pad does, there is no gap to keep. Magic grows and bridges the npc layer around poly
contacts itself, so no spacing between contacts is kept beyond these rules. Each net is a tree of these pieces,
found by least-cost search with a growing cost on space that other nets hold, and z3 picks one tree a net so
that no two break a rule, least cost first.

9. Blocks
=========

The tiler places the bit rows of a block on the site grid, with bit 0 at the bottom. The block's outline meets
the centres of the outer rails at the top and bottom, as a cell's outline does, and leaves a margin at each side,
as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Value
     - Constant
   * - Margin from the outer tap columns to the block's side
     - 0.46 um, one site, which holds the n-well's 0.19 um overhang
     - BLOCK_MARGIN_X

Each bit row holds the columns in the table below, from left to right, in the order of the architecture's bit
row. The operands arrive on single rails and are split into true and complement rails in the row. Bit 0
generates its carry with the majority gate from the converted operands and the converted carry input, so it
needs no XOR2, P keeper or carry keeper, and the carry input's converter takes the place of the XOR2 there,
since the block has no row under bit 0. Every later bit propagates the carry through a pass stage, and a carry
buffer re-drives it after every m pass stages (m = 2 in the block that ``make block`` tiles, set by the
tiler's --spacing). A node that a pass stage drives carries one keeper, either in the keeper column of the
bit that reads it or inside the buffer that reads it, and a node that the majority gate or a buffer drives
carries none. The last bit holds the last node's keeper, the output buffer that drives the block's single-rail
carry out, and a spare restore cell, which reads that bit's P pair and drives nothing, so that the block uses
every row cell.

.. list-table::
   :header-rows: 1
   :widths: 16 22 14 48

   * - Column
     - Cell
     - Bits
     - Connections
   * - tap0
     - dapper_tap_1
     - all
     - left end of the row
   * - convert_a
     - dapper_to_dual_1
     - all
     - reads a, drives a_rail and a_rail_n
   * - convert_b
     - dapper_to_dual_1
     - all
     - reads b, drives b_rail and b_rail_n
   * - convert_ci
     - dapper_to_dual_1
     - 0
     - reads ci, drives ci_rail and ci_rail_n
   * - majority
     - dapper_maj3_1
     - 0
     - reads the a, b and ci rail pairs, drives carry_node and carry_node_n
   * - xor
     - dapper_xor2_1
     - 1 and up
     - reads the a and b rail pairs, drives p and p_n
   * - keep_p
     - dapper_keeper_1
     - 1 and up
     - holds p and p_n
   * - carry
     - dapper_carry_pass_1
     - 1 and up
     - P from p, CI from the pair that the bit below hands up, G from the a rail pair, CO to carry_node
   * - buffer
     - dapper_carry_buf_1
     - every m-th, not the last
     - reads and holds carry_node, drives carry and carry_n, which the bit above reads
   * - keep_carry
     - dapper_keeper_1
     - 2 and up, where the bit below has no buffer
     - holds the carry node of the bit below
   * - keep_last
     - dapper_keeper_1
     - last
     - holds the last carry node
   * - carry_out
     - dapper_to_single_1
     - last
     - reads the last carry node, drives co
   * - spare
     - dapper_restore_1
     - last
     - reads p and p_n, its outputs left open
   * - tap1
     - dapper_tap_1
     - all
     - right end of the row

The rows differ in length, and each ends in its own tap. A shorter row leaves the rest of the block's width empty
after that tap. A tap placed beyond the empty stretch would stand in an n-well of its own, because the n-well
breaks there, and it would tap none of the row's cells. A met2 strap as wide as the tap covers the left tap
column and joins the VGND rails, and a second covers the block's right end, where the longest row has its end
tap and the others are empty, and joins the VPWR rails. Each strap is its net's pin.

The block has no sum gate, so its only output is the carry out. Its pins are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 20 15 40

   * - Pin
     - Edge
     - Layer
     - Function
   * - a, b
     - left
     - met3
     - operands, one single-rail pin a bit
   * - ci
     - bottom
     - met2
     - carry input, single rail
   * - co
     - right
     - met3
     - carry out, single rail, from the output buffer
   * - VGND, VPWR
     - straps
     - met2
     - supply

In the four-bit block that ``make block`` tiles, bit 3's row is the longest at 23.92 um, so the die is 24.84 um
by 10.88 um with its margins. The tiler's track report for that block gives six nets at the left edge of bit 0's
majority gate, where three rail pairs enter, and at most four at every other column edge, against the six met1
tracks of section 6. The tiler stops, naming the edge, when an edge needs more tracks than that.
