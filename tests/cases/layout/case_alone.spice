* ======================================================================
* case_alone.spice   a pMOS with no nMOS on its gate net
* ======================================================================

.subckt case_alone A B Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends case_alone
