* ======================================================================
* rc_tginv0_1_gated.spice   base-0 gate, nMOS gated by PCB
* ======================================================================

* A_N is a port so that the form drops into the same sockets, and no
* device takes it.
.subckt rc_tginv0_1_gated A A_N PC PCB Y VDD VSS
XMP Y A   PC  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y PCB PC  VSS sg13_lv_nmos w=0.4u  l=0.13u ng=1
XMC Y A   PCB VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
.ends rc_tginv0_1_gated
