* ---------------------------------------------------------------------------
* ddpl_dff_parts.spice  parts of the flip-flop's three circuit forms
* ---------------------------------------------------------------------------

* DDPL-to-CMOS arbiter: the first rail to fall charges its branch node and
* pulls S_N or R_N low, the cross-coupled NMOS hold the other branch low, and
* E turns the branch header off once both rails are low. EN high holds both
* outputs high. E realises the paper's XNOR of the rails as a NOR, because
* with both rails high the branch PMOS are off whatever the header does.
.subckt ddpl_dff_arbiter A A_N EN S_N R_N E VDD VSS

* both rails low
XPE1  E1   A    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPE2  E    A_N  E1   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNE1  E    A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNE2  E    A_N  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* header
XPEN  H1   EN   VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPCT  H2   E    H1   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1

* branches
XPA   NA   A    H2   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPB   NB   A_N  H2   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNRA  NA   EN   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNRB  NB   EN   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNXA  NA   NB   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNXB  NB   NA   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* Outputs. Once both rails are low, the winning branch node drains through
* both branch PMOS into the losing one, so S_N or R_N must pull its latch
* within a few hundred ps. The pull-down NMOS are 0.74 um, because at 0.3 um
* the drawn wiring of S_N and R_N (about 25 fF) left them above the latches'
* threshold.
XPSA  S_N  NA   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNSA  S_N  NA   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XPSB  R_N  NB   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNSB  R_N  NB   VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.ends ddpl_dff_arbiter

* NAND SR latch: S_N low sets Q, R_N low clears it
.subckt ddpl_dff_latch S_N R_N Q QB VDD VSS
XPS   Q    S_N  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XPQ   Q    QB   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNS   Q    S_N  NQ   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNQ   NQ   QB   VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPR   QB   R_N  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XPB   QB   Q    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNR   QB   R_N  NB   VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XNB   NB   Q    VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
.ends ddpl_dff_latch

* minimum inverter
.subckt ddpl_dff_inv A Y VDD VSS
XP    Y    A    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XN    Y    A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
.ends ddpl_dff_inv

* clock inverter for the internal converter and the slave arbiter
.subckt ddpl_dff_clkinv A Y VDD VSS
XP    Y    A    VDD  VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN    Y    A    VSS  VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends ddpl_dff_clkinv

* NOR of two rails and the clock: Y high once both rails have fallen while
* CLK is low, and low again at the CLK rise whatever loads slow the rails
.subckt ddpl_dff_nor3 A B C Y VDD VSS
XPA   P1   A    VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPB   P2   B    P1   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XPC   Y    C    P2   VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNA   Y    A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNB   Y    B    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNC   Y    C    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
.ends ddpl_dff_nor3

* Stage matched to a converter's input stage and the rail gates it drives,
* switched by a complement latch when the converter's own stage is not.
.subckt ddpl_dff_dummy A VDD VSS
XPIA  A_B  A    VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNIA  A_B  A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPIT  A_T  A_B  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNIT  A_T  A_B  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPLB  VDD  A_B  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNLB  VSS  A_B  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XPLT  VDD  A_T  VDD  VDD  sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1
XNLT  VSS  A_T  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
.ends ddpl_dff_dummy

* S_N and R_N passed straight while P is low and crossed while P is high.
* P changes only while both inputs rest high.
.subckt ddpl_dff_swap S_N R_N P PN CS_N CR_N VDD VSS
XNSS  CS_N PN   S_N  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPSS  CS_N P    S_N  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNSR  CS_N P    R_N  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPSR  CS_N PN   R_N  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNRR  CR_N PN   R_N  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPRR  CR_N P    R_N  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNRS  CR_N P    S_N  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPRS  CR_N PN   S_N  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
.ends ddpl_dff_swap

* Parity that toggles once in every cycle: PM takes !PS while EM is high,
* and PS takes PM while EQ is high. EM is high only while CLK is high and EQ
* only while CLK is low, so the windows never overlap.
.subckt ddpl_dff_parity EM EQ PM PMN PS PSN VDD VSS

* phase complements
XPEM  EMN  EM   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNEM  EMN  EM   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPEQ  EQN  EQ   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNEQ  EQN  EQ   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* latch PM
XNMI  MI   EM   PSN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPMI  MI   EMN  PSN  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XPMA  PMN  MI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNMA  PMN  MI   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPMB  PM   PMN  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNMB  PM   PMN  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNMF  MI   EMN  PM   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPMF  MI   EM   PM   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1

* latch PS
XNSI  SI   EQ   PM   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPSI  SI   EQN  PM   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XPSA  PSN  SI   VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNSA  PSN  SI   VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPSB  PS   PSN  VDD  VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XNSB  PS   PSN  VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XNSF  SI   EQN  PS   VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XPSF  SI   EQ   PS   VDD  sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1

.ends ddpl_dff_parity
