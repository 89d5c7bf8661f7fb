Melora transfer: gain, supply power and compression
* levels: 15 steps of 2 dB, each 20 ns, from about 20 dB below compression
.param flo=2.4e9 alo=0.3 fbb=50e6
.param abb0=0.012 stepdb=2 tlevel=20n tstart=300n tstop=600n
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

* stepped baseband, 100 ohm differential; levels change at zero crossings
BBBP BBPS 0 V = {abb0}*pow(10, {stepdb}/20*max(0, floor((time-{tstart})/{tlevel})))*sin(2*pi*{fbb}*time)
BBBN BBNS 0 V = -{abb0}*pow(10, {stepdb}/20*max(0, floor((time-{tstart})/{tlevel})))*sin(2*pi*{fbb}*time)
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
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref) v(xdut.vlob) i(vdd) i(vib)
tran 10p 600n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref) v(xdut.vlob) i(vdd) i(vib)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vref)
let vlob = v(xdut.vlob)
let isupply = -i(vdd) - i(vib)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vout servo_err vlob isupply
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
