* ======================================================================
* case_chain.spice   seven trunks, each above the one before
* ======================================================================

* Each contact column holds one net in the nMOS row and the next in the
* pMOS row, so N1 to N7 must lie one above another on seven tracks,
* although no column holds more than two trunks.
.subckt case_chain A Y VDD VSS
XN0 Y  VSS N1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 N1 VSS N2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 N2 VSS N3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 N3 VSS N4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 N4 VSS N5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN5 N5 VSS N6 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN6 N6 VSS N7 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 N1 VDD N2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 N2 VDD N3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 N3 VDD N4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 N4 VDD N5 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 N5 VDD N6 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP5 N6 VDD N7 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP6 N7 VDD A  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends case_chain
