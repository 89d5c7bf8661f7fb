Melora loop stability
* servo: current step into its drain common-mode sense, LO running; feedback: differential step at
* the baseband source, LO running; footer loop: loop gain by injection, awake with the LO stopped
.param flo=2.4e9 alo=0.3 icm_step=30u tservo=200n vstep=0.02 tfeed=420n vpd_start={vdd}
.option method=gear

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband source steps by vstep per side with a 100 ps edge
VBBP BBPS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {vstep})
VBBN BBNS 0 pwl(0 0 {tfeed} 0 {tfeed+100p} {-vstep})

* servo step at a node that this loop alone sees
ICM 0 XDUT.XSERVO.CM pwl(0 0 {tservo} 0 {tservo+100p} {icm_step})

* footer loop injection at both ends of its line, AC only
IFD 0 XDUT.VFGB dc 0 ac 0
IFS 0 XDUT.VFG dc 0 ac 0

* mixer in power-down at the start and woken at 5 ns, detector off
VPD PD 0 pwl(0 {vpd_start} 5n {vpd_start} 5.1n 0)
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
* run awake with the LO running
* The time step is 1/40 of the 2.4 GHz LO period, so that a moving average over whole periods
* of the linearized record cancels the LO exactly.
save v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vg)
tran 10.4166667p 450n 0 10.4166667p
linearize v(bbp) v(bbn) v(xdut.dp) v(xdut.dn) v(xdut.vg)
let vgate = v(bbp) - v(bbn)
let drain_cm = (v(xdut.dp) + v(xdut.dn)) / 2
let vg = v(xdut.vg)
let servo_err = drain_cm - vg
set wr_singlescale
set wr_vecnames
wrdata stability.dat vgate drain_cm vg servo_err

* solve awake with the LO stopped and the precharge switches open
alterparam alo=0
alterparam vpd_start=0
alterparam precharge=0
option sparse
reset

* footer loop: unit current into the amplifier's end of the line, then into the far end
save v(xdut.vfgb) v(xdut.vfg)
let resistance = @r.xdut.rwvfg[resistance]
echo "resistance $&resistance" > footer_line.op
alter @ifd[acmag]=1
ac dec 40 1k 10g
let vdrive = v(xdut.vfgb)
let vsense = v(xdut.vfg)
wrdata footer_at_driver.dat vdrive vsense
alter @ifd[acmag]=0
alter @ifs[acmag]=1
ac dec 40 1k 10g
let vdrive = v(xdut.vfgb)
let vsense = v(xdut.vfg)
wrdata footer_at_sense.dat vdrive vsense
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
