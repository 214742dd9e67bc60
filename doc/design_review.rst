====================
Dapper design review
====================

1. Scope
========

The plan was examined once before design work began, by reading and by short schematic-level ngspice runs. A second
reading of the plan and the specification raised four more cases, with no simulation. The plan then moved from
restore cells to keepers on P and on the carry nodes, and a second round of the review, by reading and short
schematic decks, raised four findings against that change. A later Icarus Verilog simulation of the cells' Verilog
models with their specify delays raised one more finding.

2. Findings
===========

The table below gives each finding of the design review as D1 to D9, each case of the second reading as R1 to R4,
each finding of the second round as E1 to E4 and the finding of a simulation of the Verilog models as V1, with its
severity, its fix and what covers it. A row names the covering test or run by its path where it exists and
otherwise the step that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 10 30 22

   * - ID
     - Failing case
     - Severity
     - Fix (or the reason for none)
     - Covered by
   * - D1
     - The sum XOR3 read the carry straight from a pass node. At ss the reduced carry high never flipped it, so
       0xFF + 0x01 gave a wrong sum.
     - Blocks release 2
     - Every carry node but the first carries a keeper, the majority gate drives the first full rail, and the
       XOR3 reads the kept node. No gate in the design is driven from a reduced-swing node that nothing holds.
     - Row add8_errors at ss and the logic check of dapper_xor3_1 in release 2 (XOR3, routed macro, vector
       bench). The carry swing rows carry_loss, carry_low, carry_restored_loss and carry_restored_low of
       benches/swing.sp, whose restored rows read the node that dapper_keeper_1 holds and pass at both corners.
   * - D2
     - The strong-restorer fault was aimed at a swing row driven by ideal sources. That row still passed with
       restorer pfets well past the real limit, so the fault would not be caught.
     - Blocks release 1
     - The margin bench drives each keeper from the cells that really drive it in the slice and bisects the
       keeper width. The fault widens the keeper pfets to 1.25 times the failing width found at tt and must fail
       the margin row.
     - The margin bench dapper/studies/margin.py, run by signoff as the bench restorer, and the fault strong_restorer,
       tests/faults/strong_restorer.patch, which widens the keeper pfets to 1.25 times the carry failing width
       at tt and fails carry_restorer_margin.
   * - D3
     - The converter passed its input pin to the true rail through a transmission gate, so the bench drivers'
       uncounted supply charged Dapper's rails and pass nodes. The energy cross-check counted the same nodes and
       could not see the bias.
     - Wrong result
     - The converter drives both rails from the macro's own supply. Energy counts the drivers' supply less an
       unloaded run for both adders, and the reference leaves its ports unbuffered. The cross-check counts the
       same sources.
     - The drawn dapper_to_dual_1, whose two inverters drive X and X_N from VPWR and VGND and whose input
       drives gates only, as test_converter_drives_both_rails_from_its_supply in tests/layout/test_netlist.py holds
       and signoff's lvs matches. Row add8_energy_check in release 2 and row kit8_energy_check in release 3
       (reference adder and comparison).
   * - D4
     - CI came to 60 to 90 minutes on two cores, mostly from the vector count, unbounded logic runs, a
       comparison bench that simulated both adders again and a fault that rerouted the macro.
     - Blocks every release
     - The plan cuts the vectors to about 200, bounds the adders' logic runs by a vector list and turns the
       comparison into goal formulas. It runs one ngspice process per cell and corner, finds the margin by
       bisection and aims the swapped-rails fault at one cell's logic.
     - Measured CI time in ``doc/ci_budget.rst``.
   * - D5
     - Release 1 was sized as a single step and had no routed block, although signoff needs one as soon as a
       row cell exists.
     - Costly
     - Release 1 is built in steps of about three hours, and a small routed block of the first cells follows
       the first step.
     - The routed block that dapper/macro/tiler.py and flow/block.tcl build, which signoff's routed check judges. It
       uses every drawn row cell, dapper_keeper_1, dapper_to_dual_1 and dapper_tap_1 among them, with
       dapper_tap_1 in place of the kit's tap.
   * - D6
     - In a bit with a carry buffer, eight nets must cross one column boundary, but met1 leaves only six free
       tracks.
     - Wrong result
     - Met3 tracks carry the operand rails over the carry columns, and the tiler reports the track use at every
       boundary.
     - The tiler's track report, written by dapper/macro/tiler.py for the routed block. The met3 operand tracks come
       with the macro in release 2.
   * - D7
     - The swing was compared with a hand value of VDD less VTN built from model parameters that the
       nfet_01v8 bin does not use, and a loss was compared with a level.
     - Costly
     - The measured loss is compared with the threshold voltage that ngspice reports at the same bias and
       corner.
     - Row loss_vs_vth of benches/swing.sp. It misses its bound at both corners and stands on the pending list
       with the measured figures, which doc/swing.rst gives.
   * - D8
     - The restorer fight is worst with a slow nfet and a fast pfet, which is the kit's section named fs, and no
       run covered it. There the carry-buffer limit fell from 2.7 to 1.9 um at m = 4.
     - Costly
     - The margin study also runs at fs, 1.6 V and 100 C, with a bound of 1.5 that is listed as pending while
       it is unmet.
     - The margin study at the fs section, `make study-fs`, whose figures doc/restorer_margin.rst gives.
   * - D9
     - A locked row asked for at most 1.0 times the kit's energy per addition, while the plan's own design was
       estimated at about 1.4, so it would have held every release.
     - Blocks a release
     - The comparison rows leave the locked limits and return in release 3 as goal formulas. The 1.0 bound
       stays the goal and is listed as pending while it is missed.
     - The goals of release 3.
   * - R1
     - Most vectors exercise only the low three bits, where Dapper's cheap bit 0 weighs far more than in a
       full-width addition. The average could pass the energy goal while full-width additions miss it.
     - Wrong result
     - Rule 1 of section 3.
     - Not built yet, and listed as review:R1 in the pending list. The vector bench of release 2.
   * - R2
     - The buffer spacing m was chosen for the least energy-delay product, while the figure of merit is energy
       per addition. The macro could ship a faster m that spends more energy on every addition.
     - Wrong result
     - Rule 2 of section 3.
     - Not built yet, and listed as review:R2 in the pending list. The buffer-spacing sweep of release 2.
   * - R3
     - The carry buffer's own restorer pair sits at the end of the longest pull-down path, but the margin bench
       widens only the carry restore cell. A weak buffer margin would pass both carry margin rows.
     - Wrong result
     - Rule 3 of section 3.
     - The carry cases of dapper/studies/margin.py end every segment in dapper_carry_buf_1 on its last node and bisect
       the buffer's own pair from each of the three drivers, as carry_buffer_chain_margin,
       carry_buffer_operand_margin and carry_buffer_majority_margin. The least of these and of the keeper cases
       is restorer.carry_margin, which both carry margin rows judge. The figures are in the document Restorer
       ratio margin, sections 5 to 8.
   * - R4
     - The carry margin bench drives the chain only from the carry buffer. A segment pulled low from the
       operand converter through the first stage's G input is as long and may be weaker, yet it is not run.
     - Wrong result
     - Rule 4 of section 3.
     - dapper/studies/margin.py runs the carry margin from dapper_carry_buf_1 on ideal complementary sources, from the
       drawn converter dapper_to_dual_1 through the first stage's G input and from the drawn bit-0 majority
       gate, each for the keeper and for the buffer's pair, and reports the least as restorer.carry_margin. No
       stand-in remains.
   * - E1
     - signoff's routed check needs every row cell in one block, and the macro is that block. With keepers in
       place of restore cells the restore cell is used nowhere in the macro, and at m = 7 or 8 neither is the
       carry buffer, so every landing from release 2 on would fail.
     - Blocks release 2
     - The macro's top row holds spare cells, one of every row cell that the adder does not use at the chosen
       m, with their inputs tied to the rails for metal-only fixes.
     - In part. The routed block that dapper/macro/tiler.py builds follows the order of a bit row and holds a spare
       dapper_restore_1 in its last bit, so signoff's routed check finds every row cell in it
       (tests/macro/test_tiler.py, test_block_uses_every_row_cell_and_the_project_tap). The spare reads that bit's P
       pair rather than the rails. The macro's spare row comes with it, listed as plan:dapper_add8.
   * - E2
     - The drawn majority gate, with two-high stacks of 0.42 um nfets against loads of 0.42 by 0.15 um, pulled
       its node down with a margin of only 1.5 to 1.6 at ss by the restorer criterion. The change leans on this
       gate more, since it alone holds the first carry node.
     - Blocks a release
     - The locked rows dcvs_load_margin (at least 2.0 at both corners) and dcvs_load_margin_mismatch (1.5 over
       30 samples), and the majority trees drawn at W 0.84 um.
     - The DCVS slice of the margin bench dapper/studies/margin.py bisects the loads of the drawn majority gate, with
       its trees at W 0.84 um, against each of the six tree paths, and signoff judges both rows in every run of
       `make test`. The figures are in the document Restorer ratio margin.
   * - E3
     - The CI budget's bench line was not recomputed for three drivers, segments of up to eight stages, three
       more slices and seven more bisection rounds, which put it at 15 to 20 minutes against 10.
     - Costly
     - The bench line is 18 minutes and the total 52. Each slice ends its bisection as soon as it is decided,
       and one ngspice process holds every slice of a corner or sample.
     - Measured CI time in ``doc/ci_budget.rst``, renewed as each part lands.
   * - E4
     - The schematic estimate credits the change with the 1 fF stand-in wiring of about 23 net pairs that it
       removed, about 37 fJ of its 179 fJ saving, where abutting cells may have had less.
     - Minor
     - Stated beside the estimate. The measured macro replaces it.
     - Not built yet. The energy per addition of the vector bench on the extracted macro, rows add8_errors and
       add8_energy_check of release 2.
   * - V1
     - Six outputs' Verilog assignments read the true rail while their arcs ran from the complement, so each
       moved at zero delay when the true rail led.
     - Wrong result
     - Every function reads the rails that its arcs run from.
     - tests/views/test_model_delays.py

3. Rules carried into the parts
===============================

The benches that cover R1 to R4 are to be built to the four rules below, one for each case in the same order.

1. Energy per addition, for the goal and for every design choice, is taken only over a consecutive run of
   random full-width additions with a random carry-in. The directed and exhaustive vectors serve errors and
   delay only.
2. The macro ships the buffer spacing m with the least energy per addition at tt among those that meet the
   margin and vector rows at both corners. The energy-delay product is reported only as a comparison.
3. The carry margin bench ends its segment with dapper_carry_buf_1 on the last node, as the macro does. It
   bisects the buffer's own restorer pair as well and reports the lesser margin as restorer.carry_margin.
4. The carry margin is run from every real segment driver, which are the carry buffer, the bit-0 majority gate
   and the operand converter through the first stage's G input. The least of these margins is reported.
