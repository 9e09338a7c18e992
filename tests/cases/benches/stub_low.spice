* ======================================================================
* stub_low.spice   stand-in for rc_tginv0_1 whose Y stays low
* ======================================================================
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
RY       Y       VSS     1k
.ends rc_tginv0_1
