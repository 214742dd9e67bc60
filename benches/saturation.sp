* ==============================================================================
* saturation.sp  Core device saturation current per micron
* ==============================================================================

* Included after the .lib line that picks the section. Each device is 1 um wide
* and 0.15 um long, with Vgs = Vds = 1.8 V at 25 C.

.temp 25

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

VND   nd   0  1.8
XN    nd   nd  0   0    sky130_fd_pr__nfet_01v8  w=1 l=0.15

VPS   ps   0  1.8
VPD   pd   0  0
XP    pd   pd  ps  ps   sky130_fd_pr__pfet_01v8  w=1 l=0.15

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
op
let nfet_idsat_ua_um = -i(vnd) * 1e6
let pfet_idsat_ua_um = i(vpd) * 1e6
print nfet_idsat_ua_um pfet_idsat_ua_um
.endc
