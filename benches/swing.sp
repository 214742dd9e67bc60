* ==============================================================================
* swing.sp  Pass-network swing with and without restoration
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

VDD   vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Keeper input capacitance
* ------------------------------------------------------------------------------

* A edges at 0.2 and 1.2 ns
VCA   ca   0  PWL(0 0           0.19n 0       0.21n {vdd}   1.19n {vdd}   1.21n 0)
VCAN  can  0  PWL(0 {vdd}       0.19n {vdd}   0.21n 0       1.19n 0       1.21n {vdd})
XCIN  ca can 0 0 vdd vdd  dapper_keeper_1

* ------------------------------------------------------------------------------
* XOR2 inputs
* ------------------------------------------------------------------------------

* One input toggles every 10 ns from 1 ns, so over the eight edges each of the
* four pass devices raises its output once from a data edge and once from a
* gate edge, and lowers it likewise.
*   edge   0   1   2   3   4   5   6   7
*   A      1   1   0   0   0   1   1   0
*   B      0   1   1   0   1   1   0   0
*   X      1   0   1   0   1   0   1   0
VA    a    0  PWL(0 0           0.99n 0       1.01n {vdd}   20.99n {vdd}  21.01n 0
+                               50.99n 0      51.01n {vdd}  70.99n {vdd}  71.01n 0)
VAN   a_n  0  PWL(0 {vdd}       0.99n {vdd}   1.01n 0       20.99n 0      21.01n {vdd}
+                               50.99n {vdd}  51.01n 0      70.99n 0      71.01n {vdd})
VB    b    0  PWL(0 0           10.99n 0      11.01n {vdd}  30.99n {vdd}  31.01n 0
+                               40.99n 0      41.01n {vdd}  60.99n {vdd}  61.01n 0)
VBN   b_n  0  PWL(0 {vdd}       10.99n {vdd}  11.01n 0      30.99n 0      31.01n {vdd}
+                               40.99n {vdd}  41.01n 0      60.99n 0      61.01n {vdd})

* ------------------------------------------------------------------------------
* XOR2 with capacitors only
* ------------------------------------------------------------------------------

XB    a a_n b b_n xb xnb 0 0 vdd vdd  dapper_xor2_1
* keeper loads
* The 1 fF values are replaced by the measured ones before the run.
CXB   xb   0  1f
CXNB  xnb  0  1f

* ------------------------------------------------------------------------------
* XOR2 with its keeper, and with a restore cell
* ------------------------------------------------------------------------------

XR    a a_n b b_n xr xnr 0 0 vdd vdd  dapper_xor2_1
XRK   xr xnr 0 0 vdd vdd              dapper_keeper_1
XS    a a_n b b_n xs xns 0 0 vdd vdd  dapper_xor2_1
XSR   xs xns sx sxn 0 0 vdd vdd       dapper_restore_1

* ------------------------------------------------------------------------------
* Carry pass inputs
* ------------------------------------------------------------------------------

* One input toggles every 10 ns from 1 ns. Over the eight measured edges each of
* the four pass devices raises its output once from a data edge and once from a
* select edge, and lowers it likewise. Edge 5 moves CI while P is low, so the
* outputs hold; it only sets up the select edges that follow and is not measured.
*   edge   0   1   2   3   4   5   6   7   8
*   P      1   1   1   0   0   0   1   0   0
*   CI     0   1   0   0   0   1   1   1   1
*   G      1   1   1   1   0   0   0   0   1
*   CO     0   1   0   1   0   0   1   0   1
VP    p    0  PWL(0 0           0.99n 0       1.01n {vdd}   30.99n {vdd}  31.01n 0
+                               60.99n 0      61.01n {vdd}  70.99n {vdd}  71.01n 0)
VPN   p_n  0  PWL(0 {vdd}       0.99n {vdd}   1.01n 0       30.99n 0      31.01n {vdd}
+                               60.99n {vdd}  61.01n 0      70.99n 0      71.01n {vdd})
VCI   ci   0  PWL(0 0           10.99n 0      11.01n {vdd}  20.99n {vdd}  21.01n 0
+                               50.99n 0      51.01n {vdd})
VCIN  ci_n 0  PWL(0 {vdd}       10.99n {vdd}  11.01n 0      20.99n 0      21.01n {vdd}
+                               50.99n {vdd}  51.01n 0)
VG    g    0  PWL(0 {vdd}       40.99n {vdd}  41.01n 0      80.99n 0      81.01n {vdd})
VGN   g_n  0  PWL(0 0           40.99n 0      41.01n {vdd}  80.99n {vdd}  81.01n 0)

* ------------------------------------------------------------------------------
* Carry pass stage with capacitors only
* ------------------------------------------------------------------------------

XCB   p p_n ci ci_n g g_n cob conb 0 0 vdd vdd  dapper_carry_pass_1
* keeper loads
* The 1 fF values are replaced by the measured ones before the run.
CCB   cob  0  1f
CCNB  conb 0  1f

* ------------------------------------------------------------------------------
* Carry pass stage with its keeper, and with a restore cell
* ------------------------------------------------------------------------------

XCR   p p_n ci ci_n g g_n cor conr 0 0 vdd vdd  dapper_carry_pass_1
XCRK  cor conr 0 0 vdd vdd                      dapper_keeper_1
XCS   p p_n ci ci_n g g_n cos cons 0 0 vdd vdd  dapper_carry_pass_1
XCSR  cos cons csx csxn 0 0 vdd vdd             dapper_restore_1

* ------------------------------------------------------------------------------
* Lone pass device for vth
* ------------------------------------------------------------------------------

* A lone device, as signoff renumbers the extracted cell's own. Its source is
* set to the measured high level before the operating point.
XMV   vdd vdd vs 0  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
VMS   vs   0  0

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control

* input capacitance from charge
* The keeper pfet on each input helps its rising edge and fights its falling
* one, so the mean of the two edges' charge is taken.
tran 1p 2.2n
meas tran q_a_rise   integ i(vca)   from=0.1n to=1.1n
meas tran q_a_fall   integ i(vca)   from=1.1n to=2.1n
meas tran q_an_fall  integ i(vcan)  from=0.1n to=1.1n
meas tran q_an_rise  integ i(vcan)  from=1.1n to=2.1n
let vsup   = v(vdd)[0]
let cin_a  = (q_a_fall  - q_a_rise)  / (2 * vsup)
let cin_an = (q_an_fall - q_an_rise) / (2 * vsup)
let keeper_cin_a_ff  = cin_a  * 1e15
let keeper_cin_an_ff = cin_an * 1e15
print keeper_cin_a_ff keeper_cin_an_ff
alter cxb  = cin_a
alter cxnb = cin_an
alter ccb  = cin_a
alter ccnb = cin_an

* levels 5 ns after each edge
tran 1p 90n
let vsup    = v(vdd)[0]
let high_b  = vector(8)
let low_b   = vector(8)
let high_r  = vector(8)
let low_r   = vector(8)
let high_s  = vector(8)
let low_s   = vector(8)

* X expected after each edge, from the A and B table
* These are made after the transient, because each analysis opens a plot of
* its own and the loops read only the current one.
compose x_high values 1 0 1 0 1 0 1 0

let k = 0
repeat 8
  let tm = 6n + k * 10n
  meas tran vxb   find v(xb)   at=$&tm
  meas tran vxnb  find v(xnb)  at=$&tm
  meas tran vxr   find v(xr)   at=$&tm
  meas tran vxnr  find v(xnr)  at=$&tm
  meas tran vxs   find v(xs)   at=$&tm
  meas tran vxns  find v(xns)  at=$&tm
  * output the stimulus drives high, and its complement
  if x_high[k]
    let high_b[k] = vxb
    let low_b[k]  = vxnb
    let high_r[k] = vxr
    let low_r[k]  = vxnr
    let high_s[k] = vxs
    let low_s[k]  = vxns
  else
    let high_b[k] = vxnb
    let low_b[k]  = vxb
    let high_r[k] = vxnr
    let low_r[k]  = vxr
    let high_s[k] = vxns
    let low_s[k]  = vxs
  end
  let k = k + 1
end

* worst over the eight edges
let xor2_high_v          = vecmin(high_b)
let xor2_loss_v          = vsup - xor2_high_v
let xor2_low_v           = vecmax(low_b)
let xor2_restored_loss_v = vsup - vecmin(high_r)
let xor2_restored_low_v  = vecmax(low_r)
let xor2_restore_cell_loss_v = vsup - vecmin(high_s)
let xor2_restore_cell_low_v  = vecmax(low_s)
print xor2_high_v xor2_loss_v xor2_low_v xor2_restored_loss_v xor2_restored_low_v
print xor2_restore_cell_loss_v xor2_restore_cell_low_v

* carry levels 5 ns after each measured edge
let high_cb = vector(8)
let low_cb  = vector(8)
let high_cr = vector(8)
let low_cr  = vector(8)
let high_cs = vector(8)
let low_cs  = vector(8)

* CO expected after each edge, from the P, CI and G table
compose co_high values 0 1 0 1 0 0 1 0 1

let j = 0
let k = 0
repeat 9
  if k <> 5
    let tm = 6n + k * 10n
    meas tran vcob   find v(cob)   at=$&tm
    meas tran vconb  find v(conb)  at=$&tm
    meas tran vcor   find v(cor)   at=$&tm
    meas tran vconr  find v(conr)  at=$&tm
    meas tran vcos   find v(cos)   at=$&tm
    meas tran vcons  find v(cons)  at=$&tm
    * output the stimulus drives high, and its complement
    if co_high[k]
      let high_cb[j] = vcob
      let low_cb[j]  = vconb
      let high_cr[j] = vcor
      let low_cr[j]  = vconr
      let high_cs[j] = vcos
      let low_cs[j]  = vcons
    else
      let high_cb[j] = vconb
      let low_cb[j]  = vcob
      let high_cr[j] = vconr
      let low_cr[j]  = vcor
      let high_cs[j] = vcons
      let low_cs[j]  = vcos
    end
    let j = j + 1
  end
  let k = k + 1
end

* worst over the eight measured edges
let carry_loss_v          = vsup - vecmin(high_cb)
let carry_low_v           = vecmax(low_cb)
let carry_restored_loss_v = vsup - vecmin(high_cr)
let carry_restored_low_v  = vecmax(low_cr)
let carry_restore_cell_loss_v = vsup - vecmin(high_cs)
let carry_restore_cell_low_v  = vecmax(low_cs)
print carry_loss_v carry_low_v carry_restored_loss_v carry_restored_low_v
print carry_restore_cell_loss_v carry_restore_cell_low_v

* pass device vth at that bias
alter vms dc = xor2_high_v
op
let pass_vth_v    = @m.xmv.msky130_fd_pr__nfet_01v8[vth]
* tran2 is the plot of the second transient
let loss_vs_vth_v = abs(tran2.xor2_loss_v - pass_vth_v)
print pass_vth_v loss_vs_vth_v

.endc
