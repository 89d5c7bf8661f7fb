* Melora operating point hints

* At ss and -40 C the solver can fail from zero and fall back to a transient operating point,
* which leaves the micro-power reference in its zero-current state or half started. The hints
* are loose, and the reference's start-up circuit decides the state.
.nodeset v(xdut.vg)=0.4 v(xdut.xgref.vref)=0.4 v(xdut.xgref.nb)=0.3 v(xdut.xgref.kick)=0
.nodeset v(xdut.xgref.pb)={vdd-0.45} v(xdut.xgref.drive)={vdd-0.3} v(xdut.xgref.mirror)={vdd-0.45}
.nodeset v(xdut.xgref.tail)=0.3

* input and drain nodes, held near VG by the keepers in sleep
.nodeset v(bbp)=0.4 v(bbn)=0.4 v(xdut.dp)=0.4 v(xdut.dn)=0.4 v(xdut.xcore.src)=0.35
