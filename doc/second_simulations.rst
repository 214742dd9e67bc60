==================
Second simulations
==================

1. Design
=========

signoff simulates the Liberty tables again, but not every figure that the project reports. Each kind of figure
that it does not simulate again is compared, at one point at tt_025C_1v80, with a second simulation that is
written apart from the code that made the figure. The comparisons are made by `python -m dapper.crosscheck`,
which `make test` runs after the sign-off run, since it reads the figures that run printed.

Each second simulation is a hand-written deck in benches/crosscheck/ on the netlists that `signoff extract`
writes, with the kit's models at the corner's section. One ngspice process runs each deck. The project's figure is
read from the file that reports it, which is the committed Liberty, the logs of the sign-off run or the report
of the pass resistance study. Each comparison states its tolerance, and each tolerance catches a factor of 2.
A comparison that misses its tolerance fails the test unless the pending list holds it as
crosscheck:NAME with both figures, and a row that stands over a comparison that agrees fails too.

2. Comparisons
==============

The table below gives every comparison. Its figures come from the `.ci/run` of a clean clone of commit afb8c44,
run under `taskset -c 0,1` with an empty HOME, whose last step wrote them to build/crosscheck/report.txt. The
sizing_input row reads the record of the converter's sizing bench in doc/datasheets/runs, run again on the
extracted cells once the carry pass stage took its pins on the carry column, and the five rows of the output
buffer read the extracted record of its sizing bench in the same folder, made on the cells of commit e499f69
with dapper_to_single_1 added.

.. list-table::
   :header-rows: 1
   :widths: 20 30 12 12 14 12

   * - Comparison
     - Figure
     - Project
     - Second
     - Bound
     - Verdict
   * - leakage
     - dapper_xor2_1 with its keeper, A high and B low
     - 39.03 pW
     - 39.03 pW
     - within 5%
     - agrees
   * - vth
     - lone pass device at the XOR2's high level of 1.107 V
     - 0.934 V
     - 0.797 V
     - within 20%
     - agrees
   * - point_delay_rise
     - dapper_xor2_1, X rises from A with B low, 4 fF
     - 97.6 ps
     - 104.7 ps
     - within 25%
     - agrees
   * - point_delay_fall
     - the same, X falls
     - 46.5 ps
     - 66.6 ps
     - within 25%
     - differs, listed
   * - point_energy_rise
     - rise_power of X and fall_power of X_N on that edge
     - 13.72 fJ
     - 13.98 fJ
     - within 20%
     - agrees
   * - point_energy_fall
     - fall_power of X and rise_power of X_N on the other edge
     - 12.07 fJ
     - 11.74 fJ
     - within 20%
     - agrees
   * - carry_chain_margin
     - first failing ratio of the carry keeper behind three stages from the carry buffer
     - 29
     - 29
     - falls at N-1, fails at N
     - agrees
   * - carry_buffer_chain_margin
     - first failing ratio of the carry buffer's pair behind four stages from the carry buffer
     - 25
     - 25
     - falls at N-1, fails at N
     - agrees
   * - p_margin
     - first failing ratio of the P keeper
     - 50
     - 50
     - falls at N-1, fails at N
     - agrees
   * - r_high
     - R_eq of the carry pass device passing a high
     - 38.88 kohm
     - 40.61 kohm
     - within 15%
     - agrees
   * - r_low
     - R_eq of the same device passing a low
     - 7.586 kohm
     - 7.594 kohm
     - within 15%
     - agrees
   * - t_pbuf
     - restore cell from A_N to X at 100 ps and the carry node's C
     - 90.99 ps
     - 91.32 ps
     - within 10%
     - agrees
   * - chain_low
     - segment of 3 stages, rising carry, the notes' delay with R_eq passing a low
     - 227.5 ps
     - 326.4 ps
     - within 25%
     - differs, listed
   * - chain_high
     - segment of 1 stage, falling carry, the notes' delay with R_eq passing a high
     - 207.6 ps
     - 158.6 ps
     - within 25%
     - agrees
   * - keeper_cin_a
     - dapper_keeper_1, capacitance of A, small signal against charge over a swing
     - 1.745 fF
     - 1.633 fF
     - within 15%
     - agrees
   * - keeper_cin_an
     - the same, A_N
     - 1.627 fF
     - 1.472 fF
     - within 15%
     - agrees
   * - keeper_liberty_a
     - dapper_keeper_1, Liberty capacitance of A, largest charge over a swing, against the small signal
     - 1.702 fF
     - 1.745 fF
     - within 15%
     - agrees
   * - keeper_liberty_an
     - the same, A_N
     - 1.541 fF
     - 1.627 fF
     - within 15%
     - agrees
   * - sizing_input
     - dapper_to_dual_1 input energy a cycle in the sizing bench, extracted, against C V squared
     - 5.668 fJ
     - 5.663 fJ
     - within 10%
     - agrees
   * - single_cap_a
     - dapper_to_single_1, capacitance of A in its sizing bench, against the Liberty
     - 1.645 fF
     - 1.644 fF
     - within 10%
     - agrees
   * - single_cap_an
     - the same, A_N
     - 1.639 fF
     - 1.638 fF
     - within 10%
     - agrees
   * - single_delay_rise
     - dapper_to_single_1, X rises from A_N at 63 ps into 5.30 fF, against cell_rise
     - 121.4 ps
     - 115.4 ps
     - within 25%
     - agrees
   * - single_delay_fall
     - the same, X falls from A_N at 170 ps
     - 68.8 ps
     - 88.8 ps
     - within 25%
     - differs, listed
   * - single_energy
     - dapper_to_single_1 supply a cycle in its sizing bench, against Liberty internal energy and C V squared
     - 20.34 fJ
     - 21.14 fJ
     - within 15%
     - agrees

The keeper's Liberty capacitance is compared here because the arcs check, which simulates every other
cell's pin capacitance again, leaves the keeper to the margin bench.

3. Methods
==========

3.1 Leakage
-----------

The characteriser counts the supplies and every input source at its level, since a pass cell has no device on
VPWR and its own devices leak from one data input to another. The deck takes an operating point of the same
extracted XOR2 and keeper and sums the power of every source. The inputs carry about a sixth of this
cell's leakage in the state compared, so the 5% bound catches a figure that leaves them out. The supplies alone
give 32.5 pW at the same point, from the same deck with the supplies' share printed on its own, run on the
extracted netlists of commit a568450.

3.2 Threshold
-------------

The swing bench reports the threshold voltage of a lone pass device from an ngspice operating point (@m[vth]) at
the XOR2's high level. The deck sweeps the gate of the same device with its source at that level, its body at
ground and its drain at VDD, and takes the gate voltage at 0.1 uA a square. That current lies about a decade
below the current at the model's threshold, so the second figure stands lower by roughly one subthreshold slope,
and the bound is 20%.

3.3 One Liberty point of a pass cell
------------------------------------

The deck drives A and A_N of an extracted dapper_xor2_1, which carries its keeper, each from a kit
sky130_fd_sc_hd__buf_1 on a supply that is not counted, with B low and 4 fF on both outputs. The A_N source is
moved so that the two rails cross half the supply within 5 ps of each other, as they switch together in the
characteriser. The deck measures the slew of the A pin, the delay from A to X and the energy by the
characteriser's definition, and the Liberty is read at the measured slew and load. The bound on delay is 25%,
since rise is twice fall at this point, and 20% on energy, whose rise and fall lie within 5% of each other.

3.4 Restorer margin
-------------------

The deck builds the two cases of the carry chain slice and the P slice of the margin bench by hand, from the
extracted cells. Each chain runs from a dapper_carry_buf_1 on ideal complementary sources through four carry
stages, the first three nodes carry a dapper_keeper_1, and the fourth ends in a second dapper_carry_buf_1, as in
the bench. The P slice's XOR2 takes its operands from two dapper_to_dual_1. Its fingers copy the keeper's pfets
and the buffer's pair as extracted, with their diffusion areas and perimeters, the keeper's beside the third node
of one chain and the buffer's beside the fourth node of the other. It runs each pair one drawn width below the
ratio that the bench reported at tt and at that ratio, and reads each falling node one window after its edge
against 0.02 V, the third and fourth nodes in the keeper's chain and the fourth in the buffer's. The window is
the one that template.py gives the corner, and the check fails where the bench printed another. The comparison
agrees only where the nodes fall at the lower ratio and one fails at the reported one. At the lower ratio the P
node stands at 9.1 mV, the keeper's chain at 19.7 mV and the buffer's node at 12.4 mV, so the check is close by
nature and a change of one finger in the real limit shows at once.

3.5 Pass resistance study
-------------------------

A lone carry stage charges and discharges 100 fF, some 24 times the carry node, with no restore cell. R is the
integral of V_ds over time divided by C times the swing, over the study's own swing from its starting level to
half the supply. This reaches the study's mean over the swing by another route, with no current probe. A lone
restore cell, driven by ramps of 100 ps on A and A_N and loaded with the carry node's C, gives t_pbuf as the mean
of both edges from A_N to X. Segments of 1 to 4 carry stages with a restore cell on every node run from a
driven restore cell to the last node's restore cell, which stands in for the next buffer, and the segment of
m_opt rounded is set against 0.69 R C m(m+1)/2 + t_pbuf from the reported R, C and t_pbuf. A rising carry
reaches X through the rail that passes a low, and a falling carry through the rail that passes a high.

The table below gives every segment of that run, from CI at 50% to X of the last restore cell.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Stages
     - Rising carry
     - Falling carry
   * - 1
     - 93.4 ps
     - 158.6 ps
   * - 2
     - 187.0 ps
     - 260.6 ps
   * - 3
     - 326.4 ps
     - 395.4 ps
   * - 4
     - 507.9 ps
     - 564.0 ps

3.6 Keeper input capacitance
----------------------------

dapper.keeper drives both pins of the extracted dapper_keeper_1 from ideal sources with a small signal of 0.1 GHz
in antiphase, in each of the two held states, and takes each pin's capacitance as the imaginary part of its
admittance over the angular frequency, as the mean of the two states. The swing bench drives the same pins with
complementary full-swing edges and takes the charge that each pin's source delivers over a swing, as the mean of
the rising and the falling edge, divided by the supply. The small signal sees the gate capacitance of the far
pfet only at the two ends of the swing, where the charge sees it across the whole swing, and the two lie 7% and
10% apart. The bound is 15%, which still catches a factor of 2.

3.7 Input energy of the sizing bench
------------------------------------

The sizing bench charges each converter input for the charge that its ideal source delivers while the input is
high, times the supply, and reports the mean of the A and B converters per input cycle. On the extracted
converter this must equal the capacitance of pin A in the committed Liberty times the supply squared, which the
characteriser took from its own runs. The two lie within 1%, and the bound of 10% catches a factor of 2, such as
an energy counted on both edges of a cycle. The comparison holds the bench's energy accounting only for the
inputs. Its supplies are integrated the same way and have no second figure of their own.

3.8 Output buffer bench
-----------------------

The output buffer's sizing bench, dapper.single, drives the extracted dapper_to_single_1 from a pass stage into
a kept node, with 3 fF and the input of a kit sky130_fd_sc_hd__inv_1 on X, and a second copy with the same load
from ideal rails in antiphase. The second copy's charge over each rail's rising edge, divided by the supply, is
set against the capacitance of that pin in the committed Liberty, which the characteriser took at its smallest
load. The two lie within 0.1%, and the bound of 10% catches a factor of 2. The rails are matched by design, so
this comparison cannot tell A from A_N.

The bench's delay from A_N at half the supply to X at half the supply, on each edge, is set against the
Liberty's cell_rise and cell_fall read at the 20% to 80% slew of A_N that the bench measured on that edge, and at
the wiring plus the kit inverter's Liberty capacitance. The Liberty's rise stands 1.3 times its fall at these
slews, so the bound of 25% catches a swap on the rising edge and a factor of 2 on either.

The energy that the cell's own supply delivers per input cycle in the bench is set against a hand sum, the
Liberty's rise_power and fall_power at the same slews and load plus the load times the supply squared. The kit
inverter's capacitance is an average over its swing, and the bound of 15% catches a factor of 2 and an energy
counted on both edges.

4. Differences
==============

Three comparisons miss their bounds and stand on the pending list with both figures.

The segment of three stages takes 44% longer than the notes' estimate. Fitting a + b m(m+1)/2 to the segments of
one and two stages gives b = 45.5 ps, about twice the 21.8 ps of 0.69 R C with R passing a low, and predicts the
segments of three and four stages within 2%. Each node's restore pfet holds the falling rail high until the
rising rail turns it off, which the RC ladder leaves out. m_opt from the notes therefore rests on a per-stage
delay that is too small, and the buffer spacing is left to the sweep of the tiled chain. The falling carry agrees
within its bound, but there each node's rising rail is lifted by its own restore pfet and not passed high through
the chain, so the agreement says little of R passing a high.

Behind a kit buf_1 the XOR2 output falls 45% later than the Liberty gives at the pin's measured slew. The pass
device returns the output's charge through the buffer's pull-down, so the A pin settles to ground slowly after
its 20% to 80% edge, which a straight ramp of the same slew does not have. A data input of a pass cell behind a
weak driver is therefore slower than its Liberty says, by about half on the falling edge at this point, while the
rising edge stays within 10%.

In the output buffer's bench X falls 23% sooner after A_N than the Liberty gives at the slew of A_N. The rail
rises from the pass stage in 116 ps from 20% to 50% of the supply and in 54 ps from 50% to 80%, where a straight
ramp of the same 20% to 80% slew takes 85 ps for each half. Past half the supply the real rail therefore drives
the inverter harder than the ramp does, and the cell's switching point of 0.83 V lies below half the supply, so X
has begun to fall by the time A_N reaches it. The switching point is from an ngspice sweep of A_N on the extracted
cell at tt_025C_1v80, as the voltage at which X equals A_N. On the rising edge the rail falls through the pass
device at an even rate, and the two agree within 6%.
