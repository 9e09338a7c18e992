* ======================================================================
* rc_ninv_1_paper.spice   n-logic domino inverter as the paper draws it
* ======================================================================

.subckt rc_ninv_1_paper A PC PCB Y VDD VSS
XMP Y PC PCB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN Y A  PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_ninv_1_paper
