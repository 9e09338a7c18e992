* ======================================================================
* stub_follow.spice   stand-in for rc_tginv0_1 whose Y follows PC
* ======================================================================
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
RY       PC      Y       1
CY       Y       VSS     1f
.ends rc_tginv0_1
