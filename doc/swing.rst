=====================
XOR2 pass-output swing
=====================

1. Design
=========

The swing bench drives dapper_xor2_1 from ideal full-rail sources and reads its pass outputs 5 ns after each
input edge. One copy of the XOR2 carries only a capacitor on each output, equal to a restore cell's input
capacitance measured in the same deck as charge over swing. A second copy carries a dapper_restore_1. Each of
the four pass devices raises and lowers its output once from a data edge and once from a gate edge, and each
figure is the worst over these eight edges. The bench is benches/swing.sp, and signoff runs it on the extracted
netlists at both sign-off corners.

2. Results
==========

The table below gives the figures of `signoff run signoff/dapper.toml` on a clean clone of commit 29007db, the
same run that timed CI in the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - Bound
   * - Restore cell input capacitance, A
     - 3.15 fF
     - 3.13 fF
     -
   * - Pass high level, no restore cell
     - 1.098 V
     - 0.898 V
     -
   * - xor2_loss, VDD less that level
     - 0.702 V
     - 0.702 V
     - at most 0.8 V
   * - xor2_low
     - 0.07 nV
     - 0.37 nV
     - at most 0.05 V
   * - xor2_restored_loss
     - 0 V
     - 0 V
     - at most 0.02 V
   * - xor2_restored_low
     - 33 nV
     - 0.48 uV
     - at most 0.02 V
   * - vth of a lone pass device at that bias
     - 0.933 V
     - 0.935 V
     -
   * - loss_vs_vth
     - 0.231 V
     - 0.232 V
     - at most 0.05 V

3. Threshold loss against vth
=============================

The loss_vs_vth row is not met at either corner. Five ns after the edge the pass device's gate-source voltage
equals the loss, about 0.70 V, which is 0.23 V below the threshold that ngspice reports for the same device at
the same bias. The device still charges the node in weak inversion, so the high level keeps climbing past
VDD less vth, as the plan's own figures for 1, 5 and 20 ns show. The row stays on the pending list with these
figures. The restore cell removes the loss entirely at both corners.
