* ======================================================================
* case_dff16.spice   16-device flip-flop layout case
* ======================================================================

* Two 2N-2N2P stages with clamps: the master (M, MB) on PCB and the slave
* (Q, Q_N) on PC, each clamp gated by the other phase.
.subckt case_dff16 D D_N PC PCB Q Q_N VDD VSS
XPM1 M   MB  PCB VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
XPM2 MB  M   PCB VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
XNM1 MB  D   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNM2 M   D_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XXM1 M   MB  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XXM2 MB  M   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCM1 M   PC  VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
XCM2 MB  PC  VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
XPS1 Q   Q_N PC  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
XPS2 Q_N Q   PC  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
XNS1 Q_N M   VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS2 Q   MB  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XXS1 Q   Q_N VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XXS2 Q_N Q   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCS1 Q   PCB VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
XCS2 Q_N PCB VSS VSS sg13_lv_nmos w=0.15u l=0.5u  ng=1
.ends case_dff16
