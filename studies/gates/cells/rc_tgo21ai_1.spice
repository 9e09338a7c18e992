* ======================================================================
* rc_tgo21ai_1.spice   transmission-gate OR-AND-invert, study form
* ======================================================================

* Pedram and Wu, Fig. 4(a), with x on B1, y on A1 and z on A2. The clamp
* network (B1 in series with A1 and A2 in parallel) is returned to PCB.
.subckt rc_tgo21ai_1 A1 A1_N A2 A2_N B1 B1_N PC PCB Y VDD VSS
XPB1 Y     B1   PC    VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPA1 PC    A1   mid   VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XPA2 mid   A2   Y     VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XNB1 Y     B1_N PC    VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNA1 PC    A1_N mid   VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XNA2 mid   A2_N Y     VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XCB1 Y     B1   clamp VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
XCA1 clamp A1   PCB   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
XCA2 clamp A2   PCB   VSS sg13_lv_nmos w=0.6u  l=0.13u ng=1
.ends rc_tgo21ai_1
