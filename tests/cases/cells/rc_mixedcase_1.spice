* ======================================================================
* rc_mixedcase_1.spice   transmission gate with nets in both cases
* ======================================================================
.subckt rc_mixedcase_1 A A_N PC Y VDD VSS
XMP y a   pc VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y a_n PC vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_mixedcase_1
