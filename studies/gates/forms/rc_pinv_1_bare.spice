* ======================================================================
* rc_pinv_1_bare.spice   p-logic domino inverter without clamp
* ======================================================================

* Pedram and Wu, Fig. 3(d), predischarged to VSS instead of PC.
.subckt rc_pinv_1_bare A PC PCB Y VDD VSS
XMP Y A   PC  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc_pinv_1_bare
