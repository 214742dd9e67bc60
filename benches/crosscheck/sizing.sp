* ==============================================================================
* sizing.sp  One bit row of the sizing bench, supply by supply
* ==============================================================================

* ------------------------------------------------------------------------------
* Settings and timing
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4 chgtol=1e-16

* A and B each rise and fall once, so the run holds two input cycles. The
* edges fall at lead plus a whole number of windows.
.param lead     = 1n
.param edge     = 40p
.param window   = {window_ns * 1n}
.param cycles   = 2
.param sum_load = 1f
.param fingers  = {max(ratio - 1, 1e-6)}

.csparam vdd_s    = {vdd}
.csparam lead_s   = {lead}
.csparam edge_s   = {edge}
.csparam window_s = {window}
.csparam cycles_s = {cycles}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

* Each group of cells has a supply of its own. CI is held low and CI_N high.
V_DC   dc   0  {vdd}
V_DP   dp   0  {vdd}
V_DK   dk   0  {vdd}
V_DX   dx   0  {vdd}
V_CI   ci   0  0
V_CIN  cin  0  {vdd}

* A and B pass through 10, 11, 01 and 00 from both low.
V_A  a  0  PWL(0 0 {lead} 0 {lead + edge} {vdd}
+              {lead + 2*window} {vdd} {lead + 2*window + edge} 0)
V_B  b  0  PWL(0 0 {lead + window} 0 {lead + window + edge} {vdd}
+              {lead + 3*window} {vdd} {lead + 3*window + edge} 0)

* ------------------------------------------------------------------------------
* Keeper fingers
* ------------------------------------------------------------------------------

* Each finger copies a pfet of the extracted keeper, on A or on A_N, with its
* drain on the node, so the areas and perimeters come in by side. A row at the
* drawn keeper keeps a millionth of a finger, because ngspice cannot solve
* m = 0. Pins are node, gate, supply and well.
.subckt keeper_a  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_w} l={a_l}
+ ad={a_node_area} pd={a_node_perim} as={a_supply_area} ps={a_supply_perim} m={count}
.ends keeper_a

.subckt keeper_a_n  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_n_w} l={a_n_l}
+ ad={a_n_node_area} pd={a_n_node_perim} as={a_n_supply_area} ps={a_n_supply_perim} m={count}
.ends keeper_a_n

* ------------------------------------------------------------------------------
* Bit row
* ------------------------------------------------------------------------------

* The sum gate stands in for the XOR3 with C low, and drives 1 fF. The check
* writes it into the run's folder with the bench's diffusions.
.include "sum_gate.spice"

XCA    a a_t a_tn                               0 0 dc dc    dapper_to_dual_1
XCB    b b_t b_tn                               0 0 dc dc    dapper_to_dual_1
XX     a_t a_tn b_t b_tn p p_n                  0 0 dp dp    dapper_xor2_1
XKP    p p_n                                    0 0 dp dp    dapper_keeper_1
XPF    p   p_n  dp dp                                        keeper_a    count={fingers}
XPF_N  p_n p    dp dp                                        keeper_a_n  count={fingers}
XC     p p_n ci cin a_t a_tn co co_n            0 0 dk dk    dapper_carry_pass_1
XKC    co co_n                                  0 0 dk dk    dapper_keeper_1
XS     a_t a_tn b_t b_tn 0 dx s                 0 0 dx dx    dapper_xor3_trial
C_S    s 0 {sum_load}

* ------------------------------------------------------------------------------
* Energy of each supply a cycle and the falling P rail after each edge
* ------------------------------------------------------------------------------

.control
let stop_s = lead_s + 4 * window_s
tran 5p $&stop_s 0 20p

* power that each source delivers, v times the current out of its + node
let converter_w    = -v(dc) * i(v_dc)
let p_keeper_w     = -v(dp) * i(v_dp)
let carry_keeper_w = -v(dk) * i(v_dk)
let sum_gate_w     = -v(dx) * i(v_dx)
let carry_in_w     = -v(cin) * i(v_cin)
meas tran converter_j    integ converter_w    from=0 to=$&stop_s
meas tran p_keeper_j     integ p_keeper_w     from=0 to=$&stop_s
meas tran carry_keeper_j integ carry_keeper_w from=0 to=$&stop_s
meas tran sum_gate_j     integ sum_gate_w     from=0 to=$&stop_s
meas tran carry_in_j     integ carry_in_w     from=0 to=$&stop_s

* A driver from a supply pays for the charge that an input takes while it is
* high and takes none back when it falls, so each input counts its charge from
* the start of its rising edge to the start of its falling edge, at VDD.
let a_up_s   = lead_s
let a_down_s = lead_s + 2 * window_s
let b_up_s   = lead_s + window_s
let b_down_s = lead_s + 3 * window_s
meas tran a_c integ i(v_a) from=$&a_up_s to=$&a_down_s
meas tran b_c integ i(v_b) from=$&b_up_s to=$&b_down_s

let converter_fj    = converter_j * 1e15 / cycles_s
let p_keeper_fj     = p_keeper_j * 1e15 / cycles_s
let carry_keeper_fj = carry_keeper_j * 1e15 / cycles_s
let sum_gate_fj     = sum_gate_j * 1e15 / cycles_s
let carry_in_fj     = carry_in_j * 1e15 / cycles_s
let input_fj        = -(a_c + b_c) * vdd_s * 1e15 / cycles_s
let total_fj        = converter_fj + p_keeper_fj + carry_keeper_fj + sum_gate_fj + carry_in_fj + input_fj
print converter_fj p_keeper_fj carry_keeper_fj sum_gate_fj carry_in_fj input_fj total_fj

* P rises at the first and third edges, so P_N falls there, and P falls at the
* second and fourth.
let fall_e0_s = lead_s + window_s
let fall_e1_s = lead_s + 2 * window_s
let fall_e2_s = lead_s + 3 * window_s
let fall_e3_s = lead_s + 4 * window_s
meas tran fall_e0_v find v(p_n) at=$&fall_e0_s
meas tran fall_e1_v find v(p)   at=$&fall_e1_s
meas tran fall_e2_v find v(p_n) at=$&fall_e2_s
meas tran fall_e3_v find v(p)   at=$&fall_e3_s
print fall_e0_v fall_e1_v fall_e2_v fall_e3_v
.endc
