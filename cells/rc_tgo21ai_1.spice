* ======================================================================
* rc_tgo21ai_1.spice   clocked transmission-gate OR-AND-invert
* ======================================================================

* The gates pass PC to Y when B1 is 0, or when A1 and A2 are both 0. The
* clamp network pulls Y to VSS exactly when the gates block.
.subckt rc_tgo21ai_1 A1 A1_N A2 A2_N B1 B1_N PC Y VDD VSS
XPB1 Y   B1   PC    VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPA1 PC  A1   mid   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPA2 mid A2   Y     VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNB1 Y   B1_N PC    VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNA1 PC  A1_N mid   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNA2 mid A2_N Y     VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCB1 Y   B1   clamp VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XCA1 clamp A1 VSS   VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XCA2 clamp A2 VSS   VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
.ends rc_tgo21ai_1
