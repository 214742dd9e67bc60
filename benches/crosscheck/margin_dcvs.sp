* ==============================================================================
* margin_dcvs.sp  Majority gate loads below and at the reported ratio
* ==============================================================================

* ------------------------------------------------------------------------------
* Probes and timing
* ------------------------------------------------------------------------------

* Probe 0 widens both loads to one drawn width below the reported ratio, and
* probe 1 to the reported ratio. Loads at their drawn width keep a millionth of
* a finger beside them, because ngspice cannot solve m = 0.
.param probe         = 0
.param dcvs_fingers  = {max(dcvs_ratio - 2 + probe, 1e-6)}

.param lead          = 1n
.param edge          = 20p
.param window        = {window_ns * 1n}
.param period        = {8 * window}
.param after         = {lead + 2 * window}

.csparam lead_s      = {lead}
.csparam window_s    = {window}

V_VDD  vdd  0  {vdd}

* The check writes a copy of the extracted dapper_maj3_1 into the run folder,
* with a bank of fingers beside each load and fingers as the count of every
* bank. The copy takes the cell's ports in the order of the gates below, then
* the true tree's inner node and the complement tree's. ngspice finds it there,
* since no such file sits beside this deck.
.include "maj3_loaded.spice"

* ------------------------------------------------------------------------------
* Three gates, two tree paths each
* ------------------------------------------------------------------------------

* Each input comes from a converter on an ideal source, with edges at lead and
* two windows later. Each edge turns on one path of one tree alone and turns
* the other tree off, so the node that the path pulls down was held high by its
* load. Gate 1 steps A B C from 000 to 110, A.B, and then to 001, A_N.B_N.
V_D1A    d1_a_in  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {2*window - edge} {period})
V_D1B    d1_b_in  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {2*window - edge} {period})
V_D1C    d1_c_in  0  PULSE(0 {vdd} {after - edge/2} {edge} {edge} {period} {2*period})
XD1A     d1_a_in d1_a d1_a_n                 0 0 vdd vdd  dapper_to_dual_1
XD1B     d1_b_in d1_b d1_b_n                 0 0 vdd vdd  dapper_to_dual_1
XD1C     d1_c_in d1_c d1_c_n                 0 0 vdd vdd  dapper_to_dual_1
XD1      d1_a d1_a_n d1_b d1_b_n d1_c d1_c_n d1_x d1_x_n 0 0 vdd vdd d1_true d1_complement
+ dapper_maj3_1_loaded  fingers={dcvs_fingers}

* Gate 2 steps from 111 to 010, C_N.A_N, and then to 011, C.B.
V_D2A    d2_a_in  0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {period} {2*period})
V_D2C    d2_c_in  0  PULSE({vdd} 0 {lead - edge/2} {edge} {edge} {2*window - edge} {period})
XD2A     d2_a_in d2_a d2_a_n                 0 0 vdd vdd  dapper_to_dual_1
XD2B     vdd d2_b d2_b_n                     0 0 vdd vdd  dapper_to_dual_1
XD2C     d2_c_in d2_c d2_c_n                 0 0 vdd vdd  dapper_to_dual_1
XD2      d2_a d2_a_n d2_b d2_b_n d2_c d2_c_n d2_x d2_x_n 0 0 vdd vdd d2_true d2_complement
+ dapper_maj3_1_loaded  fingers={dcvs_fingers}

* Gate 3 steps from 000 to 101, C.A, and then to 100, C_N.B_N.
V_D3A    d3_a_in  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {period} {2*period})
V_D3C    d3_c_in  0  PULSE(0 {vdd} {lead - edge/2} {edge} {edge} {2*window - edge} {period})
XD3A     d3_a_in d3_a d3_a_n                 0 0 vdd vdd  dapper_to_dual_1
XD3B     0 d3_b d3_b_n                       0 0 vdd vdd  dapper_to_dual_1
XD3C     d3_c_in d3_c d3_c_n                 0 0 vdd vdd  dapper_to_dual_1
XD3      d3_a d3_a_n d3_b d3_b_n d3_c d3_c_n d3_x d3_x_n 0 0 vdd vdd d3_true d3_complement
+ dapper_maj3_1_loaded  fingers={dcvs_fingers}

* ------------------------------------------------------------------------------
* Level of each falling inner node one window after its source edge
* ------------------------------------------------------------------------------

.control
let stop_s   = 2 * lead_s + 3 * window_s
let first_s  = lead_s + window_s
let second_s = lead_s + 3 * window_s

* one drawn width below
tran 5p $&stop_s 0 10p
meas tran below_ab_v       find v(d1_true)        at=$&first_s
meas tran below_an_bn_v    find v(d1_complement)  at=$&second_s
meas tran below_cn_an_v    find v(d2_complement)  at=$&first_s
meas tran below_cb_v       find v(d2_true)        at=$&second_s
meas tran below_ca_v       find v(d3_true)        at=$&first_s
meas tran below_cn_bn_v    find v(d3_complement)  at=$&second_s
print below_ab_v below_an_bn_v below_cn_an_v below_cb_v below_ca_v below_cn_bn_v

* at the reported ratio
alterparam probe = 1
reset
tran 5p $&stop_s 0 10p
meas tran at_ab_v          find v(d1_true)        at=$&first_s
meas tran at_an_bn_v       find v(d1_complement)  at=$&second_s
meas tran at_cn_an_v       find v(d2_complement)  at=$&first_s
meas tran at_cb_v          find v(d2_true)        at=$&second_s
meas tran at_ca_v          find v(d3_true)        at=$&first_s
meas tran at_cn_bn_v       find v(d3_complement)  at=$&second_s
print at_ab_v at_an_bn_v at_cn_an_v at_cb_v at_ca_v at_cn_bn_v
.endc
