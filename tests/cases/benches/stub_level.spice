* ======================================================================
* stub_level.spice   stand-in for rc_tginv0_1 with Y a share of PC
* ======================================================================
* Y is drive times PC while A is below VDD/2. Above it, Y is share times
* PC, or share_odd times PC from odd_from until odd_until. The testbench
* sets all five parameters.
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
BY       Y       VSS     V = V(PC, VSS) * (V(A, VSS) < V(VDD, VSS)/2 ? {drive} :
+                        (time >= {odd_from} && time < {odd_until} ? {share_odd} : {share}))
.ends rc_tginv0_1
