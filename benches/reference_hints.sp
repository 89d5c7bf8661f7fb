* Melora operating point hints

* gate reference, every node of its stacks
* At ss and -40 C Newton fails from zero. Loose hints for every node help it at the other
* corners, but at ss_cold whether it converges still depends on small details of the netlist,
* so the decks do not rely on them: benches/sleep_state.sp sets a fallback that settles.
.nodeset v(xdut.vg)=0.4 v(xdut.xgref.vref)=0.4 v(xdut.xgref.nb)=0.3 v(xdut.xgref.kick)=0
.nodeset v(xdut.xgref.pb)={vdd-0.45} v(xdut.xgref.drive)={vdd-0.3} v(xdut.xgref.mirror)={vdd-0.45} v(xdut.xgref.tail)=0.3
.nodeset v(xdut.xgref.d1)=0.04 v(xdut.xgref.d2)=0.02 v(xdut.xgref.d3)=0.008 v(xdut.xgref.ns)=0.05
.nodeset v(xdut.xgref.t1)=0.04 v(xdut.xgref.t2)=0.02 v(xdut.xgref.t3)=0.008
.nodeset v(xdut.xgref.k1_1)=0.1 v(xdut.xgref.k1_2)=0.075 v(xdut.xgref.k1_3)=0.06 v(xdut.xgref.k2_1)=0.1 v(xdut.xgref.k2_2)=0.075 v(xdut.xgref.k2_3)=0.06
.nodeset v(xdut.xgref.k3_1)=0.1 v(xdut.xgref.k3_2)=0.075 v(xdut.xgref.k3_3)=0.06 v(xdut.xgref.k4_1)=0.1 v(xdut.xgref.k4_2)=0.075 v(xdut.xgref.k4_3)=0.06
.nodeset v(xdut.xgref.k5_1)=0.1 v(xdut.xgref.k5_2)=0.075 v(xdut.xgref.k5_3)=0.06 v(xdut.xgref.k6_1)=0.1 v(xdut.xgref.k6_2)=0.075 v(xdut.xgref.k6_3)=0.06
.nodeset v(xdut.xgref.k7_1)=0.1 v(xdut.xgref.k7_2)=0.075 v(xdut.xgref.k7_3)=0.06 v(xdut.xgref.k8_1)=0.1 v(xdut.xgref.k8_2)=0.075 v(xdut.xgref.k8_3)=0.06
.nodeset v(xdut.xgref.s1)=0.090 v(xdut.xgref.s2)=0.080 v(xdut.xgref.s3)=0.070 v(xdut.xgref.s4)=0.060 v(xdut.xgref.s5)=0.050
.nodeset v(xdut.xgref.s6)=0.040 v(xdut.xgref.s7)=0.030 v(xdut.xgref.s8)=0.020 v(xdut.xgref.s9)=0.010
.nodeset v(xdut.xgref.u1)={vdd-0.015} v(xdut.xgref.u2)={vdd-0.030} v(xdut.xgref.u3)={vdd-0.045} v(xdut.xgref.u4)={vdd-0.060} v(xdut.xgref.u5)={vdd-0.075}
.nodeset v(xdut.xgref.u6)={vdd-0.090} v(xdut.xgref.u7)={vdd-0.105} v(xdut.xgref.u8)={vdd-0.120} v(xdut.xgref.u9)={vdd-0.135} v(xdut.xgref.u10)={vdd-0.150}
.nodeset v(xdut.xgref.u11)={vdd-0.165} v(xdut.xgref.u12)={vdd-0.180} v(xdut.xgref.u13)={vdd-0.195} v(xdut.xgref.u14)={vdd-0.210} v(xdut.xgref.u15)={vdd-0.225}

* input and drain nodes, held near VG by the keepers in sleep
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(xdut.dp)=0.4 v(xdut.dn)=0.4 v(xdut.xcore.src)=0.35
