tcrit  deepest DDPL path of the demonstrator, ideal input rails
* ---------------------------------------------------------------------------
* tcrit.sp  XOR and four NAND gates on the early rail
* ---------------------------------------------------------------------------

.lib     cornerMOSlv.lib mos_ss
.include ddpl_xor2_1.spice
.include ddpl_nand2_1.spice

.param vdd    = 1.08
.param cwire  = 2f

.temp    -40
.options itl1=200 itl2=100 itl4=20

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------

VDD    VDD   0 {vdd}

VCLK   CLK   0 pulse({vdd} 0 5n 50p 50p 4.95n 10n)

* ---------------------------------------------------------------------------
* Input rails
* ---------------------------------------------------------------------------

* A rail falls 0.2 ns after the clock when it carries 1 and 3.2 ns after the
* clock when it carries 0. Every rail rises 0.1 ns into the next precharge.

* cycle    1    2    3    4    5
* A        0    0    0    1    1
* B        0    0    1    0    1
* XOR      0    0    1    1    0
* NB       1    1    1    1    1

VA     A     0 pwl(0 {vdd}
+  8.20n {vdd}   8.25n 0      10.10n 0      10.15n {vdd}
+ 18.20n {vdd}  18.25n 0      20.10n 0      20.15n {vdd}
+ 28.20n {vdd}  28.25n 0      30.10n 0      30.15n {vdd}
+ 35.20n {vdd}  35.25n 0      40.10n 0      40.15n {vdd}
+ 45.20n {vdd}  45.25n 0      50.10n 0      50.15n {vdd}
+ )
VA_N   A_N   0 pwl(0 {vdd}
+  5.20n {vdd}   5.25n 0      10.10n 0      10.15n {vdd}
+ 15.20n {vdd}  15.25n 0      20.10n 0      20.15n {vdd}
+ 25.20n {vdd}  25.25n 0      30.10n 0      30.15n {vdd}
+ 38.20n {vdd}  38.25n 0      40.10n 0      40.15n {vdd}
+ 48.20n {vdd}  48.25n 0      50.10n 0      50.15n {vdd}
+ )
VB     B     0 pwl(0 {vdd}
+  8.20n {vdd}   8.25n 0      10.10n 0      10.15n {vdd}
+ 18.20n {vdd}  18.25n 0      20.10n 0      20.15n {vdd}
+ 25.20n {vdd}  25.25n 0      30.10n 0      30.15n {vdd}
+ 38.20n {vdd}  38.25n 0      40.10n 0      40.15n {vdd}
+ 45.20n {vdd}  45.25n 0      50.10n 0      50.15n {vdd}
+ )
VB_N   B_N   0 pwl(0 {vdd}
+  5.20n {vdd}   5.25n 0      10.10n 0      10.15n {vdd}
+ 15.20n {vdd}  15.25n 0      20.10n 0      20.15n {vdd}
+ 28.20n {vdd}  28.25n 0      30.10n 0      30.15n {vdd}
+ 35.20n {vdd}  35.25n 0      40.10n 0      40.15n {vdd}
+ 48.20n {vdd}  48.25n 0      50.10n 0      50.15n {vdd}
+ )

* side inputs of the NAND chain, B = 1
VNB    NB    0 pwl(0 {vdd}
+  5.20n {vdd}   5.25n 0      10.10n 0      10.15n {vdd}
+ 15.20n {vdd}  15.25n 0      20.10n 0      20.15n {vdd}
+ 25.20n {vdd}  25.25n 0      30.10n 0      30.15n {vdd}
+ 35.20n {vdd}  35.25n 0      40.10n 0      40.15n {vdd}
+ 45.20n {vdd}  45.25n 0      50.10n 0      50.15n {vdd}
+ )
VNB_N  NB_N  0 pwl(0 {vdd}
+  8.20n {vdd}   8.25n 0      10.10n 0      10.15n {vdd}
+ 18.20n {vdd}  18.25n 0      20.10n 0      20.15n {vdd}
+ 28.20n {vdd}  28.25n 0      30.10n 0      30.15n {vdd}
+ 38.20n {vdd}  38.25n 0      40.10n 0      40.15n {vdd}
+ 48.20n {vdd}  48.25n 0      50.10n 0      50.15n {vdd}
+ )

* ---------------------------------------------------------------------------
* Gate chain and wires
* ---------------------------------------------------------------------------

XG0    A   A_N   B  B_N   CLK  Y0  Y0_N  VDD 0 ddpl_xor2_1
XG1    Y0  Y0_N  NB NB_N  CLK  Y1  Y1_N  VDD 0 ddpl_nand2_1
XG2    Y1  Y1_N  NB NB_N  CLK  Y2  Y2_N  VDD 0 ddpl_nand2_1
XG3    Y2  Y2_N  NB NB_N  CLK  Y3  Y3_N  VDD 0 ddpl_nand2_1
XG4    Y3  Y3_N  NB NB_N  CLK  Y4  Y4_N  VDD 0 ddpl_nand2_1

* the last gate drives one more gate, as inside the block
XG5    Y4  Y4_N  NB NB_N  CLK  Y5  Y5_N  VDD 0 ddpl_nand2_1

CY0    Y0    0 {cwire}
CYN0   Y0_N  0 {cwire}
CY1    Y1    0 {cwire}
CYN1   Y1_N  0 {cwire}
CY2    Y2    0 {cwire}
CYN2   Y2_N  0 {cwire}
CY3    Y3    0 {cwire}
CYN3   Y3_N  0 {cwire}
CY4    Y4    0 {cwire}
CYN4   Y4_N  0 {cwire}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* input rail falls
.meas tran ta_c2     when v(A)='vdd/2'    fall=1 from=15n to=20n
.meas tran ta_c3     when v(A)='vdd/2'    fall=1 from=25n to=30n
.meas tran ta_c4     when v(A)='vdd/2'    fall=1 from=35n to=40n
.meas tran ta_c5     when v(A)='vdd/2'    fall=1 from=45n to=50n

.meas tran tan_c2    when v(A_N)='vdd/2'  fall=1 from=15n to=20n
.meas tran tan_c3    when v(A_N)='vdd/2'  fall=1 from=25n to=30n
.meas tran tan_c4    when v(A_N)='vdd/2'  fall=1 from=35n to=40n
.meas tran tan_c5    when v(A_N)='vdd/2'  fall=1 from=45n to=50n

.meas tran tb_c2     when v(B)='vdd/2'    fall=1 from=15n to=20n
.meas tran tb_c3     when v(B)='vdd/2'    fall=1 from=25n to=30n
.meas tran tb_c4     when v(B)='vdd/2'    fall=1 from=35n to=40n
.meas tran tb_c5     when v(B)='vdd/2'    fall=1 from=45n to=50n

.meas tran tbn_c2    when v(B_N)='vdd/2'  fall=1 from=15n to=20n
.meas tran tbn_c3    when v(B_N)='vdd/2'  fall=1 from=25n to=30n
.meas tran tbn_c4    when v(B_N)='vdd/2'  fall=1 from=35n to=40n
.meas tran tbn_c5    when v(B_N)='vdd/2'  fall=1 from=45n to=50n

* output rail falls of the last gate
.meas tran ty_c2     when v(Y4)='vdd/2'   fall=1 from=15n to=20n
.meas tran ty_c3     when v(Y4)='vdd/2'   fall=1 from=25n to=30n
.meas tran ty_c4     when v(Y4)='vdd/2'   fall=1 from=35n to=40n
.meas tran ty_c5     when v(Y4)='vdd/2'   fall=1 from=45n to=50n

.meas tran tyn_c2    when v(Y4_N)='vdd/2' fall=1 from=15n to=20n
.meas tran tyn_c3    when v(Y4_N)='vdd/2' fall=1 from=25n to=30n
.meas tran tyn_c4    when v(Y4_N)='vdd/2' fall=1 from=35n to=40n
.meas tran tyn_c5    when v(Y4_N)='vdd/2' fall=1 from=45n to=50n

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
tran 5p 50n 0 10p

* Leave here, because ngspice -b otherwise prints every measurement again.
quit
.endc

.end
