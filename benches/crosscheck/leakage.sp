* ==============================================================================
* leakage.sp  Operating point of a pass cell and its fixture
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and inputs at the levels that the check sets
* ------------------------------------------------------------------------------

V_VPWR  vpwr  0  {vdd}
V_VPB   vpb   0  {vdd}
V_VGND  vgnd  0  0
V_VNB   vnb   0  0
V_A     a     0  {a_level * vdd}
V_AN    a_n   0  {(1 - a_level) * vdd}
V_B     b     0  {b_level * vdd}
V_BN    b_n   0  {(1 - b_level) * vdd}

* ------------------------------------------------------------------------------
* Cell and the keeper on its outputs
* ------------------------------------------------------------------------------

XCELL     a a_n b b_n x x_n vgnd vnb vpb vpwr                dapper_xor2_1
XFIXTURE  x x_n vgnd vnb vpb vpwr                          dapper_keeper_1

* ------------------------------------------------------------------------------
* Power from every source at its level
* ------------------------------------------------------------------------------

.control
op
let supplies   = v(vpwr) * (i(v_vpwr) + i(v_vpb))
let inputs     = v(a) * i(v_a) + v(a_n) * i(v_an) + v(b) * i(v_b) + v(b_n) * i(v_bn)
let leakage_nw = -(supplies + inputs) * 1e9
print leakage_nw
.endc
