Melora LO leakage, one mismatch sample
* input for -15 dBm output at the nominal gain of 4.5 dB
.param flo=2.4e9 alo=0.3 fbb=50e6
.param pout_dbm=-15 cg_nominal_db=4.5
.param abb={sqrt(4*100*1e-3*pow(10,(pout_dbm-cg_nominal_db)/10))*sqrt(2)/2}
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

* baseband, 100 ohm differential
VBBP BBPS 0 sin(0 {abb} {fbb})
VBBN BBNS 0 sin(0 {-abb} {fbb})
RBBP BBPS BBPR 50
RBBN BBNS BBNR 50
CBBP BBPR BBP 100n
CBBN BBNR BBN 100n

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
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref)
tran 10p 220n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata leakage.dat vout servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
