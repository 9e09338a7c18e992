* ======================================================================
* good.spice   buffer in the kit's form, with SPICE variants
* ======================================================================
.SUBCKT rc_buf0_1 A Y PC VDD VSS
XMP1 mid A PC VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN1 mid A PC VSS SG13_LV_NMOS W=740n L=130n

* second stage
XMP2 Y mid PC VDD sg13_lv_pmos w=2.24U l=0.13u
+ ng=2 as=2.516e-13 ad=2.516e-13
xmn2 Y mid PC VSS sg13_lv_nmos w = 1.48u l=0.13u ng=2 ps=2.16e-06 pd=2.16e-06
.ENDS rc_buf0_1
.end
