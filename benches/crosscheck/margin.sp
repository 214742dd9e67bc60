* ==============================================================================
* margin.sp  Keeper and buffer pairs below and at the reported ratio
* ==============================================================================

* ------------------------------------------------------------------------------
* Probes and timing
* ------------------------------------------------------------------------------

* Probe 0 widens each pair under test to one drawn width below its reported
* ratio, and probe 1 to the reported ratio. A pair at its drawn width keeps a
* millionth of a finger beside it, because ngspice cannot solve m = 0.
.param probe          = 0
.param chain_fingers  = {max(chain_ratio - 2 + probe, 1e-6)}
.param buffer_fingers = {max(buffer_ratio - 2 + probe, 1e-6)}
.param p_fingers      = {max(p_ratio - 2 + probe, 1e-6)}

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

* Each finger copies a pfet of the keeper, on A or on A_N, or of the carry
* buffer's pair, on CI or on CI_N, as extracted, with its drain on the node, so
* the areas and perimeters come in by side. Pins are node, gate, supply and
* well.
.subckt keeper_a  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_w} l={a_l}
+ ad={a_node_area} pd={a_node_perim} as={a_supply_area} ps={a_supply_perim} m={count}
.ends keeper_a

.subckt keeper_a_n  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={a_n_w} l={a_n_l}
+ ad={a_n_node_area} pd={a_n_node_perim} as={a_n_supply_area} ps={a_n_supply_perim} m={count}
.ends keeper_a_n

.subckt buffer_ci  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={ci_w} l={ci_l}
+ ad={ci_node_area} pd={ci_node_perim} as={ci_supply_area} ps={ci_supply_perim} m={count}
.ends buffer_ci

.subckt buffer_ci_n  node gate supply well  count=1
XFINGER  node gate supply well  sky130_fd_pr__pfet_01v8  w={ci_n_w} l={ci_n_l}
+ ad={ci_n_node_area} pd={ci_n_node_perim} as={ci_n_supply_area} ps={ci_n_supply_perim} m={count}
.ends buffer_ci_n

* ------------------------------------------------------------------------------
* Carry chains, each of four propagating stages between two carry buffers
* ------------------------------------------------------------------------------

* A carry buffer on ideal complementary sources drives each chain. The carry
* falls at lead and rises two windows later. The nodes c1 to c3 carry keepers,
* and c4 ends in a second carry buffer, whose pair alone holds it and which
* drives one stage of the next segment.
V_CIN    cin    0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})
V_CIN_N  cin_n  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {2*window - edge} {period})

* keeper of c3 under test
XCD      cin cin_n c0 c0_n                   0 0 vdd vdd  dapper_carry_buf_1
XCS1     vdd 0 c0 c0_n 0 vdd c1 c1_n         0 0 vdd vdd  dapper_carry_pass_1
XCK1     c1 c1_n                             0 0 vdd vdd  dapper_keeper_1
XCS2     vdd 0 c1 c1_n 0 vdd c2 c2_n         0 0 vdd vdd  dapper_carry_pass_1
XCK2     c2 c2_n                             0 0 vdd vdd  dapper_keeper_1
XCS3     vdd 0 c2 c2_n 0 vdd c3 c3_n         0 0 vdd vdd  dapper_carry_pass_1
XCK3     c3 c3_n                             0 0 vdd vdd  dapper_keeper_1
XCS4     vdd 0 c3 c3_n 0 vdd c4 c4_n         0 0 vdd vdd  dapper_carry_pass_1
XCE      c4 c4_n cd cd_n                     0 0 vdd vdd  dapper_carry_buf_1
XCS5     vdd 0 cd cd_n 0 vdd ce ce_n         0 0 vdd vdd  dapper_carry_pass_1
XCK5     ce ce_n                             0 0 vdd vdd  dapper_keeper_1

XCF      c3   c3_n vdd vdd  keeper_a    count={chain_fingers}
XCF_N    c3_n c3   vdd vdd  keeper_a_n  count={chain_fingers}

* pair of the carry buffer on b4 under test
XBD      cin cin_n b0 b0_n                   0 0 vdd vdd  dapper_carry_buf_1
XBS1     vdd 0 b0 b0_n 0 vdd b1 b1_n         0 0 vdd vdd  dapper_carry_pass_1
XBK1     b1 b1_n                             0 0 vdd vdd  dapper_keeper_1
XBS2     vdd 0 b1 b1_n 0 vdd b2 b2_n         0 0 vdd vdd  dapper_carry_pass_1
XBK2     b2 b2_n                             0 0 vdd vdd  dapper_keeper_1
XBS3     vdd 0 b2 b2_n 0 vdd b3 b3_n         0 0 vdd vdd  dapper_carry_pass_1
XBK3     b3 b3_n                             0 0 vdd vdd  dapper_keeper_1
XBS4     vdd 0 b3 b3_n 0 vdd b4 b4_n         0 0 vdd vdd  dapper_carry_pass_1
XBE      b4 b4_n bd bd_n                     0 0 vdd vdd  dapper_carry_buf_1
XBS5     vdd 0 bd bd_n 0 vdd be be_n         0 0 vdd vdd  dapper_carry_pass_1
XBK5     be be_n                             0 0 vdd vdd  dapper_keeper_1

XBF      b4   b4_n vdd vdd  buffer_ci    count={buffer_fingers}
XBF_N    b4_n b4   vdd vdd  buffer_ci_n  count={buffer_fingers}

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
meas tran below_kept_v       find v(c3)   at=$&carry_s
meas tran below_kept_n_v     find v(c3_n) at=$&carry_n_s
meas tran below_carry_v      find v(c4)   at=$&carry_s
meas tran below_carry_n_v    find v(c4_n) at=$&carry_n_s
meas tran below_buffer_v     find v(b4)   at=$&carry_s
meas tran below_buffer_n_v   find v(b4_n) at=$&carry_n_s
meas tran below_data_p_v     find v(p)    at=$&data_p_s
meas tran below_data_p_n_v   find v(p_n)  at=$&data_p_n_s
meas tran below_gate_p_v     find v(p)    at=$&gate_p_s
meas tran below_gate_p_n_v   find v(p_n)  at=$&gate_p_n_s
print below_kept_v below_kept_n_v below_carry_v below_carry_n_v
print below_buffer_v below_buffer_n_v
print below_data_p_v below_data_p_n_v below_gate_p_v below_gate_p_n_v

* at the reported ratio
alterparam probe = 1
reset
tran 5p $&stop_s 0 10p
meas tran at_kept_v          find v(c3)   at=$&carry_s
meas tran at_kept_n_v        find v(c3_n) at=$&carry_n_s
meas tran at_carry_v         find v(c4)   at=$&carry_s
meas tran at_carry_n_v       find v(c4_n) at=$&carry_n_s
meas tran at_buffer_v        find v(b4)   at=$&carry_s
meas tran at_buffer_n_v      find v(b4_n) at=$&carry_n_s
meas tran at_data_p_v        find v(p)    at=$&data_p_s
meas tran at_data_p_n_v      find v(p_n)  at=$&data_p_n_s
meas tran at_gate_p_v        find v(p)    at=$&gate_p_s
meas tran at_gate_p_n_v      find v(p_n)  at=$&gate_p_n_s
print at_kept_v at_kept_n_v at_carry_v at_carry_n_v
print at_buffer_v at_buffer_n_v
print at_data_p_v at_data_p_n_v at_gate_p_v at_gate_p_n_v
.endc
