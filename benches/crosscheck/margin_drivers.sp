* ==============================================================================
* margin_drivers.sp  Carry pairs behind an operand and the majority gate
* ==============================================================================

* ------------------------------------------------------------------------------
* Probes and timing
* ------------------------------------------------------------------------------

* Probe 0 widens each pair under test to one drawn width below its reported
* ratio, and probe 1 to the reported ratio. A pair at its drawn width keeps a
* millionth of a finger beside it, because ngspice cannot solve m = 0.
.param probe                    = 0
.param operand_fingers          = {max(operand_ratio - 2 + probe, 1e-6)}
.param operand_buffer_fingers   = {max(operand_buffer_ratio - 2 + probe, 1e-6)}
.param majority_fingers         = {max(majority_ratio - 2 + probe, 1e-6)}
.param majority_buffer_fingers  = {max(majority_buffer_ratio - 2 + probe, 1e-6)}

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
* Operand segments, G of the first stage from a converter
* ------------------------------------------------------------------------------

* Both operands fall at lead and rise two windows later, so the XOR2's P stays
* low. Each segment has its own converters and XOR2. The first stage has P low
* and CI held high and passes the operand on G, and the three stages after it
* propagate. The nodes 1 to 3 carry keepers, and node 4 ends in a carry buffer,
* whose pair alone holds it and which drives one stage of the next segment.
V_OP     op_in  0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})

* keeper of ok3 under test
XOKA     op_in ok_a ok_a_n                   0 0 vdd vdd  dapper_to_dual_1
XOKB     op_in ok_b ok_b_n                   0 0 vdd vdd  dapper_to_dual_1
XOKX     ok_a ok_a_n ok_b ok_b_n ok_p ok_p_n 0 0 vdd vdd  dapper_xor2_1
XOKXK    ok_p ok_p_n                         0 0 vdd vdd  dapper_keeper_1
XOKS1    0 vdd vdd 0 ok_a ok_a_n ok1 ok1_n   0 0 vdd vdd  dapper_carry_pass_1
XOKK1    ok1 ok1_n                           0 0 vdd vdd  dapper_keeper_1
XOKS2    vdd 0 ok1 ok1_n 0 vdd ok2 ok2_n     0 0 vdd vdd  dapper_carry_pass_1
XOKK2    ok2 ok2_n                           0 0 vdd vdd  dapper_keeper_1
XOKS3    vdd 0 ok2 ok2_n 0 vdd ok3 ok3_n     0 0 vdd vdd  dapper_carry_pass_1
XOKK3    ok3 ok3_n                           0 0 vdd vdd  dapper_keeper_1
XOKS4    vdd 0 ok3 ok3_n 0 vdd ok4 ok4_n     0 0 vdd vdd  dapper_carry_pass_1
XOKE     ok4 ok4_n okd okd_n                 0 0 vdd vdd  dapper_carry_buf_1
XOKS5    vdd 0 okd okd_n 0 vdd oke oke_n     0 0 vdd vdd  dapper_carry_pass_1
XOKK5    oke oke_n                           0 0 vdd vdd  dapper_keeper_1

XOKF     ok3   ok3_n vdd vdd  keeper_a    count={operand_fingers}
XOKF_N   ok3_n ok3   vdd vdd  keeper_a_n  count={operand_fingers}

* pair of the carry buffer on ob4 under test
XOBA     op_in ob_a ob_a_n                   0 0 vdd vdd  dapper_to_dual_1
XOBB     op_in ob_b ob_b_n                   0 0 vdd vdd  dapper_to_dual_1
XOBX     ob_a ob_a_n ob_b ob_b_n ob_p ob_p_n 0 0 vdd vdd  dapper_xor2_1
XOBXK    ob_p ob_p_n                         0 0 vdd vdd  dapper_keeper_1
XOBS1    0 vdd vdd 0 ob_a ob_a_n ob1 ob1_n   0 0 vdd vdd  dapper_carry_pass_1
XOBK1    ob1 ob1_n                           0 0 vdd vdd  dapper_keeper_1
XOBS2    vdd 0 ob1 ob1_n 0 vdd ob2 ob2_n     0 0 vdd vdd  dapper_carry_pass_1
XOBK2    ob2 ob2_n                           0 0 vdd vdd  dapper_keeper_1
XOBS3    vdd 0 ob2 ob2_n 0 vdd ob3 ob3_n     0 0 vdd vdd  dapper_carry_pass_1
XOBK3    ob3 ob3_n                           0 0 vdd vdd  dapper_keeper_1
XOBS4    vdd 0 ob3 ob3_n 0 vdd ob4 ob4_n     0 0 vdd vdd  dapper_carry_pass_1
XOBE     ob4 ob4_n obd obd_n                 0 0 vdd vdd  dapper_carry_buf_1
XOBS5    vdd 0 obd obd_n 0 vdd obe obe_n     0 0 vdd vdd  dapper_carry_pass_1
XOBK5    obe obe_n                           0 0 vdd vdd  dapper_keeper_1

XOBF     ob4   ob4_n vdd vdd  buffer_ci    count={operand_buffer_fingers}
XOBF_N   ob4_n ob4   vdd vdd  buffer_ci_n  count={operand_buffer_fingers}

* ------------------------------------------------------------------------------
* Majority segments, CI of the first stage from the bit-0 majority gate
* ------------------------------------------------------------------------------

* A is held high and the carry in low, each through a converter, and B falls at
* lead and rises two windows later, so one path of each tree switches the gate.
* The gate drives node 0 full rail, so node 0 has no keeper. The four stages
* after it propagate, with keepers and a carry buffer as in the operand
* segments.
V_MAJ    maj_in  0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})

* keeper of mk3 under test
XMKA     vdd mk_a mk_a_n                     0 0 vdd vdd  dapper_to_dual_1
XMKB     maj_in mk_b mk_b_n                  0 0 vdd vdd  dapper_to_dual_1
XMKC     0 mk_c mk_c_n                       0 0 vdd vdd  dapper_to_dual_1
XMKG     mk_a mk_a_n mk_b mk_b_n mk_c mk_c_n mk0 mk0_n 0 0 vdd vdd  dapper_maj3_1
XMKS1    vdd 0 mk0 mk0_n 0 vdd mk1 mk1_n     0 0 vdd vdd  dapper_carry_pass_1
XMKK1    mk1 mk1_n                           0 0 vdd vdd  dapper_keeper_1
XMKS2    vdd 0 mk1 mk1_n 0 vdd mk2 mk2_n     0 0 vdd vdd  dapper_carry_pass_1
XMKK2    mk2 mk2_n                           0 0 vdd vdd  dapper_keeper_1
XMKS3    vdd 0 mk2 mk2_n 0 vdd mk3 mk3_n     0 0 vdd vdd  dapper_carry_pass_1
XMKK3    mk3 mk3_n                           0 0 vdd vdd  dapper_keeper_1
XMKS4    vdd 0 mk3 mk3_n 0 vdd mk4 mk4_n     0 0 vdd vdd  dapper_carry_pass_1
XMKE     mk4 mk4_n mkd mkd_n                 0 0 vdd vdd  dapper_carry_buf_1
XMKS5    vdd 0 mkd mkd_n 0 vdd mke mke_n     0 0 vdd vdd  dapper_carry_pass_1
XMKK5    mke mke_n                           0 0 vdd vdd  dapper_keeper_1

XMKF     mk3   mk3_n vdd vdd  keeper_a    count={majority_fingers}
XMKF_N   mk3_n mk3   vdd vdd  keeper_a_n  count={majority_fingers}

* pair of the carry buffer on mb4 under test
XMBA     vdd mb_a mb_a_n                     0 0 vdd vdd  dapper_to_dual_1
XMBB     maj_in mb_b mb_b_n                  0 0 vdd vdd  dapper_to_dual_1
XMBC     0 mb_c mb_c_n                       0 0 vdd vdd  dapper_to_dual_1
XMBG     mb_a mb_a_n mb_b mb_b_n mb_c mb_c_n mb0 mb0_n 0 0 vdd vdd  dapper_maj3_1
XMBS1    vdd 0 mb0 mb0_n 0 vdd mb1 mb1_n     0 0 vdd vdd  dapper_carry_pass_1
XMBK1    mb1 mb1_n                           0 0 vdd vdd  dapper_keeper_1
XMBS2    vdd 0 mb1 mb1_n 0 vdd mb2 mb2_n     0 0 vdd vdd  dapper_carry_pass_1
XMBK2    mb2 mb2_n                           0 0 vdd vdd  dapper_keeper_1
XMBS3    vdd 0 mb2 mb2_n 0 vdd mb3 mb3_n     0 0 vdd vdd  dapper_carry_pass_1
XMBK3    mb3 mb3_n                           0 0 vdd vdd  dapper_keeper_1
XMBS4    vdd 0 mb3 mb3_n 0 vdd mb4 mb4_n     0 0 vdd vdd  dapper_carry_pass_1
XMBE     mb4 mb4_n mbd mbd_n                 0 0 vdd vdd  dapper_carry_buf_1
XMBS5    vdd 0 mbd mbd_n 0 vdd mbe mbe_n     0 0 vdd vdd  dapper_carry_pass_1
XMBK5    mbe mbe_n                           0 0 vdd vdd  dapper_keeper_1

XMBF     mb4   mb4_n vdd vdd  buffer_ci    count={majority_buffer_fingers}
XMBF_N   mb4_n mb4   vdd vdd  buffer_ci_n  count={majority_buffer_fingers}

* ------------------------------------------------------------------------------
* Level of each falling node one window after its source edge
* ------------------------------------------------------------------------------

.control
let stop_s      = 2 * lead_s + 3 * window_s
let carry_s     = lead_s + window_s
let carry_n_s   = lead_s + 3 * window_s

* one drawn width below
tran 5p $&stop_s 0 10p
meas tran below_operand_kept_v              find v(ok3)   at=$&carry_s
meas tran below_operand_kept_n_v            find v(ok3_n) at=$&carry_n_s
meas tran below_operand_carry_v             find v(ok4)   at=$&carry_s
meas tran below_operand_carry_n_v           find v(ok4_n) at=$&carry_n_s
meas tran below_operand_buffer_v            find v(ob4)   at=$&carry_s
meas tran below_operand_buffer_n_v          find v(ob4_n) at=$&carry_n_s
meas tran below_majority_kept_v             find v(mk3)   at=$&carry_s
meas tran below_majority_kept_n_v           find v(mk3_n) at=$&carry_n_s
meas tran below_majority_carry_v            find v(mk4)   at=$&carry_s
meas tran below_majority_carry_n_v          find v(mk4_n) at=$&carry_n_s
meas tran below_majority_buffer_v           find v(mb4)   at=$&carry_s
meas tran below_majority_buffer_n_v         find v(mb4_n) at=$&carry_n_s
print below_operand_kept_v below_operand_kept_n_v below_operand_carry_v below_operand_carry_n_v
print below_operand_buffer_v below_operand_buffer_n_v
print below_majority_kept_v below_majority_kept_n_v below_majority_carry_v below_majority_carry_n_v
print below_majority_buffer_v below_majority_buffer_n_v

* at the reported ratio
alterparam probe = 1
reset
tran 5p $&stop_s 0 10p
meas tran at_operand_kept_v                 find v(ok3)   at=$&carry_s
meas tran at_operand_kept_n_v               find v(ok3_n) at=$&carry_n_s
meas tran at_operand_carry_v                find v(ok4)   at=$&carry_s
meas tran at_operand_carry_n_v              find v(ok4_n) at=$&carry_n_s
meas tran at_operand_buffer_v               find v(ob4)   at=$&carry_s
meas tran at_operand_buffer_n_v             find v(ob4_n) at=$&carry_n_s
meas tran at_majority_kept_v                find v(mk3)   at=$&carry_s
meas tran at_majority_kept_n_v              find v(mk3_n) at=$&carry_n_s
meas tran at_majority_carry_v               find v(mk4)   at=$&carry_s
meas tran at_majority_carry_n_v             find v(mk4_n) at=$&carry_n_s
meas tran at_majority_buffer_v              find v(mb4)   at=$&carry_s
meas tran at_majority_buffer_n_v            find v(mb4_n) at=$&carry_n_s
print at_operand_kept_v at_operand_kept_n_v at_operand_carry_v at_operand_carry_n_v
print at_operand_buffer_v at_operand_buffer_n_v
print at_majority_kept_v at_majority_kept_n_v at_majority_carry_v at_majority_carry_n_v
print at_majority_buffer_v at_majority_buffer_n_v
.endc
