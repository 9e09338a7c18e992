* ======================================================================
* case_pcb_source.spice   a pMOS whose source is PCB
* ======================================================================

* The pMOS source sits in the far row from the PCB rail.
.subckt case_pcb_source A PCB Y VDD VSS
XP1 Y A PCB VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends case_pcb_source
