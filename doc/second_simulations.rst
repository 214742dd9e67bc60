==================
Second simulations
==================

1. Design
=========

signoff simulates the Liberty tables again, but not every figure that the project reports. Each kind of figure
that it does not simulate again is compared, at one point, with a second simulation that is written apart from
the code that made the figure. The point is at tt_025C_1v80, except for the kit full adder's carry delay, which
the window rule reads at ss_100C_1v60. The comparisons are made by `python -m dapper.studies.crosscheck`,
which `make test` runs after the sign-off run, since it reads the figures that run printed.

Each second simulation is a hand-written deck in benches/crosscheck/ on the netlists that `signoff extract`
writes, with the kit's models at the corner's section. One ngspice process runs each deck. A deck whose log reports an
ngspice error, other than a measurement that finds no crossing, stops its check, as the benches' decks do. The project's figure is
read from the file that reports it, which is the committed Liberty, the logs of the sign-off run, the report of the
pass resistance study, the records of the sizing benches or the kit's Liberty. Each comparison states its tolerance, and each tolerance catches a factor of 2.
A comparison that misses its tolerance fails the test unless the pending list holds it as
crosscheck:NAME with both figures, and a row that stands over a comparison that agrees fails too.

2. Comparisons
==============

The table below gives every comparison. Its figures come from the `.ci/run` of a clean clone of commit 1c9dd6f,
run under `taskset -c 0,1` with an empty HOME, whose last step wrote them to build/crosscheck/report.txt. The
sizing rows read the records of the converter's sizing bench in doc/datasheets/runs, run again on the extracted
cells once the carry pass stage took its pins on the carry column. The five rows of the output buffer read the
extracted record of its sizing bench in the same folder, whose rows of the drawn cell `make single` rewrote on
the cells of commit 46f9854, and their figures come from the same `.ci/run` of commit c453e1c, which printed
every other row as the run of 1c9dd6f did.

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
   * - carry_operand_margin
     - first failing ratio of the carry keeper behind three stages from an operand converter on G
     - 28
     - 28
     - falls at N-1, fails at N
     - agrees
   * - carry_majority_margin
     - first failing ratio of the carry keeper behind three stages from the majority gate
     - 28
     - 28
     - falls at N-1, fails at N
     - agrees
   * - carry_buffer_operand_margin
     - first failing ratio of the carry buffer's pair behind four stages from an operand converter on G
     - 25
     - 25
     - falls at N-1, fails at N
     - agrees
   * - carry_buffer_majority_margin
     - first failing ratio of the carry buffer's pair behind four stages from the majority gate, which sets
       carry_margin
     - 24
     - 24
     - falls at N-1, fails at N
     - agrees
   * - dcvs_maj3_margin
     - first failing ratio of the loads of dapper_maj3_1, 0.42 um drawn, against its six tree paths
     - 4
     - 4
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
   * - sizing_total
     - bit row of the sizing bench, every supply and the inputs a cycle, extracted, drawn keeper
     - 136.85 fJ
     - 136.52 fJ
     - within 5%
     - agrees
   * - sizing_converter
     - the same, supply of both converters
     - 54.09 fJ
     - 54.16 fJ
     - within 5%
     - agrees
   * - sizing_p_keeper
     - the same, supply of the XOR2 and the P keeper
     - 25.17 fJ
     - 25.10 fJ
     - within 5%
     - agrees
   * - sizing_carry_keeper
     - the same, supply of the carry pass stage and the carry keeper
     - 7.352 fJ
     - 7.281 fJ
     - within 5%
     - agrees
   * - sizing_ladder
     - first failing multiple of the drawn P keeper on the sizing bench's ladder, extracted
     - 48
     - 48
     - falls a step below, fails at N
     - agrees
   * - single_cap_a
     - dapper_to_single_1, capacitance of A in its sizing bench, against the Liberty
     - 1.645 fF
     - 1.644 fF
     - within 10%
     - agrees
   * - single_cap_an
     - the same, A_N
     - 1.637 fF
     - 1.638 fF
     - within 10%
     - agrees
   * - single_delay_rise
     - dapper_to_single_1, X rises from A_N at 64 ps into 5.30 fF, against cell_rise
     - 122.1 ps
     - 116.0 ps
     - within 25%
     - agrees
   * - single_delay_fall
     - the same, X falls from A_N at 173 ps
     - 70.4 ps
     - 89.6 ps
     - within 25%
     - differs, listed
   * - single_energy
     - dapper_to_single_1 supply a cycle in its sizing bench, against Liberty internal energy and C V squared
     - 20.33 fJ
     - 21.13 fJ
     - within 15%
     - agrees
   * - carry_delay_rise
     - kit fa_1, CIN to COUT rises, stage 4 of a ripple of 6 of the kit's SPICE at ss_100C_1v60
     - 329.8 ps
     - 180.0 ps
     - within 30%
     - differs, listed
   * - carry_delay_fall
     - the same, COUT falls
     - 859.0 ps
     - 367.8 ps
     - within 30%
     - differs, listed
   * - carry_delay
     - the same, mean of both edges as the window rule takes it
     - 594.4 ps
     - 273.9 ps
     - within 30%
     - differs, listed
   * - carry_delay_layout_rise
     - the same ripple of the kit's layout as Magic extracts it, COUT rises
     - 329.8 ps
     - 325.5 ps
     - within 30%
     - agrees
   * - carry_delay_layout_fall
     - the same, COUT falls
     - 859.0 ps
     - 659.2 ps
     - within 30%
     - agrees
   * - carry_delay_layout
     - the same, mean of both edges
     - 594.4 ps
     - 492.3 ps
     - within 30%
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

Three hand-written decks build the slices of the margin bench from the extracted cells, apart from the bench's own
code. The first holds the chain's keeper and buffer cases and the P slice. Each chain runs from a
dapper_carry_buf_1 on ideal complementary sources through four carry stages, the first three nodes carry a
dapper_keeper_1, and the fourth ends in a second dapper_carry_buf_1, as in the bench. The P slice's XOR2 takes its
operands from two dapper_to_dual_1. The second deck holds the operand and majority cases, with the keeper case
and the buffer case of each. In an operand segment two converters on one ideal source drive G of the first stage,
which has P low and CI held high, and an XOR2 with its P keeper. In a majority segment a dapper_maj3_1 drives the
first of four propagating stages, with A held high and the carry in held low through converters and B switching
through a third, and its first node has no keeper. The third deck holds three copies of dapper_maj3_1 on
converters, which step through the six tree paths of the bench, two to a copy.

Fingers copy the keeper's pfets and the buffer's pair as extracted, with their diffusion areas and perimeters.
They sit beside the third node of each keeper case and the fourth node of each buffer case. The loads of the
majority gate lie inside the cell, so the check writes a copy of the extracted cell with a bank of fingers beside
each load and its two inner nodes as ports. It finds the loads by their structure, as the one pair of pfets in
which each joins VPWR to an inner node and takes the other's node as its gate, and it takes the node that the
nfets gated by A, B and C pull down as the true node. The check fails where it finds no such pair or more than
one, where the two sides differ in size, or where the load width that the bench printed is not the extracted one.

Each deck runs each pair one drawn width below the ratio that the bench reported at tt and at that ratio, and
reads each falling node one window after its edge against 0.02 V. The window is the one that dapper/studies/windows.py gives
the corner, and the check fails where the bench printed another. A comparison agrees only where every node falls
at the lower ratio and one fails at the reported one. At the lower ratio the highest node of each carry or P slice
stands between 9.0 mV, in the P slice, and 18.7 mV, in the majority gate's keeper case, so the check is close by
nature and a change of one finger in the real limit shows at once. In the operand keeper case the third node
reads 19.99 mV at the reported ratio and the ratio fails on its complement and the fourth node. The loads of the
majority gate switch all or nothing. At three drawn widths every inner node settles within 2 uV of ground, and at
four the nodes of three paths stay above 1 V.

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

dapper.studies.keeper drives both pins of the extracted dapper_keeper_1 from ideal sources with a small signal of 0.1 GHz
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
inputs, and section 3.9 gives its supplies second figures of their own.

3.8 Output buffer bench
-----------------------

The output buffer's sizing bench, dapper.studies.single, drives the extracted dapper_to_single_1 from a pass stage into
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

3.9 Supply energies of the sizing bench
---------------------------------------

The deck builds the sizing bench's bit row by hand from the extracted converter, XOR2, keeper and carry pass stage.
The XOR3 trial schematic stands in as the sum gate, each of its devices with the bench's unshared contacted
diffusion 0.3 um long, with 1 fF on its output. A and B pass through 10, 11, 01 and 00 with edges of 40 ps one
window apart, and each group of cells has a supply of its own, as in the bench. The deck integrates the power of
each supply over the run. Each input counts the charge that its source delivers from the start of its rising edge
to the start of its falling edge, at the supply, and every figure is divided by the two input cycles of the run.
The deck runs Gear integration at a relative tolerance ten times tighter than the bench's grid run, and the four
figures lie within 1% of the record. The closest of them, the converters' and the P keeper's supplies, stand 2.15
times apart, and the sum gate's 44.6 fJ lies 18% below the converters'. The bound of 5% therefore catches an
exchange of any two supplies and a factor of 2.

3.10 Keeper ladder of the sizing bench
--------------------------------------

The same deck runs with the P keeper widened to the first failing step of the ladder at tt, as the keeper's
datasheet reads it from the extracted record, and to the step below it, 48 and 32. Each added finger copies a
pfet of the extracted keeper with its drain on P or P_N. The deck reads the falling rail of P one window after
each of the four edges against 0.02 V, as the bench does, and the comparison agrees only where every rail falls
at the step below and one fails at the reported step. At 32 the highest level is 8.7 uV. At 48 the rail stands
at 41.4 mV after the second edge, where P falls with both inputs high, and at 19.3 mV after the first, so the step
fails on one edge while another stands within 1 mV of the bound.

3.11 Carry delay of the kit full adder
--------------------------------------

The addition windows rest on the carry delay that dapper/studies/windows.py reads from the kit's Liberty for
sky130_fd_sc_hd__fa_1, whose one timing group from CIN to COUT carries no when condition. The deck runs at
ss_100C_1v60, the corner on which the window rule rests, which the check takes from the limits file. It holds two
ripples of six stages with A high and B low, one of the kit's own SPICE netlist of the cell and one of the kit's
layout as `signoff extract` writes it, with its wiring capacitance. In each the deck measures stage 4 from CIN to
COUT at half the supply on each edge. The delays of stages 2 to 5 of the SPICE ripple lie within 0.1 ps of each
other, so the measured stage's carry in is a settled ripple edge. The bound is 30%, since neither netlist need
be the one that the kit characterised. It still catches a factor of 2, and it catches a swapped edge, because the
Liberty's fall is 2.6 times its rise at this corner.

4. Differences
==============

Six comparisons miss their bounds and stand on the pending list with both figures.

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

In the output buffer's bench X falls 21% sooner after A_N than the Liberty gives at the slew of A_N. The rail
rises from the pass stage in 116 ps from 20% to 50% of the supply and in 57 ps from 50% to 80%, where a straight
ramp of the same 20% to 80% slew takes 87 ps for each half. Past half the supply the real rail therefore drives
the inverter harder than the ramp does, and the cell's switching point of 0.83 V lies below half the supply, so X
has begun to fall by the time A_N reaches it. The switching point is from an ngspice sweep of A_N on the extracted
cell at tt_025C_1v80, as the voltage at which X equals A_N. On the rising edge the rail falls through the pass
device at an even rate, and the two agree within 6%.

The kit's SPICE netlist of the full adder carries a carry through a stage of the ripple in 180.0 ps rising and
367.8 ps falling at ss_100C_1v60, about half of the 329.8 and 859.0 ps that the kit's Liberty gives at its settled
slews. The same run's ripple of the kit's layout as Magic extracts it gives 325.5 and 659.2 ps, within the bound
on both edges, so most of the gap is the wiring capacitance that the SPICE netlist leaves out, while the extracted
fall still stands 23% below the Liberty's. The window rule takes only the ratio of
each corner's delay to that of ss_100C_1v60, so it rests on the Liberty alone, and the SPICE rows stay listed.
