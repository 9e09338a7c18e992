* ======================================================================
* case_stage90.spice   2N-2N2P stage on a phase with no rail
* ======================================================================

.subckt case_stage90 D D_N PC90 Q Q_N VDD VSS
XP1 Q   Q_N PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP2 Q_N Q   PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN1 Q_N D   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 Q   D_N VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3 Q_N Q   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4 Q   Q_N VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends case_stage90
