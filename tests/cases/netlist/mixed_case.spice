* ======================================================================
* mixed_case.spice   nets written in both cases
* ======================================================================
.subckt rc_buf0_1 A Y PC VDD VSS
XMP1 Mid a PC vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 MID A pc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 y mid Pc VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN2 Y mId PC vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends RC_BUF0_1
