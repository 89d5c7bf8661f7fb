Melora detector check with the baseband off
* timing and levels
.param flo=2.4e9 alo=0.3
.param tramp=20n trst=30n ten=40n tcheck=40n tstop=520n
.param tclk=10n tedge=100p vth=6m
.param asleep=0 vgp=0 vgn=0
.option method=gear

* supply held during the sleep-state solve, ramped in the run
* The check is requested with enable and waits for ready.
.if (asleep == 1)
VDD VDD 0 {vdd}
.else
VDD VDD 0 pwl(0 0 {tramp} {vdd})
.endif
.include "$ROOT/benches/stimulus.sp"

* baseband source at rest
VBBP BBPS 0 0
VBBN BBNS 0 0

* clock and threshold
VCLK CLKS 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK CLKS CLK 50
VVTH VTHS 0 {vth}
RVTH VTHS VTH 1k

* mixer and its loads
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.if (asleep == 1)
* settled sleep state: PD held high, detector and test pin off
VPD PD 0 {vdd}
VPRE PRE 0 0
VDE DET_EN 0 0
VTE TEST_EN 0 0
.else
.include "$ROOT/benches/controller.sp"
.endif

.include "$ROOT/benches/reference_hints.sp"
.include "$ROOT/benches/sleep_state.sp"

.control
* run from reset
save v(xdut.dp) v(xdut.dn) v(xdut.vg) v(pd) v(pre) v(pass) v(done) v(xdut.vdet) v(xdut.vrefd)
* The detector needs only its mean level, so the step is twice that of the gain decks.
tran 20p 520n 0 20p
linearize v(xdut.dp) v(xdut.dn) v(xdut.vg) v(pd) v(pre) v(pass) v(done) v(xdut.vdet) v(xdut.vrefd)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
let det_diff = v(xdut.vdet) - v(xdut.vrefd)
set wr_singlescale
set wr_vecnames
wrdata nosignal.dat servo_err v(pd) v(pre) v(pass) v(done) det_diff
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
