* ======================================================================
* rc_ninv_1.spice   n-logic domino inverter, study form
* ======================================================================

* Pedram and Wu, Fig. 3(c), precharged from VDD instead of PCB, with a
* clamp pMOS from VDD gated by A that holds the precharged 1 while a late
* input is still low.
.subckt rc_ninv_1 A PC PCB Y VDD VSS
XMP Y PC VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN Y A  PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMC Y A  VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends rc_ninv_1
