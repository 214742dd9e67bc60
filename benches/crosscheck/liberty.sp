* ==============================================================================
* liberty.sp  XOR2 arc from A driven by kit buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing of the two edges
* ------------------------------------------------------------------------------

.param rise_at = 1n
.param fall_at = 6n
.param edge    = 20p
.param stop    = 11n
.param lead    = 0.5n
.csparam rise_at = {rise_at}
.csparam fall_at = {fall_at}
.csparam edge    = {edge}
.csparam stop    = {stop}
.csparam lead    = {lead}
.csparam load    = {load}

* The check writes the kit's buf_1, copied from the kit's SPICE, into the run
* folder. ngspice finds it there, since no such file sits beside this deck.
.include "kit_drivers.spice"

* ------------------------------------------------------------------------------
* Supplies of the cell and its fixture, counted
* ------------------------------------------------------------------------------

V_VPWR  vpwr  0  {vdd}
V_VPB   vpb   0  {vdd}
V_VGND  vgnd  0  0
V_VNB   vnb   0  0

* ------------------------------------------------------------------------------
* Rail drivers on their own supply, not counted
* ------------------------------------------------------------------------------

V_DRIVE  drive  0  {vdd}
V_IN     in     0  pwl(0 0 {rise_at} 0 {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0 {stop} 0)
V_IN_N   in_n   0  pwl(0 {vdd} {rise_at} {vdd} {rise_at + edge} 0 {fall_at} 0 {fall_at + edge} {vdd} {stop} {vdd})

XDRIVE_A   in    0 0 drive drive  a_out    sky130_fd_sc_hd__buf_1
XDRIVE_AN  in_n  0 0 drive drive  a_n_out  sky130_fd_sc_hd__buf_1

* Each rail reaches its pin through a zero-volt source that reads the charge
* flowing into the cell.
V_PIN_A   a_out    a    0
V_PIN_AN  a_n_out  a_n  0

* ------------------------------------------------------------------------------
* B held low
* ------------------------------------------------------------------------------

V_B   b    0  0
V_BN  b_n  0  {vdd}

* ------------------------------------------------------------------------------
* Cell, keeper and loads
* ------------------------------------------------------------------------------

XCELL     a a_n b b_n x x_n vgnd vnb vpb vpwr                dapper_xor2_1
XFIXTURE  x x_n vgnd vnb vpb vpwr                          dapper_keeper_1
C_X       x    0  {load}
C_XN      x_n  0  {load}

* ------------------------------------------------------------------------------
* Slew, delay and energy of each edge at the pins
* ------------------------------------------------------------------------------

.control
let vsup = @v_vpwr[dc]
let low  = 0.2 * vsup
let mid  = 0.5 * vsup
let high = 0.8 * vsup

* A first run finds how far each buffer's edge lags the other's, and the
* second moves the A_N source by that much so both rails cross 50% together,
* as the characteriser's ramps do.
tran 1p $&stop 0 2p
meas tran a_up_t      when v(a)=$&mid rise=1
meas tran an_down_t   when v(a_n)=$&mid fall=1
meas tran a_down_t    when v(a)=$&mid fall=1
meas tran an_up_t     when v(a_n)=$&mid rise=1
let first  = rise_at + a_up_t - an_down_t
let second = fall_at + a_down_t - an_up_t
let first_end  = first + edge
let second_end = second + edge
alter @v_in_n[pwl] = [ 0 $&vsup $&first $&vsup $&first_end 0 $&second 0 $&second_end $&vsup $&stop $&vsup ]

tran 1p $&stop 0 2p
meas tran rise_skew   trig v(a) val=$&mid rise=1 targ v(a_n) val=$&mid fall=1
meas tran fall_skew   trig v(a) val=$&mid fall=1 targ v(a_n) val=$&mid rise=1
meas tran rise_slew   trig v(a) val=$&low rise=1 targ v(a) val=$&high rise=1
meas tran fall_slew   trig v(a) val=$&high fall=1 targ v(a) val=$&low fall=1
meas tran rise_slew_n trig v(a_n) val=$&high fall=1 targ v(a_n) val=$&low fall=1
meas tran fall_slew_n trig v(a_n) val=$&low rise=1 targ v(a_n) val=$&high rise=1
meas tran rise_delay  trig v(a) val=$&mid rise=1 targ v(x) val=$&mid rise=1
meas tran fall_delay  trig v(a) val=$&mid fall=1 targ v(x) val=$&mid fall=1

* Each window opens well before its edge, since the A_N source of the second
* run may move ahead of the A source. The rail that ends high is counted at the
* supply level, as its driver's supply pays for the charge.
let rise_from = rise_at - lead
let fall_from = fall_at - lead
meas tran rise_vpwr integ i(v_vpwr)   from=$&rise_from to=$&fall_from
meas tran rise_vpb  integ i(v_vpb)    from=$&rise_from to=$&fall_from
meas tran rise_pin  integ i(v_pin_a)  from=$&rise_from to=$&fall_from
meas tran fall_vpwr integ i(v_vpwr)   from=$&fall_from to=$&stop
meas tran fall_vpb  integ i(v_vpb)    from=$&fall_from to=$&stop
meas tran fall_pin  integ i(v_pin_an) from=$&fall_from to=$&stop

* both loads' C V^2 / 2
let loads = 2 * load * vsup * vsup / 2

* figures in ps and fJ
let rise_skew_ps     = rise_skew * 1e12
let fall_skew_ps     = fall_skew * 1e12
let rise_slew_ps     = rise_slew * 1e12
let fall_slew_ps     = fall_slew * 1e12
let rise_slew_n_ps   = rise_slew_n * 1e12
let fall_slew_n_ps   = fall_slew_n * 1e12
let rise_delay_ps    = rise_delay * 1e12
let fall_delay_ps    = fall_delay * 1e12
let rise_energy_fj   = (vsup * (rise_pin - rise_vpwr - rise_vpb) - loads) * 1e15
let fall_energy_fj   = (vsup * (fall_pin - fall_vpwr - fall_vpb) - loads) * 1e15
print rise_skew_ps fall_skew_ps
print rise_slew_ps rise_slew_n_ps fall_slew_ps fall_slew_n_ps
print rise_delay_ps fall_delay_ps
print rise_energy_fj fall_energy_fj
.endc
