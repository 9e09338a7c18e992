* ======================================================================
* rc_pinv_1.spice   p-logic domino inverter, study form
* ======================================================================

* Pedram and Wu, Fig. 3(d), predischarged to VSS instead of PC, with a
* clamp nMOS to VSS gated by A that holds the predischarged 0 while a late
* input is still high.
.subckt rc_pinv_1 A PC PCB Y VDD VSS
XMP Y A   PC  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMC Y A   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc_pinv_1
