* ======================================================================
* case_dogleg.spice   crossed outputs that close a vertical constraint loop
* ======================================================================

* Every order without a diffusion break puts A's nMOS drain under B's pMOS
* drain at one end and B's nMOS drain under A's pMOS drain at the other.
.subckt case_dogleg G1 G2 A B VDD VSS
XN1 A G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 B G1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 B G2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 A G2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends case_dogleg
