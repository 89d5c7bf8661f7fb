Melora baseband return loss, LO running
* three differential tones, fitted over 0.4 us
.param flo=2.4e9 alo=0.3 atone=0.005
.option method=gear

VDD VDD 0 {vdd}
VIB VIB 0 {vdd}
IB VIB IBIAS 50u

* LO, 0.3 V peak from 50 ohm per side
VLOP LOPS 0 sin(0 {alo} {flo})
VLON LONS 0 sin(0 {-alo} {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* tones at 1, 10 and 100 MHz from 100 ohm differential
VBBP BBPS 0 sin(0 {atone} 1e6) sin(0 {atone} 10e6) sin(0 {atone} 100e6)
VBBN BBNS 0 sin(0 {-atone} 1e6) sin(0 {-atone} 10e6) sin(0 {-atone} 100e6)
RBBP BBPS BBPR 50
RBBN BBNS BBNR 50
CBBP BBPR BBP 100n
CBBN BBNR BBN 100n

* mixer running, detector off
VPD PD 0 0
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.control
save v(bbp) v(bbn) v(bbpr) v(bbps) v(xdut.dp) v(xdut.dn) v(xdut.vref)
tran 20p 560n 0 10p
linearize v(bbp) v(bbn) v(bbpr) v(bbps) v(xdut.dp) v(xdut.dn) v(xdut.vref)
let vpin = v(bbp) - v(bbn)
let ipin = (v(bbps) - v(bbpr)) / 50
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata return_loss.dat vpin ipin servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
