* ======================================================================
* rc_dff_2p.spice      two 2N-2N2P stages on PCB and PC
* ======================================================================

* Master (M, MB) on PCB and slave (Q, Q_N) on PC, sized as the layout
* case case_dff16 without its clamps.
.subckt rc_dff_2p D D_N PC PCB Q Q_N VDD VSS
XMP1 M MB PCB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP2 MB M PCB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN1 MB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2 M D_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMX1 MB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMX2 M MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP1 Q Q_N PC VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XSP2 Q_N Q PC VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XSN1 Q_N M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSN2 Q MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSX1 Q_N Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSX2 Q Q_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rc_dff_2p
