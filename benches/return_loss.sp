Melora baseband return loss, LO running
* three differential tones, fitted over 0.4 us
.param flo=2.4e9 alo=0.3 atone=0.005
* trapezoidal integration: less CPU than gear, with the figures it changes listed in the design
* notes (CPU time of the decks)
.option method=trap

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* tones at 1, 10 and 100 MHz from 100 ohm differential, one source each in series
VBBP1 BBPS BBPS2 sin(0 {atone} 1e6)
VBBP2 BBPS2 BBPS3 sin(0 {atone} 10e6)
VBBP3 BBPS3 0 sin(0 {atone} 100e6)
VBBN1 BBNS BBNS2 sin(0 {-atone} 1e6)
VBBN2 BBNS2 BBNS3 sin(0 {-atone} 10e6)
VBBN3 BBNS3 0 sin(0 {-atone} 100e6)

* mixer in power-down at the start and woken at 5 ns, detector off
VPD PD 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VPRE PRE 0 0
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.include "$ROOT/benches/reference_hints.sp"
.param asleep=0 vgp=0 vgn=0
.include "$ROOT/benches/sleep_state.sp"

.control
* run awake
* Steps of up to 20 ps: the return loss moves by under 0.2 dB against 10 ps (design notes, CPU
* time of the decks).
save v(bbp) v(bbn) v(bbpr) v(bbps) v(xdut.dp) v(xdut.dn) v(xdut.vg)
tran 20p 600n 0 20p
linearize v(bbp) v(bbn) v(bbpr) v(bbps) v(xdut.dp) v(xdut.dn) v(xdut.vg)
let vpin = v(bbp) - v(bbn)
let ipin = (v(bbps) - v(bbpr)) / 50
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
set wr_singlescale
set wr_vecnames
wrdata return_loss.dat vpin ipin servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
