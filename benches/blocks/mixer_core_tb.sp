Melora core block bench
* the core with its own bias, servo, LO buffer and gate reference; LO leakage without mismatch
.param flo=2.4e9 alo=0.3 fbb=50e6
.param pout_dbm=-15 cg_nominal_db=4.5
.param abb={sqrt(4*100*1e-3*pow(10,(pout_dbm-cg_nominal_db)/10))*sqrt(2)/2}
.option method=gear

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband, 100 ohm differential
VBBP BBPS 0 sin(0 {abb} {fbb})
VBBN BBNS 0 sin(0 {-abb} {fbb})

* core and the blocks around it, in power-down at the start and woken at 5 ns
VPD PD 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VPRE PRE 0 0
.include "$ROOT/circuits/gate_reference.sp"
.include "$ROOT/circuits/bias.sp"
.include "$ROOT/circuits/quad_servo.sp"
.include "$ROOT/circuits/lo_buffer.sp"
.include "$ROOT/circuits/lc_load.sp"
XGREF VDD 0 PRE VG gate_reference
XBIAS VDD 0 IBIAS PD VG VBP VBNL VFG bias
XSERVO VDD 0 DP DN VG VBNL PD VLOB quad_servo
XLO VDD 0 LOP LON PD VLOB GP GN lo_buffer
XDUT VDD 0 BBP BBN OUTP OUTN GP GN VBP VG VFG PRE DP DN mixer_core
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100

* gate reference hints, as in the other decks
* At ss and -40 C the solver can fail from zero and fall back to a transient operating point,
* which leaves the micro-power reference in its zero-current state or half started. The hints
* are loose, and the reference's start-up circuit decides the state.
.nodeset v(vg)=0.4 v(xgref.vref)=0.4 v(xgref.nb)=0.3 v(xgref.kick)=0
.nodeset v(xgref.pb)={vdd-0.45} v(xgref.drive)={vdd-0.3} v(xgref.mirror)={vdd-0.45}
.nodeset v(xgref.tail)=0.3
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(dp)=0.4 v(dn)=0.4 v(xdut.src)=0.35


.control
* run awake
save v(outp) v(outn) v(dp) v(dn) v(vg)
tran 10p 200n 0 10p
linearize v(outp) v(outn) v(dp) v(dn) v(vg)
let vout = v(outp) - v(outn)
let servo_err = (v(dp) + v(dn)) / 2 - v(vg)
set wr_singlescale
set wr_vecnames
wrdata leakage.dat vout servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
