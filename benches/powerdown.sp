Melora power-down current, LO running
.param flo=2.4e9 alo=0.3
.option method=gear

VDD VDD 0 {vdd}
VIB VIB 0 {vdd}
IB VIB IBIAS 50u

* LO, 0.3 V peak from 50 ohm per side
VLOP LOPS 0 sin(0 {alo} {flo})
VLON LONS 0 sin(0 {-alo} {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* baseband source at rest
RBBP 0 BBPR 50
RBBN 0 BBNR 50
CBBP BBPR BBP 100n
CBBN BBNR BBN 100n

* mixer in power-down, detector off
VPD PD 0 {vdd}
VDE DET_EN 0 0
VTE TEST_EN 0 0
VCLK CLK 0 0
VVTH VTH 0 0
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.control
save i(vdd) i(vib) v(bbp) v(ibias) v(xdut.vlob)
tran 10p 100n 0 10p
linearize i(vdd) i(vib) v(bbp) v(ibias) v(xdut.vlob)
let ivdd = -i(vdd)
let ibias_current = -i(vib)
let gate_err = v(bbp) - v(ibias)
let vlob = v(xdut.vlob)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat ivdd ibias_current gate_err vlob
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
