* ======================================================================
* rc_dfe_1.spice       four-phase flip-flop with enable
* ======================================================================

* rc_dff_1 whose first stage takes D while E is high and its own Q while
* E_N is high, each through two devices in series. The last stage's pMOS
* are 0.8 um, because Q and Q_N also drive the feedback legs, and at 0.6 um
* Q rose too late for PC's flat top at ss and 100 MHz with 10% ramps.
.subckt rc_dfe_1 D D_N E E_N PC PC90 PCB PC270 Q Q_N VDD VSS
XAP1 S1 S1_N PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAP2 S1_N S1 PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAX1 S1_N S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAX2 S1 S1_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAN1 S1_N D       A1  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAE1 A1   E       VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAH1 S1_N Q       A3  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAF1 A3   E_N     VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAN2 S1   D_N     A2  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAE2 A2   E       VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAH2 S1   Q_N     A4  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAF2 A4   E_N     VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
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
XDP1 Q Q_N PC VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XDP2 Q_N Q PC VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XDN1 Q_N S3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDN2 Q S3_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDX1 Q_N Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDX2 Q Q_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDC1 Q PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDC2 Q_N PCB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends rc_dfe_1
