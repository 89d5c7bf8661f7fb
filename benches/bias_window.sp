Melora bias window: VG, the footer gate and the replica's footer drop, awake with the LO stopped
* Only the footer loop holds a true operating point here. With GP = GN = VLOB the servo rails,
* so the pair current, the main footer's drop, the servo's tail and VLOB are not read.
.param flo=2.4e9 alo=0

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband source at rest
VBBP BBPS 0 0
VBBN BBNS 0 0

* mixer awake, detector off
VPD PD 0 0
VPRE PRE 0 0
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.include "$ROOT/benches/reference_hints.sp"

.control
* fallback for a failed operating point, as in the sleep-state start
optran 0 0 0 100n 500u 0

* solve awake
save v(xdut.vg) v(xdut.vfg) v(xdut.xbias.rsrc) v(xdut.xbias.fat) v(xdut.xbias.fts1)
op
let vg = v(xdut.vg)
let vfg = v(xdut.vfg)
let replica_drop = v(xdut.xbias.rsrc)
let footer_amp_tail = v(xdut.xbias.fat) - v(xdut.xbias.fts1)
echo "vg $&vg vfg $&vfg replica_drop $&replica_drop footer_amp_tail $&footer_amp_tail" > bias_window.op
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
