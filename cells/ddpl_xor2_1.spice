* ---------------------------------------------------------------------------
* ddpl_xor2_1.spice  DDPL XOR/XNOR gate, one stage per rail
* ---------------------------------------------------------------------------

.subckt ddpl_xor2_1 A A_N B B_N CLK Y Y_N VDD VSS

* rail Y: pull-up (!A & !B_N) | (!B & !A_N)
XPHY  H    CLK  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPAY  M1   A    H    VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPBY  X    B_N  M1   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPCY  M2   A_N  H    VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPDY  X    B    M2   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNPY  X    CLK  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPIY  Y    X    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNIY  Y    X    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* rail Y_N: pull-up (!A & !B) | (!A_N & !B_N)
XPHN  H_N  CLK  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPAN  M3   A_N  H_N  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPBN  X_N  B_N  M3   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPCN  M4   A    H_N  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPDN  X_N  B    M4   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNPN  X_N  CLK  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPIN  Y_N  X_N  VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNIN  Y_N  X_N  VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends ddpl_xor2_1
