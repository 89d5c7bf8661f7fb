Melora bias window: VG, the footer gate and the replica's footer drop, awake with the LO stopped
* Only the footer loop holds a true operating point here. With GP = GN = VLOB the servo rails,
* so the pair current, the main footer's drop, the servo's tail and VLOB are not read.
.param flo=2.4e9 alo=0

* footer gate held at the footer amplifier's highest output for the least drop
* The amplifier's output PMOS leaves saturation within 0.1 V of VDD, so the replica's drop
* with VFG there is the least that the loop can still set. The switch is open in the first
* operating point.
.param vfg_top=0.1
VFTOP FTOP 0 {vdd-vfg_top}
VFC FC 0 0
SFORCE FTOP XDUT.VFGB FC 0 sw_force
.model sw_force sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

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
* Newton, gmin and source stepping first, then a 500 us pseudo-transient in 100 ns steps
optran 1 1 1 100n 500u 0

* solve awake
save v(xdut.vg) v(xdut.vfg) v(xdut.xbias.rsrc) v(xdut.xbias.fat) v(xdut.xbias.fts1)
op
let vg = v(xdut.vg)
let vfg = v(xdut.vfg)
let replica_drop = v(xdut.xbias.rsrc)
let footer_amp_tail = v(xdut.xbias.fat) - v(xdut.xbias.fts1)
set running = "vg $&vg vfg $&vfg replica_drop $&replica_drop footer_amp_tail $&footer_amp_tail"

* solve again with the footer gate at the top of its range
alter vfc dc = 1
op
let vfg_top_v = v(xdut.vfg)
let least_drop = v(xdut.xbias.rsrc)
echo "$running vfg_top $&vfg_top_v least_drop $&least_drop" > bias_window.op
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
