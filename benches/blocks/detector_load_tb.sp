Melora detector load on the output
* two equal sidebands for -15 dBm of wanted sideband, into the load with and without the detector
.param fusb=2.45e9 flsb=2.35e9 iside=0.8m den=0
.option method=gear reltol=1e-4

VDD VDD 0 {vdd}
VDE DET_EN 0 {den*vdd}

* output current of the quad, both sidebands
IOA OUTPA OUTNA sin(0 {iside} {fusb})
IOA2 OUTPA OUTNA sin(0 {iside} {flsb})
IOB OUTPB OUTNB sin(0 {iside} {fusb})
IOB2 OUTPB OUTNB sin(0 {iside} {flsb})

* load with the detector
XLCA VDD OUTPA OUTNA lc_load
RLA OUTPA OUTNA 100
XDET VDD 0 OUTPA OUTNA DET_EN VDET VREFD envelope_detector

* load alone
XLCB VDD OUTPB OUTNB lc_load
RLB OUTPB OUTNB 100

.control
foreach enable 0 1
alterparam den=$enable
reset
set datafile = detector_load_{$enable}.dat
tran 5p 120n 0 5p
linearize v(outpa) v(outna) v(outpb) v(outnb) v(vdet) v(vrefd)
let va = v(outpa) - v(outna)
let vb = v(outpb) - v(outnb)
let det_diff = v(vdet) - v(vrefd)
set wr_singlescale
set wr_vecnames
wrdata $datafile va vb det_diff
end
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
