* ======================================================================
* rc_tginv1_1_vdd.spice   base-1 transmission gate, clamp to VDD
* ======================================================================

.subckt rc_tginv1_1_vdd A A_N PC PCB Y VDD VSS
XMN Y A   PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y A_N PCB VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMC Y A   VDD VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
.ends rc_tginv1_1_vdd
