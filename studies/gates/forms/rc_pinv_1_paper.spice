* ======================================================================
* rc_pinv_1_paper.spice   p-logic domino inverter as the paper draws it
* ======================================================================

.subckt rc_pinv_1_paper A PC PCB Y VDD VSS
XMP Y A  PC VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y PCB PC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc_pinv_1_paper
