study_coupling  rail coupling between two ddpl_nand2_1 gates
* ---------------------------------------------------------------------------
* study_coupling.sp  energy cost of coupling two DDPL rails
* ---------------------------------------------------------------------------

.lib     cornerMOSlv.lib mos_tt
.include ddpl_nand2_1.spice

.param vdd     = 1.2
.param cload   = 5f
.param ccouple = 5f

.temp    25
.options itl1=200 itl2=100 itl4=20

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------

VDD1   VDD1  0 {vdd}
VDD2   VDD2  0 {vdd}

VCLK   CLK   0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)

* ---------------------------------------------------------------------------
* Input rails
* ---------------------------------------------------------------------------

* cycle    1    2    3    4
* A1       0    0    1    1
* B1       0    1    1    1
* A2       1    1    0    1
* B2       0    1    1    1

VA1    A1    0 pwl(0 {vdd}
+ 11.10n {vdd}  11.15n 0      20.10n 0      20.15n {vdd}
+ 31.10n {vdd}  31.15n 0      40.10n 0      40.15n {vdd}
+ 50.10n {vdd}  50.15n 0      60.10n 0      60.15n {vdd}
+ 70.10n {vdd}  70.15n 0      80.10n 0      80.15n {vdd}
+ )
VA1_N  A1_N  0 pwl(0 {vdd}
+ 10.10n {vdd}  10.15n 0      20.10n 0      20.15n {vdd}
+ 30.10n {vdd}  30.15n 0      40.10n 0      40.15n {vdd}
+ 51.10n {vdd}  51.15n 0      60.10n 0      60.15n {vdd}
+ 71.10n {vdd}  71.15n 0      80.10n 0      80.15n {vdd}
+ )
VB1    B1    0 pwl(0 {vdd}
+ 11.10n {vdd}  11.15n 0      20.10n 0      20.15n {vdd}
+ 30.10n {vdd}  30.15n 0      40.10n 0      40.15n {vdd}
+ 50.10n {vdd}  50.15n 0      60.10n 0      60.15n {vdd}
+ 70.10n {vdd}  70.15n 0      80.10n 0      80.15n {vdd}
+ )
VB1_N  B1_N  0 pwl(0 {vdd}
+ 10.10n {vdd}  10.15n 0      20.10n 0      20.15n {vdd}
+ 31.10n {vdd}  31.15n 0      40.10n 0      40.15n {vdd}
+ 51.10n {vdd}  51.15n 0      60.10n 0      60.15n {vdd}
+ 71.10n {vdd}  71.15n 0      80.10n 0      80.15n {vdd}
+ )

VA2    A2    0 pwl(0 {vdd}
+ 10.10n {vdd}  10.15n 0      20.10n 0      20.15n {vdd}
+ 30.10n {vdd}  30.15n 0      40.10n 0      40.15n {vdd}
+ 51.10n {vdd}  51.15n 0      60.10n 0      60.15n {vdd}
+ 70.10n {vdd}  70.15n 0      80.10n 0      80.15n {vdd}
+ )
VA2_N  A2_N  0 pwl(0 {vdd}
+ 11.10n {vdd}  11.15n 0      20.10n 0      20.15n {vdd}
+ 31.10n {vdd}  31.15n 0      40.10n 0      40.15n {vdd}
+ 50.10n {vdd}  50.15n 0      60.10n 0      60.15n {vdd}
+ 71.10n {vdd}  71.15n 0      80.10n 0      80.15n {vdd}
+ )
VB2    B2    0 pwl(0 {vdd}
+ 11.10n {vdd}  11.15n 0      20.10n 0      20.15n {vdd}
+ 30.10n {vdd}  30.15n 0      40.10n 0      40.15n {vdd}
+ 50.10n {vdd}  50.15n 0      60.10n 0      60.15n {vdd}
+ 70.10n {vdd}  70.15n 0      80.10n 0      80.15n {vdd}
+ )
VB2_N  B2_N  0 pwl(0 {vdd}
+ 10.10n {vdd}  10.15n 0      20.10n 0      20.15n {vdd}
+ 31.10n {vdd}  31.15n 0      40.10n 0      40.15n {vdd}
+ 51.10n {vdd}  51.15n 0      60.10n 0      60.15n {vdd}
+ 71.10n {vdd}  71.15n 0      80.10n 0      80.15n {vdd}
+ )

* ---------------------------------------------------------------------------
* Gates and loads
* ---------------------------------------------------------------------------

XG1    A1 A1_N B1 B1_N CLK Y1 Y1_N VDD1 0 ddpl_nand2_1
XG2    A2 A2_N B2 B2_N CLK Y2 Y2_N VDD2 0 ddpl_nand2_1

CY1    Y1    0   {cload}
CYN1   Y1_N  0   {cload}
CY2    Y2    0   {cload}
CYN2   Y2_N  0   {cload}

CC     Y1    Y2  {ccouple}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* supply energy per gate and cycle
.meas tran e1_c1     integ par('-vdd*i(VDD1)') from=10n to=30n
.meas tran e1_c2     integ par('-vdd*i(VDD1)') from=30n to=50n
.meas tran e1_c3     integ par('-vdd*i(VDD1)') from=50n to=70n
.meas tran e1_c4     integ par('-vdd*i(VDD1)') from=70n to=90n

.meas tran e2_c1     integ par('-vdd*i(VDD2)') from=10n to=30n
.meas tran e2_c2     integ par('-vdd*i(VDD2)') from=30n to=50n
.meas tran e2_c3     integ par('-vdd*i(VDD2)') from=50n to=70n
.meas tran e2_c4     integ par('-vdd*i(VDD2)') from=70n to=90n

* rail fall times
.meas tran ty1_c1    when v(Y1)='vdd/2' fall=1 from=10n to=20n
.meas tran ty1_c2    when v(Y1)='vdd/2' fall=1 from=30n to=40n
.meas tran ty1_c3    when v(Y1)='vdd/2' fall=1 from=50n to=60n
.meas tran ty1_c4    when v(Y1)='vdd/2' fall=1 from=70n to=80n

.meas tran tyn1_c1   when v(Y1_N)='vdd/2' fall=1 from=10n to=20n
.meas tran tyn1_c2   when v(Y1_N)='vdd/2' fall=1 from=30n to=40n
.meas tran tyn1_c3   when v(Y1_N)='vdd/2' fall=1 from=50n to=60n
.meas tran tyn1_c4   when v(Y1_N)='vdd/2' fall=1 from=70n to=80n

.meas tran ty2_c1    when v(Y2)='vdd/2' fall=1 from=10n to=20n
.meas tran ty2_c2    when v(Y2)='vdd/2' fall=1 from=30n to=40n
.meas tran ty2_c3    when v(Y2)='vdd/2' fall=1 from=50n to=60n
.meas tran ty2_c4    when v(Y2)='vdd/2' fall=1 from=70n to=80n

.meas tran tyn2_c1   when v(Y2_N)='vdd/2' fall=1 from=10n to=20n
.meas tran tyn2_c2   when v(Y2_N)='vdd/2' fall=1 from=30n to=40n
.meas tran tyn2_c3   when v(Y2_N)='vdd/2' fall=1 from=50n to=60n
.meas tran tyn2_c4   when v(Y2_N)='vdd/2' fall=1 from=70n to=80n

* lowest level of rail Y before the late fall
.meas tran ymin1_c1  min v(Y1) from=10n to=11.1n
.meas tran ymin1_c2  min v(Y1) from=30n to=31.1n
.meas tran ymin1_c3  min v(Y1) from=50n to=51.1n
.meas tran ymin1_c4  min v(Y1) from=70n to=71.1n

.meas tran ymin2_c1  min v(Y2) from=10n to=11.1n
.meas tran ymin2_c2  min v(Y2) from=30n to=31.1n
.meas tran ymin2_c3  min v(Y2) from=50n to=51.1n
.meas tran ymin2_c4  min v(Y2) from=70n to=71.1n

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------

.control
echo "case = coupled"
tran 5p 90n 0 10p
alterparam ccouple = 0
reset
echo "case = uncoupled"
tran 5p 90n 0 10p

* Leave here, because ngspice -b otherwise prints every measurement again.
quit
.endc

.end
