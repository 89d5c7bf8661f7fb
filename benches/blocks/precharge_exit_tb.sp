Gate reference leaving the precharge, whole circuit asleep
* PD held high and the LO stopped; the run starts from the settled precharge state (PRE high,
* coupling capacitors charged to VG) and PRE falls at tpre. VG is read over 5 us against its
* value before the edge: the gate reference's own step as it leaves the precharge, which the
* first_wake deck sees only up to PD's release a clock later.
.param flo=2.4e9 alo=0 fbb=50e6 abb=0
.param tedge=100p vth=6m tpre=10n
.param asleep=0 vgp=0 vgn=0
.option method=gear

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"
VBBP BBPS 0 0
VBBN BBNS 0 0
VCLK CLK 0 0
VVTH VTH 0 {vth}

.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

VPD PD 0 {vdd}
VDE DET_EN 0 0
VTE TEST_EN 0 0
.if (asleep == 1)
VPRE PRE 0 {vdd}
.else
VPRE PRE 0 pwl(0 {vdd} {tpre} {vdd} {tpre+tedge} 0)
.endif

.include "$ROOT/benches/reference_hints.sp"
.include "$ROOT/benches/sleep_state.sp"

.control
save v(xdut.vg) v(xdut.xgref.vref)
tran 0.2n 5u 0 2n
linearize v(xdut.vg) v(xdut.xgref.vref)
let vg = v(xdut.vg)
let vref = v(xdut.xgref.vref)
set wr_singlescale
set wr_vecnames
wrdata precharge_exit.dat vg vref
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
