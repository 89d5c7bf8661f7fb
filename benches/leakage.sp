Melora LO leakage, one mismatch sample
* input for about -15 dBm output at the deck's typical gain of 5.2 dB at tt; the post scales each
* reading to -15 dBm from the sideband that it measures
.param flo=2.4e9 alo=0.3 fbb=50e6
.param pout_dbm=-15 cg_typical_db=5.2
.param abb={sqrt(4*100*1e-3*pow(10,(pout_dbm-cg_typical_db)/10))*sqrt(2)/2}
* trapezoidal integration: less CPU than gear, with the figures it changes listed in the design
* notes (CPU time of the decks)
.option method=trap

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband, 100 ohm differential
VBBP BBPS 0 sin(0 {abb} {fbb})
VBBN BBNS 0 sin(0 {-abb} {fbb})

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
* Steps of 10 ps, on the output grid. With steps of up to 15 ps the LO read over one period
* jumped by up to 0.33 mV from one period to the next in some samples, to 400 ns.
* The run ends at 220 ns, where the LO of the last two periods agrees within 50 uV at tt; at
* 160 ns it still moved by up to 0.26 mV.
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg)
tran 10p 220n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
set wr_singlescale
set wr_vecnames
wrdata leakage.dat vout servo_err
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
