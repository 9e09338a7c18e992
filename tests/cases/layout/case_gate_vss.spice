* ======================================================================
* case_gate_vss.spice   an nMOS gate tied to VSS
* ======================================================================

.subckt case_gate_vss A Y VDD VSS
XN1 Y A   VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Y A   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
.ends case_gate_vss
