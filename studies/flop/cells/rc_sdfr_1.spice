* ======================================================================
* rc_sdfr_1.spice      four-phase scan flip-flop with reset
* ======================================================================

* rc_dfr_1 whose first stage takes SCD while SCE is high. S1_N falls
* through RESET_N in series with D and SCE_N or with SCD and SCE, three
* devices deep, and S1 through RESET, D_N and SCE_N, or SCD_N and SCE.
.subckt rc_sdfr_1 D D_N RESET RESET_N SCD SCD_N SCE SCE_N PC PC90 PCB PC270 Q Q_N VDD VSS
XAP1 S1 S1_N PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAP2 S1_N S1 PC90 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAX1 S1_N S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAX2 S1 S1_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAN1 S1_N D       A1  VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XAE1 A1   SCE_N   A0  VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XAS1 S1_N SCD     A3  VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XAT1 A3   SCE     A0  VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XAR1 A0   RESET_N VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XAN2 S1   D_N     A2  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAE2 A2   SCE_N   VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAS2 S1   SCD_N   A4  VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAT2 A4   SCE     VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XAR2 S1   RESET   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1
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
.ends rc_sdfr_1
