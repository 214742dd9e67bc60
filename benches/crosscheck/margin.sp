* ==============================================================================
* margin.sp  Keepers one drawn width below and at the reported ratio
* ==============================================================================

* ------------------------------------------------------------------------------
* Probes and timing
* ------------------------------------------------------------------------------

* Probe 0 widens each keeper under test to one drawn width below its reported
* ratio, and probe 1 to the reported ratio. A keeper at its drawn width keeps a
* millionth of a finger beside it, because ngspice cannot solve m = 0.
.param probe         = 0
.param chain_fingers = {max(chain_ratio - 2 + probe, 1e-6)}
.param p_fingers     = {max(p_ratio - 2 + probe, 1e-6)}

.param lead          = 1n
.param edge          = 20p
.param window        = {window_ns * 1n}
.param period        = {8 * window}

.csparam lead_s      = {lead}
.csparam window_s    = {window}

V_VDD  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Fingers
* ------------------------------------------------------------------------------

* Each finger copies the keeper's pfet on A or on A_N as extracted, with its
* drain on the node, so the areas and perimeters come in by side. Pins are
* node, gate, supply and well.
.subckt keeper_a  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_w} l={a_l}
+ ad={a_node_area} pd={a_node_perim} as={a_supply_area} ps={a_supply_perim} m={count}
.ends keeper_a

.subckt keeper_a_n  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_n_w} l={a_n_l}
+ ad={a_n_node_area} pd={a_n_node_perim} as={a_n_supply_area} ps={a_n_supply_perim} m={count}
.ends keeper_a_n

* ------------------------------------------------------------------------------
* Carry chain, buffer stand-in and four propagating stages
* ------------------------------------------------------------------------------

* The buffer stand-in is a restore cell on ideal complementary sources. The
* carry falls at lead and rises two windows later. Every stage's output node
* carries a keeper, and the stand-in drives the first node full rail.
V_CIN    cin    0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})
V_CIN_N  cin_n  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {2*window - edge} {period})
XCBUF    cin cin_n c0 c0_n                   0 0 vdd vdd  dapper_restore_1

XCS1     vdd 0 c0 c0_n 0 vdd c1 c1_n         0 0 vdd vdd  dapper_carry_pass_1
XCK1     c1 c1_n                             0 0 vdd vdd  dapper_keeper_1
XCS2     vdd 0 c1 c1_n 0 vdd c2 c2_n         0 0 vdd vdd  dapper_carry_pass_1
XCK2     c2 c2_n                             0 0 vdd vdd  dapper_keeper_1
XCS3     vdd 0 c2 c2_n 0 vdd c3 c3_n         0 0 vdd vdd  dapper_carry_pass_1
XCK3     c3 c3_n                             0 0 vdd vdd  dapper_keeper_1
XCS4     vdd 0 c3 c3_n 0 vdd c4 c4_n         0 0 vdd vdd  dapper_carry_pass_1
XCK4     c4 c4_n                             0 0 vdd vdd  dapper_keeper_1

* fingers beside the keeper of c4
XCF      c4   c4_n vdd vdd  keeper_a    count={chain_fingers}
XCF_N    c4_n c4   vdd vdd  keeper_a_n  count={chain_fingers}

* ------------------------------------------------------------------------------
* P slice, one XOR2 between two converters
* ------------------------------------------------------------------------------

* A falls at lead and rises two windows later with B low, and B rises four
* windows after lead and falls two windows later with A high.
V_AIN    ain    0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})
V_BIN    bin    0  PULSE(0 {vdd} {lead + 4*window - edge/2} {edge} {edge} {2*window - edge} {period})
XPA      ain a a_n                           0 0 vdd vdd  dapper_to_dual_1
XPB      bin b b_n                           0 0 vdd vdd  dapper_to_dual_1

XPX      a a_n b b_n p p_n                   0 0 vdd vdd  dapper_xor2_1
XPK      p p_n                               0 0 vdd vdd  dapper_keeper_1

* fingers beside the keeper of p
XPF      p    p_n  vdd vdd  keeper_a    count={p_fingers}
XPF_N    p_n  p    vdd vdd  keeper_a_n  count={p_fingers}

* ------------------------------------------------------------------------------
* Level of each falling node one window after its source edge
* ------------------------------------------------------------------------------

.control
let stop_s      = 2 * lead_s + 7 * window_s
let carry_s     = lead_s + window_s
let carry_n_s   = lead_s + 3 * window_s
let data_p_s    = lead_s + window_s
let data_p_n_s  = lead_s + 3 * window_s
let gate_p_s    = lead_s + 5 * window_s
let gate_p_n_s  = lead_s + 7 * window_s

* one drawn width below
tran 5p $&stop_s 0 10p
meas tran below_carry_v      find v(c4)   at=$&carry_s
meas tran below_carry_n_v    find v(c4_n) at=$&carry_n_s
meas tran below_data_p_v     find v(p)    at=$&data_p_s
meas tran below_data_p_n_v   find v(p_n)  at=$&data_p_n_s
meas tran below_gate_p_v     find v(p)    at=$&gate_p_s
meas tran below_gate_p_n_v   find v(p_n)  at=$&gate_p_n_s
print below_carry_v below_carry_n_v
print below_data_p_v below_data_p_n_v below_gate_p_v below_gate_p_n_v

* at the reported ratio
alterparam probe = 1
reset
tran 5p $&stop_s 0 10p
meas tran at_carry_v         find v(c4)   at=$&carry_s
meas tran at_carry_n_v       find v(c4_n) at=$&carry_n_s
meas tran at_data_p_v        find v(p)    at=$&data_p_s
meas tran at_data_p_n_v      find v(p_n)  at=$&data_p_n_s
meas tran at_gate_p_v        find v(p)    at=$&gate_p_s
meas tran at_gate_p_n_v      find v(p_n)  at=$&gate_p_n_s
print at_carry_v at_carry_n_v
print at_data_p_v at_data_p_n_v at_gate_p_v at_gate_p_n_v
.endc
