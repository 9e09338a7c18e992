* ======================================================================
* rc_ninv_1_bare.spice   n-logic domino inverter without clamp
* ======================================================================

* Pedram and Wu, Fig. 3(c), precharged from VDD instead of PCB.
.subckt rc_ninv_1_bare A PC PCB Y VDD VSS
XMP Y PC VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN Y A  PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_ninv_1_bare
