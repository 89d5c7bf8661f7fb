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
XGREF VDD 0 PRE VG VG gate_reference
XBIAS VDD 0 IBIAS PD VG VBP VBNL VFG VFG bias
XSERVO VDD 0 DP DN VG VBNL PD VLOB quad_servo
XLO VDD 0 LOP LON PD VLOB GP GN lo_buffer
XDUT VDD 0 BBP BBN OUTP OUTN GP GN VBP VG VFG PRE DP DN mixer_core
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100

* operating point hints, as in benches/reference_hints.sp
.nodeset v(vg)=0.4
.nodeset v(xgref.vref)=0.4 v(xgref.nd)=0.25 v(xgref.na)=0.13 v(xgref.ns)=0.06 v(xgref.kick)=0
.nodeset v(xgref.pb)={vdd-0.47} v(xgref.drive)={vdd-0.27} v(xgref.mirror)={vdd-0.3} v(xgref.tail)=0.31
.nodeset v(xgref.a_1)=0.02 v(xgref.b_1)=0.086 v(xgref.t_1)=0.022
.nodeset v(xgref.d_1)=0.085 v(xgref.d_2)=0.063 v(xgref.d_3)=0.051 v(xgref.d_4)=0.042 v(xgref.d_5)=0.036 v(xgref.d_6)=0.03 v(xgref.d_7)=0.025 v(xgref.d_8)=0.021
.nodeset v(xgref.d_9)=0.018 v(xgref.d_10)=0.015 v(xgref.d_11)=0.012 v(xgref.d_12)=0.009 v(xgref.d_13)=0.0065 v(xgref.d_14)=0.0042 v(xgref.d_15)=0.002
.nodeset v(xgref.p1_1)={vdd-0.091} v(xgref.p1_2)={vdd-0.062} v(xgref.p1_3)={vdd-0.042} v(xgref.p1_4)={vdd-0.026} v(xgref.p1_5)={vdd-0.012}
.nodeset v(xgref.p2_1)={vdd-0.091} v(xgref.p2_2)={vdd-0.062} v(xgref.p2_3)={vdd-0.042} v(xgref.p2_4)={vdd-0.026} v(xgref.p2_5)={vdd-0.012}
.nodeset v(xgref.p3_1)={vdd-0.091} v(xgref.p3_2)={vdd-0.062} v(xgref.p3_3)={vdd-0.042} v(xgref.p3_4)={vdd-0.026} v(xgref.p3_5)={vdd-0.012}
.nodeset v(xgref.s1)=0.090 v(xgref.s2)=0.080 v(xgref.s3)=0.070 v(xgref.s4)=0.060 v(xgref.s5)=0.050
.nodeset v(xgref.s6)=0.040 v(xgref.s7)=0.030 v(xgref.s8)=0.020 v(xgref.s9)=0.010
.nodeset v(xgref.u1)={vdd-0.015} v(xgref.u2)={vdd-0.030} v(xgref.u3)={vdd-0.045} v(xgref.u4)={vdd-0.060} v(xgref.u5)={vdd-0.075}
.nodeset v(xgref.u6)={vdd-0.090} v(xgref.u7)={vdd-0.105} v(xgref.u8)={vdd-0.120} v(xgref.u9)={vdd-0.135} v(xgref.u10)={vdd-0.150}
.nodeset v(xgref.u11)={vdd-0.165} v(xgref.u12)={vdd-0.180} v(xgref.u13)={vdd-0.195} v(xgref.u14)={vdd-0.210} v(xgref.u15)={vdd-0.225}

* input and drain nodes, held near VG by the keepers in sleep
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(dp)=0.4 v(dn)=0.4 v(xdut.src)=0.35


* sleep-state start, as in the main decks
.param asleep=0 vgp=0 vgn=0
.include "$ROOT/benches/sleep_state.sp"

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
