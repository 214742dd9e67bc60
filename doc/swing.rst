======================
Pass-output swing
======================

1. Design
=========

The swing bench drives dapper_xor2_1 and dapper_carry_pass_1 from ideal full-rail sources and reads their pass
outputs 5 ns after each input edge. One copy of each cell carries only a capacitor on each output, equal to the
keeper's input capacitance measured in the same deck as charge over swing. A second copy carries the
dapper_keeper_1 that the node has in the slice, and the restored rows read this kept node. A third copy carries
a dapper_restore_1, which stays in the library as the buffer of a pass pair that must drive a load, and keeps
rows of its own in the sign-off configuration. Each of the four pass devices of a cell raises and lowers its
output once from a data edge and once from a gate edge, and each figure is the worst over these eight edges.
Each edge's high and low readings are taken from the outputs that the stimulus sets high and low, so a cell with
its outputs swapped fails every row. The bench is benches/swing.sp, and signoff runs it on the extracted
netlists at both sign-off corners.

2. Results
==========

The table below gives the figures of the sign-off step of `.ci/run` on a clean clone of commit e5c5055, run under
`taskset -c 0,1` with an empty HOME. The rows with a restore cell gave the same figures as the kept rows to every digit shown,
since the keeper is the restore cell's own pfet pair.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Bound
   * - Keeper input capacitance, A, mean of both edges
     - 1.63 fF
     - 1.64 fF
     -
   * - XOR2 pass high level, no keeper
     - 1.107 V
     - 0.907 V
     -
   * - xor2_loss, VDD less that level
     - 0.693 V
     - 0.693 V
     - at most 0.8 V
   * - xor2_low
     - 0.54 uV
     - 1.04 uV
     - at most 0.05 V
   * - xor2_restored_loss, with the keeper
     - 0 V
     - 0 V
     - at most 0.02 V
   * - xor2_restored_low, with the keeper
     - 33 nV
     - 0.48 uV
     - at most 0.02 V
   * - carry_loss
     - 0.684 V
     - 0.683 V
     - at most 0.8 V
   * - carry_low
     - 0.07 nV
     - 0.37 nV
     - at most 0.05 V
   * - carry_restored_loss, with the keeper
     - 0 V
     - 0 V
     - at most 0.02 V
   * - carry_restored_low, with the keeper
     - 33 nV
     - 0.48 uV
     - at most 0.02 V
   * - vth of a lone pass device at the XOR2's bias
     - 0.933 V
     - 0.936 V
     -
   * - loss_vs_vth
     - 0.240 V
     - 0.242 V
     - at most 0.05 V

3. Threshold loss against vth
=============================

The loss_vs_vth row is not met at either corner. Five ns after the edge the pass device's gate-source voltage
equals the loss, about 0.69 V, which is 0.24 V below the threshold that ngspice reports for the same device at
the same bias. The device still charges the node in weak inversion, so the high level keeps climbing past
VDD less vth, as the figures for 1, 5 and 20 ns in section 7.1 of the Dapper architecture show. The row stays on the pending list with these
figures. The keeper removes the loss entirely at both corners, as the restore cell does.

The threshold that this row uses is compared with a second simulation at tt, the gate voltage of the same device
at 0.1 uA a square at the same bias, which gives 0.797 V against 0.934 V. The document Second simulations gives
it in its section on the threshold.

