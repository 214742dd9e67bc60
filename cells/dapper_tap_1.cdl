* ==============================================================================
* dapper_tap_1.cdl  Well tap, n-well to VPWR and substrate to VGND
* ==============================================================================

* The taps extract as wires, so the cell holds no devices.
.SUBCKT dapper_tap_1 VGND VNB VPB VPWR
.ENDS
