Melora transfer: gain, supply power and compression
* levels: 15 steps of 2 dB, each 20 ns, from about 20 dB below compression
.param flo=2.4e9 alo=0.3 fbb=50e6
.param abb0=0.012 stepdb=2 tlevel=20n tstart=200n tstop=500n
.option method=gear

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* stepped baseband; levels change at zero crossings
BBBP BBPS 0 V = {abb0}*pow(10, {stepdb}/20*max(0, floor((time-{tstart})/{tlevel})))*sin(2*pi*{fbb}*time)
BBBN BBNS 0 V = -{abb0}*pow(10, {stepdb}/20*max(0, floor((time-{tstart})/{tlevel})))*sin(2*pi*{fbb}*time)

* mixer in power-down at the start and woken at 5 ns, detector off
VPD PD 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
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
.param asleep=0 vgp=0 vgn=0
.include "$ROOT/benches/sleep_state.sp"

.control
* run awake
* The footer units carry the pair current; the extracted core keeps the schematic's names.
save @n.xdut.xcore.xf1.nsg13_lv_nmos[ids] @n.xdut.xcore.xf2.nsg13_lv_nmos[ids] @n.xdut.xcore.xf3.nsg13_lv_nmos[ids] @n.xdut.xcore.xf4.nsg13_lv_nmos[ids] @n.xdut.xcore.xf5.nsg13_lv_nmos[ids] @n.xdut.xcore.xf6.nsg13_lv_nmos[ids] @n.xdut.xcore.xf7.nsg13_lv_nmos[ids] @n.xdut.xcore.xf8.nsg13_lv_nmos[ids] @n.xdut.xcore.xf9.nsg13_lv_nmos[ids] @n.xdut.xcore.xf10.nsg13_lv_nmos[ids]
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vlob) v(xdut.vfg) v(xdut.xcore.src) v(xdut.xservo.ts) v(xdut.xservo.tss1) v(xdut.xbias.fat) v(xdut.xbias.fts1) i(vdd) i(vib)
tran 10p 500n 0 10p
let ipair = @n.xdut.xcore.xf1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf3.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf4.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf5.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf6.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf7.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf8.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf9.nsg13_lv_nmos[ids] + @n.xdut.xcore.xf10.nsg13_lv_nmos[ids]
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(xdut.vlob) v(xdut.vfg) v(xdut.xcore.src) v(xdut.xservo.ts) v(xdut.xservo.tss1) v(xdut.xbias.fat) v(xdut.xbias.fts1) i(vdd) i(vib) ipair
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
let vlob = v(xdut.vlob)
let vfg = v(xdut.vfg)
let footer_drop = v(xdut.xcore.src)
let vg = v(xdut.vg)
let servo_tail = v(xdut.xservo.ts) - v(xdut.xservo.tss1)
let footer_amp_tail = v(xdut.xbias.fat) - v(xdut.xbias.fts1)
let isupply = -i(vdd) - i(vib)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vout servo_err vlob vfg footer_drop vg servo_tail footer_amp_tail isupply ipair
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
