Melora whole circuit with its controller
* timing and levels
.param flo=2.4e9 alo=0.3 fbb=50e6 abb=0.05
.param tramp=20n trst=40n ten=80n tcheck=300n tstop=560n
.param tclk=10n tedge=100p vth=4m
.param pre=0 vgp=0 vgn=0
.option method=gear

* supply: held during the sleep-state solve, ramped in the run
.if (pre == 1)
VDD VDD 0 {vdd}
.else
VDD VDD 0 pwl(0 0 {tramp} {vdd})
.endif
VIB VIB 0 {vdd}
IB VIB IBIAS 50u

* LO, 0.3 V peak from 50 ohm per side
VLOP LOPS 0 sin(0 {alo} {flo})
VLON LONS 0 sin(0 {-alo} {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* baseband, 100 ohm differential, AC-coupled off chip
VBBP BBPS 0 sin(0 {abb} {fbb} {ten})
VBBN BBNS 0 sin(0 {-abb} {fbb} {ten})
RBBP BBPS BBPR 50
RBBN BBNS BBNR 50
CBBP BBPR BBP 100n
CBBN BBNR BBN 100n

* clock and threshold
VCLK CLKS 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK CLKS CLK 50
VVTH VTHS 0 {vth}
RVTH VTHS VTH 1k

* mixer and its loads
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.if (pre == 1)
* settled sleep state: PD held high, detector and test pin off
VPD PD 0 {vdd}
VDE DET_EN 0 0
VTE TEST_EN 0 0
.else
* controller in d_cosim
VRST RSTS 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
VEN ENS 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
VCHK CHKS 0 pwl(0 0 {tcheck} 0 {tcheck+tedge} {vdd})
VTM TMS 0 0
RRST RSTS RST_N 50
REN ENS ENABLE 50
RCHK CHKS CHECK 50
RTM TMS TEST_MODE 50
AIN [CLK RST_N ENABLE CHECK TEST_MODE DEC] [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ACTRL [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] [PD_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] melora_ctrl
.model melora_ctrl d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/ctrl/melora_ctrl.vvp"]
AOUT [PD_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] [PD DET_EN TEST_EN READY PASS DONE] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
CPD PD 0 20f
CDE DET_EN 0 20f
CTE TEST_EN 0 20f
CRDY READY 0 20f
CPASS PASS 0 20f
CDONE DONE 0 20f
.endif

* input gates start at their settled sleep voltage
.ic v(BBP)={vgp} v(BBN)={vgn}

.control
* solve the sleep state for the input coupling capacitors
alterparam pre=1
reset
op
let sleep_gp = v(bbp)
let sleep_gn = v(bbn)
echo sleep_gate_v = $&sleep_gp
alterparam pre=0
alterparam vgp=$&sleep_gp
alterparam vgn=$&sleep_gn
reset

* run from the supply ramp
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref) v(xdut.vlob) v(pd) v(ready) v(pass) v(done) v(det_en) v(bbp) v(bbn) v(xdut.vdet) v(xdut.vrefd)
tran 10p 560n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vref) v(xdut.vlob) v(pd) v(ready) v(pass) v(done) v(bbp) v(xdut.vdet) v(xdut.vrefd)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vref)
let vlob = v(xdut.vlob)
let det_diff = v(xdut.vdet) - v(xdut.vrefd)
set wr_singlescale
set wr_vecnames
wrdata system.dat vout servo_err vlob v(pd) v(ready) v(pass) v(done) det_diff v(bbp)
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
