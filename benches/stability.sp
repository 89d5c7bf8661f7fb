Melora loop stability from step responses, LO running
* servo: current into its drain common-mode sense; footer loop: current into the replica drain;
* feedback: differential step at the baseband source
.param flo=2.4e9 alo=0.3 icm_step=2u tservo=200n irep_step=2u tfooter=340n vstep=0.002 tfeed=380n
.option method=gear

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband source steps 2 mV per side with a 100 ps edge
VBBP BBPS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {vstep})
VBBN BBNS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {-vstep})

* steps at nodes that one loop alone sees
ICM 0 XDUT.XSERVO.CM pwl(0 0 {tservo} 0 {tservo+100p} {icm_step})
IREP 0 XDUT.XBIAS.VRD pwl(0 0 {tfooter} 0 {tfooter+100p} {irep_step})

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
save v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vfg)
tran 10p 410n 0 10p
linearize v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vfg)
let vgate = v(bbp) - v(bbn)
let drain_cm = (v(xdut.dp) + v(xdut.dn)) / 2
let vg = v(xdut.vg)
let vfg = v(xdut.vfg)
let servo_err = drain_cm - vg
set wr_singlescale
set wr_vecnames
wrdata stability.dat vgate drain_cm vg vfg servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
