* ======================================================================
* rc_dff_pal.spice     cited pass-transistor flip-flop, two phases
* ======================================================================

* Two pass-transistor adiabatic logic buffers of Oklobdzija, Maksimovic
* and Lin, cross-coupled pMOS loads and nMOS pass devices from the
* stage's own phase: the master on PCB, the slave on PC.
.subckt rc_dff_pal D D_N PC PCB Q Q_N VDD VSS
XMP1 M   MB  PCB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMP2 MB  M   PCB VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN1 M   D   PCB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN2 MB  D_N PCB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP1 Q   Q_N PC  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSP2 Q_N Q   PC  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSN1 Q   M   PC  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSN2 Q_N MB  PC  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends rc_dff_pal
