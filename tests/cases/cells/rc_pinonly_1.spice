* ======================================================================
* rc_pinonly_1.spice   port A reaches no device
* ======================================================================
.subckt rc_pinonly_1 A A_N PC Y VDD VSS
XMN Y A_N PC VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_pinonly_1
