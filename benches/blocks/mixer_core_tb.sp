Melora core block bench
.param fbb=50e6 flo=2.4e9 vbb=0.02 tstop=200n
.option method=gear reltol=1e-4

* supply and bias current
VDD VDD 0 {vdd}
IB VDD IBIAS 50u
VPD PD 0 0

* baseband, 100 ohm differential, coupling caps held at the input common mode
VBP SP 0 sin(0 {vbb} {fbb})
VBN SN 0 sin(0 {-vbb} {fbb})
RSP SP SPR 50
RSN SN SNR 50
CCP SPR BBP 100n
CCN SNR BBN 100n

* stand-in LO drive for the block bench, 50 ps edges into coupling caps
VLP LP 0 pulse(0 {vdd} 0 50p 50p {0.5/flo-50p} {1/flo})
VLN LN 0 pulse({vdd} 0 0 50p 50p {0.5/flo-50p} {1/flo})
RLP LP LPR 20
RLN LN LNR 20
XCCP LPR GP cap_cmim w=60u l=60u
XCCN LNR GN cap_cmim w=60u l=60u
XRBP VLOB GP 0 rppd w=1u l=4u b=0
XRBN VLOB GN 0 rppd w=1u l=4u b=0

XBIAS VDD 0 IBIAS PD VBPB VREF bias
XSERVO VDD 0 DP DN VREF VBPB PD VLOB quad_servo
XCORE VDD 0 BBP BBN OUTP OUTN GP GN VBPB IBIAS PD DP DN mixer_core
XLC VDD OUTP OUTN lc_load
RL OUTP OUTN 100

.tran 2p {tstop} 0 5p
.control
set wr_singlescale
set wr_vecnames
run
let cm = (v(dp)+v(dn))/2
let err = cm - v(vref)
meas tran vref_v find v(vref) at=190n
meas tran cm_v find cm at=190n
meas tran vlob_v find v(vlob) at=190n
meas tran vkeep_v find v(ibias) at=190n
meas tran vbp_v find v(vbpb) at=190n
meas tran bbp_v find v(bbp) at=190n
meas tran idd avg i(VDD) from=150n to=200n
let idd_ma = -idd*1000
print idd_ma
linearize v(outp) v(outn) v(dp) v(dn) v(vref) v(vlob) i(VDD)
wrdata core.dat v(outp) v(outn) v(dp) v(dn) v(vref) v(vlob) i(VDD)
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
