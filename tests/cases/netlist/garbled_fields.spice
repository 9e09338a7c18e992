* ======================================================================
* garbled_fields.spice   device line without a body net
* ======================================================================
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
XMP Y A   PC VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A_N PC sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_tginv0_1
