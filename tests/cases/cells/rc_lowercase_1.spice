* ======================================================================
* rc_lowercase_1.spice   transmission gate with lower-case ports
* ======================================================================

.subckt rc_lowercase_1 a a_n pc y vdd vss
xmp y a   pc vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xmn y a_n pc vss sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends rc_lowercase_1
