* ---------------------------------------------------------------------------
* inv_2.spice  static inverter, two fingers
* ---------------------------------------------------------------------------

.subckt inv_2 A Y VDD VSS
XP0  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP1  Y  A  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN0  Y  A  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1  Y  A  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends inv_2
