Melora model characterisation: wake-up, detector and gain levels
* The baseband runs at abbw from the start; the release at trel wakes the mixer with the
* detector on. From tstart the detector is off and the baseband steps through the levels.
.param flo=2.4e9 alo=0.3 fbb=50e6
.param trel=5n abbw=0.03 abb0=0.012 stepdb=3.8 tlevel=20n tstart=200n levels=8

.option method=trap

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* wake-up level, then the steps; levels change at zero crossings
.func level(t) {t < tstart ? abbw : abb0*pow(10, stepdb/20*floor((t - tstart)/tlevel))}
BBBP BBPS 0 V = level(time)*sin(2*pi*{fbb}*time)
BBBN BBNS 0 V = -level(time)*sin(2*pi*{fbb}*time)

* release at trel, detector on until tstart
VPD PD 0 pwl(0 {vdd} {trel} {vdd} {trel + 100p} 0)
VDE DET_EN 0 pwl(0 0 {trel} 0 {trel + 100p} {vdd} {tstart} {vdd} {tstart + 100p} 0)
VPRE PRE 0 0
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
* run from the sleep state
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vdet) v(xdut.vrefd)
tran 10p 360n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vdet) v(xdut.vrefd)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
let det_diff = v(xdut.vdet) - v(xdut.vrefd)
let vrefd = v(xdut.vrefd)
set wr_singlescale
set wr_vecnames
wrdata model.dat vout servo_err det_diff vrefd
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
