* Melora operating point hints

* gate reference, every node of its stacks
* At ss and -40 C Newton fails from zero. Loose hints for every node help it at the other
* corners, but at ss_cold whether it converges still depends on small details of the netlist,
* so the decks do not rely on them: benches/sleep_state.sp sets a fallback that settles.
.nodeset v(xdut.vg)=0.4
.nodeset v(xdut.xgref.vref)=0.4 v(xdut.xgref.nd)=0.25 v(xdut.xgref.na)=0.13 v(xdut.xgref.ns)=0.06 v(xdut.xgref.kick)=0
.nodeset v(xdut.xgref.pb)={vdd-0.47} v(xdut.xgref.drive)={vdd-0.27} v(xdut.xgref.mirror)={vdd-0.3} v(xdut.xgref.tail)=0.31
.nodeset v(xdut.xgref.a_1)=0.02 v(xdut.xgref.b_1)=0.086 v(xdut.xgref.t_1)=0.022
.nodeset v(xdut.xgref.d_1)=0.085 v(xdut.xgref.d_2)=0.063 v(xdut.xgref.d_3)=0.051 v(xdut.xgref.d_4)=0.042 v(xdut.xgref.d_5)=0.036 v(xdut.xgref.d_6)=0.03 v(xdut.xgref.d_7)=0.025 v(xdut.xgref.d_8)=0.021
.nodeset v(xdut.xgref.d_9)=0.018 v(xdut.xgref.d_10)=0.015 v(xdut.xgref.d_11)=0.012 v(xdut.xgref.d_12)=0.009 v(xdut.xgref.d_13)=0.0065 v(xdut.xgref.d_14)=0.0042 v(xdut.xgref.d_15)=0.002
.nodeset v(xdut.xgref.p1_1)={vdd-0.091} v(xdut.xgref.p1_2)={vdd-0.062} v(xdut.xgref.p1_3)={vdd-0.042} v(xdut.xgref.p1_4)={vdd-0.026} v(xdut.xgref.p1_5)={vdd-0.012}
.nodeset v(xdut.xgref.p2_1)={vdd-0.091} v(xdut.xgref.p2_2)={vdd-0.062} v(xdut.xgref.p2_3)={vdd-0.042} v(xdut.xgref.p2_4)={vdd-0.026} v(xdut.xgref.p2_5)={vdd-0.012}
.nodeset v(xdut.xgref.p3_1)={vdd-0.091} v(xdut.xgref.p3_2)={vdd-0.062} v(xdut.xgref.p3_3)={vdd-0.042} v(xdut.xgref.p3_4)={vdd-0.026} v(xdut.xgref.p3_5)={vdd-0.012}
.nodeset v(xdut.xgref.s1)=0.090 v(xdut.xgref.s2)=0.080 v(xdut.xgref.s3)=0.070 v(xdut.xgref.s4)=0.060 v(xdut.xgref.s5)=0.050
.nodeset v(xdut.xgref.s6)=0.040 v(xdut.xgref.s7)=0.030 v(xdut.xgref.s8)=0.020 v(xdut.xgref.s9)=0.010
.nodeset v(xdut.xgref.u1)={vdd-0.015} v(xdut.xgref.u2)={vdd-0.030} v(xdut.xgref.u3)={vdd-0.045} v(xdut.xgref.u4)={vdd-0.060} v(xdut.xgref.u5)={vdd-0.075}
.nodeset v(xdut.xgref.u6)={vdd-0.090} v(xdut.xgref.u7)={vdd-0.105} v(xdut.xgref.u8)={vdd-0.120} v(xdut.xgref.u9)={vdd-0.135} v(xdut.xgref.u10)={vdd-0.150}
.nodeset v(xdut.xgref.u11)={vdd-0.165} v(xdut.xgref.u12)={vdd-0.180} v(xdut.xgref.u13)={vdd-0.195} v(xdut.xgref.u14)={vdd-0.210} v(xdut.xgref.u15)={vdd-0.225}

* input and drain nodes, held near VG by the keepers in sleep
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(xdut.dp)=0.4 v(xdut.dn)=0.4 v(xdut.xcore.src)=0.35
