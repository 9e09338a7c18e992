* ======================================================================
* case_dense.spice   more crossing nets than trunk tracks
* ======================================================================

* Sixteen nMOS on ten nets drawn at random (seed 8), so that every
* order leaves more than six nets across some column.
.subckt case_dense Y VDD VSS
XN0  N4  N6  N7  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN1  N3  N4  N1  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN2  N2  N3  N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN3  N9  N4  N7  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN4  N1  N8  N9  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5  N8  N7  Y   VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN6  Y   N4  N7  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7  N2  N8  N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN8  N1  N5  N7  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN9  N8  N7  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN10 N5  N2  N9  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN11 N7  Y   N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN12 N1  N6  N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN13 N2  N8  N4  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN14 Y   N3  N2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN15 N9  N1  N8  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends case_dense
