Melora whole circuit with its controller
* The detector check runs twice: with the tone, which must pass, and after the tone stops at
* tbboff, with the baseband off and the LO running, which must fail.
* timing and levels
.param flo=2.4e9 alo=0.3 fbb=50e6 abb=0.05
.param tramp=20n trst=40n ten=80n tcheck=300n tbboff=560n tcheck2=580n tstop=850n
.param tclk=10n tedge=100p vth=6m
.param asleep=0 vgp=0 vgn=0
* trapezoidal integration: less CPU than gear, with the figures it changes listed in the design
* notes (CPU time of the decks)
.option method=trap

* supply: held during the sleep-state solve, ramped in the run
.if (asleep == 1)
VDD VDD 0 {vdd}
.else
VDD VDD 0 pwl(0 0 {tramp} {vdd})
.endif
.include "$ROOT/benches/stimulus.sp"

* baseband tone from the release to tbboff, 24 whole periods, so that it stops at a zero
BBBP BBPS 0 V = {abb}*sin(2*pi*{fbb}*(time-{ten}))*(time > {ten})*(time < {tbboff})
BBBN BBNS 0 V = -{abb}*sin(2*pi*{fbb}*(time-{ten}))*(time > {ten})*(time < {tbboff})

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
* The controller is built with no first-wake count, because this run starts from the settled
* sleep state that the count exists to reach (the first_wake deck runs the count's end).
.model melora_ctrl d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/ctrl/melora_ctrl.vvp"]
* the check is requested at tcheck, released at tbboff and requested again at tcheck2
VCHK CHKS 0 pwl(0 0 {tcheck} 0 {tcheck+tedge} {vdd} {tbboff} {vdd} {tbboff+tedge} 0 {tcheck2} 0
+ {tcheck2+tedge} {vdd})
.include "$ROOT/benches/controller.sp"
.endif

.include "$ROOT/benches/reference_hints.sp"
.include "$ROOT/benches/sleep_state.sp"

.control
* run from the supply ramp
* ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device; xtrtol keeps the default
* that every other deck runs at (design notes, CPU time of the decks)
set xtrtol=7
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vlob) v(pd) v(pre) v(ready) v(pass) v(done) v(det_en) v(bbp) v(bbn) v(xdut.vdet) v(xdut.vrefd)
tran 10p 850n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vlob) v(pd) v(pre) v(ready) v(pass) v(done) v(bbp) v(bbn) v(xdut.vdet) v(xdut.vrefd)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
let vlob = v(xdut.vlob)
let det_diff = v(xdut.vdet) - v(xdut.vrefd)
let gate_cm = (v(bbp) + v(bbn)) / 2
set wr_singlescale
set wr_vecnames
wrdata system.dat vout servo_err vlob v(pd) v(pre) v(ready) v(pass) v(done) det_diff gate_cm
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
