* ==============================================================================
* windows.sp  Carry ripple of the kit full adder
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing of the two edges
* ------------------------------------------------------------------------------

* Each edge leaves room for six stages at twice the kit Liberty's delay at
* ss_100C_1v60, so a slower ripple still gives every figure.
.param rise_at = 1n
.param fall_at = 7n
.param edge    = 100p
.param stop    = 18n
.csparam stop  = {stop}

* The check writes the kit's fa_1 into the run folder twice, as the kit's SPICE
* gives it and, as sky130_fd_sc_hd__fa_1_layout, as Magic extracts the kit's
* layout with its wiring capacitance. ngspice finds the file there, since no
* such file sits beside this deck.
.include "kit_adders.spice"

* ------------------------------------------------------------------------------
* Supplies, and A high with B low so that every stage propagates
* ------------------------------------------------------------------------------

V_VPWR  vpwr  0  {vdd}
V_VGND  vgnd  0  0
V_A     a     0  {vdd}
V_B     b     0  0

V_CIN   c0    0  pwl(0 0 {rise_at} 0 {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0 {stop} 0)
V_LCIN  l0    0  pwl(0 0 {rise_at} 0 {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0 {stop} 0)

* ------------------------------------------------------------------------------
* Ripple of six stages
* ------------------------------------------------------------------------------

* Stage 4 is measured. Its carry in has come through three stages of the kit
* cell, and its carry out drives stage 5, which stage 6 loads in turn.
XSTAGE1  a b c0 vgnd vgnd vpwr vpwr c1 s1  sky130_fd_sc_hd__fa_1
XSTAGE2  a b c1 vgnd vgnd vpwr vpwr c2 s2  sky130_fd_sc_hd__fa_1
XSTAGE3  a b c2 vgnd vgnd vpwr vpwr c3 s3  sky130_fd_sc_hd__fa_1
XSTAGE4  a b c3 vgnd vgnd vpwr vpwr c4 s4  sky130_fd_sc_hd__fa_1
XSTAGE5  a b c4 vgnd vgnd vpwr vpwr c5 s5  sky130_fd_sc_hd__fa_1
XSTAGE6  a b c5 vgnd vgnd vpwr vpwr c6 s6  sky130_fd_sc_hd__fa_1

* the same ripple of the extracted layout
XLAYOUT1 a b l0 vgnd vgnd vpwr vpwr l1 t1  sky130_fd_sc_hd__fa_1_layout
XLAYOUT2 a b l1 vgnd vgnd vpwr vpwr l2 t2  sky130_fd_sc_hd__fa_1_layout
XLAYOUT3 a b l2 vgnd vgnd vpwr vpwr l3 t3  sky130_fd_sc_hd__fa_1_layout
XLAYOUT4 a b l3 vgnd vgnd vpwr vpwr l4 t4  sky130_fd_sc_hd__fa_1_layout
XLAYOUT5 a b l4 vgnd vgnd vpwr vpwr l5 t5  sky130_fd_sc_hd__fa_1_layout
XLAYOUT6 a b l5 vgnd vgnd vpwr vpwr l6 t6  sky130_fd_sc_hd__fa_1_layout

* ------------------------------------------------------------------------------
* Delay of every stage, and slew of the measured stage's carry in
* ------------------------------------------------------------------------------

.control
let vsup = @v_vpwr[dc]
let low  = 0.2 * vsup
let mid  = 0.5 * vsup
let high = 0.8 * vsup

tran 1p $&stop 0 2p

meas tran rise_slew  trig v(c3) val=$&low rise=1 targ v(c3) val=$&high rise=1
meas tran fall_slew  trig v(c3) val=$&high fall=1 targ v(c3) val=$&low fall=1
meas tran rise_delay trig v(c3) val=$&mid rise=1 targ v(c4) val=$&mid rise=1
meas tran fall_delay trig v(c3) val=$&mid fall=1 targ v(c4) val=$&mid fall=1
meas tran layout_rise_slew  trig v(l3) val=$&low rise=1 targ v(l3) val=$&high rise=1
meas tran layout_fall_slew  trig v(l3) val=$&high fall=1 targ v(l3) val=$&low fall=1
meas tran layout_rise_delay trig v(l3) val=$&mid rise=1 targ v(l4) val=$&mid rise=1
meas tran layout_fall_delay trig v(l3) val=$&mid fall=1 targ v(l4) val=$&mid fall=1

* each stage's own delay, to show where the ripple settles
meas tran rise2 trig v(c1) val=$&mid rise=1 targ v(c2) val=$&mid rise=1
meas tran rise3 trig v(c2) val=$&mid rise=1 targ v(c3) val=$&mid rise=1
meas tran rise5 trig v(c4) val=$&mid rise=1 targ v(c5) val=$&mid rise=1
meas tran fall2 trig v(c1) val=$&mid fall=1 targ v(c2) val=$&mid fall=1
meas tran fall3 trig v(c2) val=$&mid fall=1 targ v(c3) val=$&mid fall=1
meas tran fall5 trig v(c4) val=$&mid fall=1 targ v(c5) val=$&mid fall=1

* figures in ps
let rise_slew_ps    = rise_slew * 1e12
let fall_slew_ps    = fall_slew * 1e12
let rise_delay_ps   = rise_delay * 1e12
let fall_delay_ps   = fall_delay * 1e12
let layout_rise_slew_ps  = layout_rise_slew * 1e12
let layout_fall_slew_ps  = layout_fall_slew * 1e12
let layout_rise_delay_ps = layout_rise_delay * 1e12
let layout_fall_delay_ps = layout_fall_delay * 1e12
let stage2_rise_ps  = rise2 * 1e12
let stage3_rise_ps  = rise3 * 1e12
let stage5_rise_ps  = rise5 * 1e12
let stage2_fall_ps  = fall2 * 1e12
let stage3_fall_ps  = fall3 * 1e12
let stage5_fall_ps  = fall5 * 1e12
print rise_slew_ps fall_slew_ps
print rise_delay_ps fall_delay_ps
print layout_rise_slew_ps layout_fall_slew_ps
print layout_rise_delay_ps layout_fall_delay_ps
print stage2_rise_ps stage3_rise_ps stage5_rise_ps
print stage2_fall_ps stage3_fall_ps stage5_fall_ps
.endc
