delta  rail skew of cmos2ddpl_1 for one delay line length
* ---------------------------------------------------------------------------
* delta.sp  converter rail skew, A = 1 then A = 0
* ---------------------------------------------------------------------------

.lib     cornerMOSlv.lib mos_tt
.include cmos2ddpl_1.spice

.param vdd    = 1.20
.param period = 10n
.param cload  = 5f

.temp    25
.options itl1=200 itl2=100 itl4=20

* ---------------------------------------------------------------------------
* Supply, clock and input
* ---------------------------------------------------------------------------

VDD    VDD   0 {vdd}

* clock high in the first half of every cycle (precharge)
VCLK   CLK   0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})

* cycle    1    2    3
* A        0    1    0
* A moves 1 ns into the precharge of cycles 2 and 3.
VA     A     0 pulse(0 {vdd} {period+1n} 50p 50p {period-50p} {3*period})

* ---------------------------------------------------------------------------
* Converter and loads
* ---------------------------------------------------------------------------

X1     A  CLK  Y  Y_N  VDD 0  cmos2ddpl_1

CY     Y     0 {cload}
CYN    Y_N   0 {cload}

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* rail falls in the evaluation of cycles 2 and 3
.meas tran ty_c2     when v(Y)='vdd/2'   fall=1 from={1.5*period} to={2*period}
.meas tran tyn_c2    when v(Y_N)='vdd/2' fall=1 from={1.5*period} to={2*period}
.meas tran ty_c3     when v(Y)='vdd/2'   fall=1 from={2.5*period} to={3*period}
.meas tran tyn_c3    when v(Y_N)='vdd/2' fall=1 from={2.5*period} to={3*period}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.tran 10p {3*period}

.control
run

* Leave here, because ngspice -b otherwise prints every measurement again.
quit
.endc

.end
