* ======================================================================
* stub_level.spice   stand-in for rc_tginv0_1 with Y a share of PC
* ======================================================================
* Y is share_early times PC before share_change and share_late after it.
* The three parameters are set by the testbench.
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
BY       Y       VSS     V = V(PC, VSS) * (time < {share_change} ? {share_early} : {share_late})
.ends rc_tginv0_1
