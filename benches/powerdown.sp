Melora power-down current, LO running, and the gate reference step
* power-down current with the LO running, then a step into the gate reference with the LO stopped
.param flo=2.4e9 alo=0.3 tpd=100n
.param iref_step=0 tstep=100u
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

* reference step, 0.3 nA into the node that sets VG, about 2 to 5 mV of VG
ISTEP 0 XGREF.VREF pwl(0 0 {tstep} 0 {tstep+1n} {iref_step})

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
.nodeset v(vg)=0.4 v(xgref.vref)=0.4 v(xgref.nb)=0.3 v(xgref.kick)=0
.nodeset v(xgref.pb)={vdd-0.45} v(xgref.drive)={vdd-0.3} v(xgref.mirror)={vdd-0.45} v(xgref.tail)=0.3
.nodeset v(xgref.d1)=0.04 v(xgref.d2)=0.02 v(xgref.d3)=0.008 v(xgref.ns)=0.05
.nodeset v(xgref.t1)=0.04 v(xgref.t2)=0.02 v(xgref.t3)=0.008
.nodeset v(xgref.k1_1)=0.1 v(xgref.k1_2)=0.075 v(xgref.k1_3)=0.06 v(xgref.k2_1)=0.1 v(xgref.k2_2)=0.075 v(xgref.k2_3)=0.06
.nodeset v(xgref.k3_1)=0.1 v(xgref.k3_2)=0.075 v(xgref.k3_3)=0.06 v(xgref.k4_1)=0.1 v(xgref.k4_2)=0.075 v(xgref.k4_3)=0.06
.nodeset v(xgref.k5_1)=0.1 v(xgref.k5_2)=0.075 v(xgref.k5_3)=0.06 v(xgref.k6_1)=0.1 v(xgref.k6_2)=0.075 v(xgref.k6_3)=0.06
.nodeset v(xgref.k7_1)=0.1 v(xgref.k7_2)=0.075 v(xgref.k7_3)=0.06 v(xgref.k8_1)=0.1 v(xgref.k8_2)=0.075 v(xgref.k8_3)=0.06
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

* step the gate reference with the core asleep and the LO stopped
alterparam alo=0
alterparam iref_step=0.3n
reset
save v(vg)
tran 100n 400u 0 100n
linearize v(vg)
let vg = v(vg)
wrdata powerdown_step.dat vg
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
