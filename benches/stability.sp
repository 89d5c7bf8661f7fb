Melora loop stability from step responses, LO running
* servo: current step into VREF; feedback: differential step at the baseband source
.param flo=2.4e9 alo=0.3 iref_step=4u tservo=300n vstep=0.002 tfeed=440n
.param pre=0 vgp=0 vgn=0
.option method=gear

VDD VDD 0 {vdd}
VIB VIB 0 {vdd}
IB VIB IBIAS 50u

* LO, 0.3 V peak from 50 ohm per side
VLOP LOPS 0 sin(0 {alo} {flo})
VLON LONS 0 sin(0 {-alo} {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* baseband source steps 2 mV per side with a 100 ps edge
VBBP BBPS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {vstep})
VBBN BBNS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {-vstep})
RBBP BBPS BBPR 50
RBBN BBNS BBNR 50
CBBP BBPR BBP 100n
CBBN BBNR BBN 100n

* reference step for the servo, bleeder bias untouched
IREF 0 XDUT.VREF pwl(0 0 {tservo} 0 {tservo+100p} {iref_step})

* mixer running, detector off; held in power-down for the sleep-state solve
.if (pre == 1)
VPD PD 0 {vdd}
.else
VPD PD 0 0
.endif
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

* input gates start at their settled sleep voltage
.ic v(BBP)={vgp} v(BBN)={vgn}

.control
* solve the sleep state for the input coupling capacitors
alterparam pre=1
reset
op
let sleep_gp = v(bbp)
let sleep_gn = v(bbn)
alterparam pre=0
alterparam vgp=$&sleep_gp
alterparam vgn=$&sleep_gn
reset

* run awake
save v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vref)
tran 10p 470n 0 10p
linearize v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vref)
let vgate = v(bbp) - v(bbn)
let drain_cm = (v(xdut.dp) + v(xdut.dn)) / 2
let vref = v(xdut.vref)
let servo_err = drain_cm - vref
set wr_singlescale
set wr_vecnames
wrdata stability.dat vgate drain_cm vref servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
