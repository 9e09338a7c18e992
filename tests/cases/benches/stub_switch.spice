* ======================================================================
* stub_switch.spice   ideal stand-in for rc_tginv0_1
* ======================================================================
* Y follows PC while A is below VDD/2 and A_N above it, and holds once
* either input passes VDD/2.
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
RUPPER   VDD     half    1meg
RLOWER   half    VSS     1meg
SA       PC      inner   half    A       gate
SAN      inner   Y       A_N     half    gate
CY       Y       VSS     1f
.model gate sw vt=0 vh=0 ron=1 roff=1e12
.ends rc_tginv0_1
