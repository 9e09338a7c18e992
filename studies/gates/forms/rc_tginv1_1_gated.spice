* ======================================================================
* rc_tginv1_1_gated.spice   base-1 gate, pMOS gated by PC
* ======================================================================

* A_N is a port so that the form drops into the same sockets, and no
* device takes it.
.subckt rc_tginv1_1_gated A A_N PC PCB Y VDD VSS
XMN Y A   PCB VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP Y PC  PCB VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMC Y A   PC  VDD sg13_lv_pmos w=1.0u  l=0.13u ng=1
.ends rc_tginv1_1_gated
