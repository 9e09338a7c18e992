* ======================================================================
* rc_tap_1.spice   n-well and substrate tie
* ======================================================================

.subckt rc_tap_1 VDD VSS
.ends rc_tap_1
