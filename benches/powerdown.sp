Melora power-down current and gate-reference loop gain
* power-down current with the LO running, then the gate-reference buffer's loop gain by injection
* with the LO stopped
.param flo=2.4e9 alo=0.3 tpd=100n
.option method=gear

VDD VDD 0 {vdd}
VSSR VSS 0 0
.include "$ROOT/benches/stimulus.sp"

* baseband source at rest
VBBP BBPS 0 0
VBBN BBNS 0 0

* mixer in power-down, detector off
VPD PD 0 {vdd}
VPRE PRE 0 0
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

* gate-reference loop injection at both ends of the VG line, AC only
IGD 0 VGB dc 0 ac 0
IGS 0 VG dc 0 ac 0

* top level, placed flat so that each block's supply current can be probed
* BEGIN copy of the melora top level
* control input buffers, so the blocks see levels of this supply
XPD1P PD_N PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XPD1N PD_N PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPD2P PD_INT PD_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPD2N PD_INT PD_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPR1P PRE_N PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XPR1N PRE_N PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPR2P PRE_INT PRE_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPR2N PRE_INT PRE_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XDE1P DET_EN_N DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XDE1N DET_EN_N DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XDE2P DET_EN_INT DET_EN_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XDE2N DET_EN_INT DET_EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE1P TEST_EN_N TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE1N TEST_EN_N TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTE2P TEST_EN_INT TEST_EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE2N TEST_EN_INT TEST_EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

XGREF VDD VSS PRE_INT VGB VG gate_reference
XBIAS VDD VSS IBIAS PD_INT VG VBP VBNL VFGB VFG bias
XSERVO VDD VSS DP DN VG VBNL PD_INT VLOB quad_servo
XLO VDD VSS LOP LON PD_INT VLOB GP GN lo_buffer
XCORE VDD VSS BBP BBN OUTP OUTN GP GN VBP VG VFG PRE_INT DP DN mixer_core
XDET VDD VSS OUTP OUTN DET_EN_INT VDET VREFD envelope_detector
XCMP VDD VSS CLK DET_EN_INT VDET VREFD VTH DEC latch_comparator
XTEST VDD VSS TEST_EN_INT VDET ATEST test_switch

* wire loads between blocks, schematic estimate
* The gate reference and the footer amplifier sense VG and VFG at the far ends of their
* lines, where the keepers and the footer take them; each line is about 300 um of 0.5 um
* Metal2 (0.1 ohm/sq).
RWVG VGB VG 60
RWVFG VFGB VFG 60
CWVLOB VLOB VSS 50f
CWVG VG VSS 50f
CWVFG VFG VSS 50f
CWVBNL VBNL VSS 30f
CWVBP VBP VSS 100f
CWVDET VDET VSS 20f
* END copy of the melora top level
.probe i(XGREF,1) i(XBIAS,1) i(XSERVO,1) i(XLO,1) i(XCORE,1) i(XDET,1) i(XCMP,1) i(XTEST,1)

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
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(dp)=0.4 v(dn)=0.4 v(xcore.src)=0.35


* sleep-state start, solved with the coupling capacitors out of the way
.param asleep=0 vgp=0 vgn=0
.include "$ROOT/benches/sleep_state.sp"

.control
* current in power-down with the LO running
save i(vdd) i(vib) v(bbp) v(bbn) v(vg) xgref:vdd#branch xbias:vdd#branch xservo:vdd#branch xlo:vdd#branch xcore:vdd#branch xdet:vdd#branch xcmp:vdd#branch xtest:vdd#branch
tran 10p 100n 0 10p
linearize i(vdd) i(vib) v(bbp) v(bbn) v(vg) xgref:vdd#branch xbias:vdd#branch xservo:vdd#branch xlo:vdd#branch xcore:vdd#branch xdet:vdd#branch xcmp:vdd#branch xtest:vdd#branch
let ivdd = -i(vdd)
let ibias_current = -i(vib)
let gate_err = (v(bbp) + v(bbn)) / 2 - v(vg)
let i_gref = xgref:vdd#branch
let i_bias = xbias:vdd#branch
let i_servo = xservo:vdd#branch
let i_lo = xlo:vdd#branch
let i_core = xcore:vdd#branch
let i_det = xdet:vdd#branch
let i_cmp = xcmp:vdd#branch
let i_test = xtest:vdd#branch
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat ivdd ibias_current gate_err i_gref i_bias i_servo i_lo i_core i_det i_cmp i_test

* solve the sleep state with the LO stopped
* The precharge switches stay closed in this operating point, so that the pseudo-transient
* fallback also settles the gates. In the small-signal runs they tie BBP and BBN to AC ground
* through 1 ohm instead of 100 nF and 50 ohm, which moved the margin at tt by under 0.01 degree.
alterparam alo=0
option sparse
reset

* gate-reference loop: unit current into the buffer's end of the line, then into the far end
save v(vgb) v(vg)
let resistance = @rwvg[resistance]
echo "resistance $&resistance" > vg_line.op
alter @igd[acmag]=1
ac dec 40 0.1 1g
let vdrive = v(vgb)
let vsense = v(vg)
wrdata vg_at_driver.dat vdrive vsense
alter @igd[acmag]=0
alter @igs[acmag]=1
ac dec 40 0.1 1g
let vdrive = v(vgb)
let vsense = v(vg)
wrdata vg_at_sense.dat vdrive vsense
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
