* ---------------------------------------------------------------------------
* cmos2ddpl_stage.spice  one stage of the converter's delay line
* ---------------------------------------------------------------------------

.subckt cmos2ddpl_stage IN OUT VDD VSS

* first stacked inverter
XP1A  P1   IN   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XP1B  MID  IN   P1   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XN1B  MID  IN   N1   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XN1A  N1   IN   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* second stacked inverter
XP2A  P2   MID  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XP2B  OUT  MID  P2   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XN2B  OUT  MID  N2   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XN2A  N2   MID  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

.ends cmos2ddpl_stage
