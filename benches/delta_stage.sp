delta_stage  one delay line stage driving another
* ---------------------------------------------------------------------------
* delta_stage.sp  delay of one cmos2ddpl_stage, both edges
* ---------------------------------------------------------------------------

.lib     cornerMOSlv.lib mos_tt
.include cmos2ddpl_stage.spice

.param vdd    = 1.20

.temp    25
.options itl1=200 itl2=100 itl4=20

* ---------------------------------------------------------------------------
* Supply and input
* ---------------------------------------------------------------------------

VDD    VDD   0 {vdd}

* input rises at 2 ns and falls at 7 ns in every 10 ns cycle
VIN    IN    0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)

* ---------------------------------------------------------------------------
* Stage chain
* ---------------------------------------------------------------------------

* XS0 shapes the edge, XS1 is measured, XS2 and XS3 load it as in the line
XS0    IN  D0  VDD 0  cmos2ddpl_stage
XS1    D0  D1  VDD 0  cmos2ddpl_stage
XS2    D1  D2  VDD 0  cmos2ddpl_stage
XS3    D2  D3  VDD 0  cmos2ddpl_stage

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------

* edges of the second cycle
.meas tran tpr  trig v(D0) val='vdd/2' td=10n rise=1 targ v(D1) val='vdd/2' td=10n rise=1
.meas tran tpf  trig v(D0) val='vdd/2' td=10n fall=1 targ v(D1) val='vdd/2' td=10n fall=1

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
tran 5p 20n 0 5p

* Leave here, because ngspice -b otherwise prints every measurement again.
quit
.endc

.end
