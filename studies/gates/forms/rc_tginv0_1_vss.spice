* ======================================================================
* rc_tginv0_1_vss.spice   base-0 transmission gate, clamp to VSS
* ======================================================================

.subckt rc_tginv0_1_vss A A_N PC PCB Y VDD VSS
XMP Y A   PC  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A_N PC  VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1
XMC Y A   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends rc_tginv0_1_vss
