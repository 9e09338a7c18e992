* ======================================================================
* rc_dfs_1.spice       four-phase flip-flop with synchronous set
* ======================================================================

* rc_dff_1 whose first stage takes SET: S1_N falls through D or SET,
* S1 through D_N and SET_N in series.
.subckt rc_dfs_1 D D_N SET SET_N PC PC90 PCB PC270 Q Q_N VDD VSS
XAP1 S1 S1_N PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAP2 S1_N S1 PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAX1 S1_N S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAX2 S1 S1_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAN1 S1_N D       VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAS1 S1_N SET     VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAN2 S1   D_N     A2  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAS2 A2   SET_N   VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XBP1 S2 S2_N PCB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP2 S2_N S2 PCB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN1 S2_N S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBN2 S2 S1_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XBX1 S2_N S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBX2 S2 S2_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCP1 S3 S3_N PC270 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCP2 S3_N S3 PC270 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCN1 S3_N S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCN2 S3 S2_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCX1 S3_N S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCX2 S3 S3_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDP1 Q Q_N PC VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XDP2 Q_N Q PC VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XDN1 Q_N S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDN2 Q S3_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDX1 Q_N Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDX2 Q Q_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDC1 Q PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDC2 Q_N PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc_dfs_1
