Melora first power-up: gate reference start-up and input charge
* LO stopped, PD and PRE high, every node and both coupling capacitors from 0 V
.param flo=2.4e9 alo=0 tramp=20n
.param up=0 vt_current=3.75u
* gear, with reltol 1e-4: at the default reltol the run stopped with the time step too small
* at tt and ss_cold during the reference's start-up (CI run on a clean clone of 32757a6)
.option method=gear reltol=1e-4

* supply ramp, or held up for the solved operating point
.if (up == 1)
VDD VDD 0 {vdd}
VPD PD 0 {vdd}
VPRE PRE 0 {vdd}
.else
VDD VDD 0 pwl(0 0 {tramp} {vdd})
VPD PD 0 pwl(0 0 {tramp} {vdd})
VPRE PRE 0 pwl(0 0 {tramp} {vdd})
.endif
.include "$ROOT/benches/stimulus.sp"

* baseband source at rest
VBBP BBPS 0 0
VBBN BBNS 0 0

* detector off
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

* pair threshold: one pair unit at 1 percent of its current, outside the chip
IVT 0 VTP {vt_current}
XVT VTP VTP 0 0 sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u

.control
* solve VG with the supply up
* At ss and -40 C Newton's method fails from some starts and not from others; the fallback is a
* 500 us pseudo-transient in 100 ns steps, with the coupling capacitors at 1 nF so that it need
* not charge them (they carry no current in the solution).
optran 0 0 0 100n 500u 0
alterparam up=1
alterparam cbb=1n
reset
op
let vg_solved = v(xdut.vg)
let vt_pair = v(vtp)
echo vg_solved_v = $&vg_solved
echo vt_pair_v = $&vt_pair
set vg_solved = $&vg_solved
set vt_pair = $&vt_pair
alterparam up=0
alterparam cbb=100n
reset

* ramp from 0 V
save v(xdut.vg) v(bbp) v(bbn) v(vdd)
tran 1n 1.2m 0 2u uic
let gate_p = v(bbp)
let gate_n = v(bbn)
let vg = v(xdut.vg)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vg gate_p gate_n
echo "vg_solved $vg_solved vt_pair $vt_pair" > powerup.op
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
