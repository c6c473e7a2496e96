* ---------------------------------------------------------------------------
* cmos2ddpl_1.core.spice  CMOS-to-DDPL converter without its delay line
* ---------------------------------------------------------------------------

.subckt cmos2ddpl_1 A CLK Y Y_N VDD VSS

* input stage: A_B is !A, A_T is A buffered
XPIA  A_B  A    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNIA  A_B  A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPIT  A_T  A_B  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNIT  A_T  A_B  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* delay line: CLK_D is CLK delayed by delta
XDL   CLK  CLK_D  VDD  VSS  cmos2ddpl_delay

* rail Y: X = !(CLK | (A_B & CLK_D)), Y = !X
XPCY  H    CLK    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPAY  X    A_B    H    VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPDY  X    CLK_D  H    VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNCY  X    CLK    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNAY  X    A_B    M    VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNDY  M    CLK_D  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPIY  Y    X      VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNIY  Y    X      VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* rail Y_N: X_N = !(CLK | (A_T & CLK_D)), Y_N = !X_N
XPCN  H_N  CLK    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPAN  X_N  A_T    H_N  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPDN  X_N  CLK_D  H_N  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNCN  X_N  CLK    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNAN  X_N  A_T    M_N  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNDN  M_N  CLK_D  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPIN  Y_N  X_N    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XNIN  Y_N  X_N    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends cmos2ddpl_1
