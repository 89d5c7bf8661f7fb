Latch comparator block bench

* timing and levels
* The measurements repeat these times as numbers, because meas in a control block takes no
* parameters: enable at 42 ns, first clock edge at 45 ns, threshold step at 98 ns.
.param tper=10n tedge=100p
.param vrefd_level=0.3 vth_level=10m overdrive=3m
.param tenable=42n tstep=98n
.param ramp_span=12m tramp_start=200n tramp_stop=600n
.csparam vth_source={vth_level}

* one supply per comparator, so that each current can be read, and one for the loads
vsupplyhigh vdd_high 0 {vdd}
vsupplylow vdd_low 0 {vdd}
vsupplyload vdd_load 0 {vdd}
vsupplyramp vdd_ramp 0 {vdd}

* clock from 50 ohm, rising edges at 45 ns plus whole periods
* The clock is held low for the leakage window, because its edges move about 1 uA through
* the supply in each half period and leave a numerical residue of several nA in the average.
vclock clock_source 0 pulse(0 {vdd} 45n {tedge} {tedge} {tper/2-tedge} {tper})
rclock clock_source clk 50

* detector enable from 50 ohm, raised while the clock is low
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+tedge} {vdd})
renable enable_source det_en 50

* detector outputs from 20 kohm with 2 pF, 3 mV above VTH for xhigh and 3 mV below for xlow
vdethigh det_source_high 0 {vrefd_level+vth_level+overdrive}
rdethigh det_source_high vdet_high 20k
cdethigh vdet_high 0 2p
vrefhigh ref_source_high 0 {vrefd_level}
rrefhigh ref_source_high vrefd_high 20k
crefhigh vrefd_high 0 2p
vdetlow det_source_low 0 {vrefd_level+vth_level-overdrive}
rdetlow det_source_low vdet_low 20k
cdetlow vdet_low 0 2p
vreflow ref_source_low 0 {vrefd_level}
rreflow ref_source_low vrefd_low 20k
creflow vrefd_low 0 2p

* thresholds from 1 kohm
* Both start on the far side of their input and step to VTH at tstep, so each DEC must
* change once, which gives the delay in both directions.
vthhigh th_source_high 0 pwl(0 {2*vth_level} {tstep} {2*vth_level} {tstep+tedge} {vth_level})
rthhigh th_source_high vth_high 1k
vthlow th_source_low 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vth_level})
rthlow th_source_low vth_low 1k

* switching point: the detector input ramps through VREFD + VTH, 12 mV over 40 clocks
* The 1 kohm sources keep the lag behind the ramp under 0.01 mV, and the inputs are read
* at each clock edge, so the lag does not enter the result.
vdetramp det_source_ramp 0 pwl(0 {vrefd_level+vth_level-ramp_span/2} {tramp_start} {vrefd_level+vth_level-ramp_span/2} {tramp_stop} {vrefd_level+vth_level+ramp_span/2})
rdetramp det_source_ramp vdet_ramp 1k
cdetramp vdet_ramp 0 2p
vreframp ref_source_ramp 0 {vrefd_level}
rreframp ref_source_ramp vrefd_ramp 1k
creframp vrefd_ramp 0 2p
vthramp th_source_ramp 0 {vth_level}
rthramp th_source_ramp vth_ramp 1k

* comparators under test
xhigh vdd_high 0 clk det_en vdet_high vrefd_high vth_high dec_high latch_comparator
xlow vdd_low 0 clk det_en vdet_low vrefd_low vth_low dec_low latch_comparator
xramp vdd_ramp 0 clk det_en vdet_ramp vrefd_ramp vth_ramp dec_ramp latch_comparator

* controller input on each DEC
xloadhighp dec_high_n dec_high vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadhighn dec_high_n dec_high 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xloadlowp dec_low_n dec_low vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadlown dec_low_n dec_low 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwirehigh dec_high 0 10f
cwirelow dec_low 0 10f
xloadrampp dec_ramp_n dec_ramp vdd_load vdd_load sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadrampn dec_ramp_n dec_ramp 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwireramp dec_ramp 0 10f

.option method=gear reltol=1e-4

.control
save clk dec_high dec_low vdd_high vsupplyhigh#branch vsupplylow#branch dec_ramp vdet_ramp vrefd_ramp

echo comparator bench: 610 ns transient, three comparators
tran 50p 610n

* preset every measure so that one that fails stays visible
let supply_voltage = 1e99
let rise_clock = 1e99
let fall_clock = 1e99
let rise_time = 1e99
let fall_time = 1e99
let high_before = 1e99
let high_after = 1e99
let low_before = 1e99
let low_after = 1e99
let current_high = 1e99
let current_low = 1e99
let off_high = 1e99
let off_low = 1e99
let off_early_high = 1e99
let off_early_low = 1e99

echo comparator bench: measuring
meas tran supply_voltage avg v(vdd_high) from=50n to=110n
let half = supply_voltage/2
set half_supply = "$&half"

* DEC edges after the threshold step, each against the clock edge just before it
meas tran rise_time when v(dec_high)=$half_supply rise=1 td=98n
meas tran fall_time when v(dec_low)=$half_supply fall=1 td=98n
let rise_edge = floor((rise_time - 45n)/10n) + 1
let fall_edge = floor((fall_time - 45n)/10n) + 1
set rise_edge_count = "$&rise_edge"
set fall_edge_count = "$&fall_edge"
meas tran rise_clock when v(clk)=$half_supply rise=$rise_edge_count
meas tran fall_clock when v(clk)=$half_supply rise=$fall_edge_count

* decisions for three periods before the step and six after it
meas tran high_before max v(dec_high) from=70n to=98n
meas tran high_after min v(dec_high) from=130n to=190n
meas tran low_before min v(dec_low) from=70n to=98n
meas tran low_after max v(dec_low) from=130n to=190n

* supply current over six periods while deciding
meas tran current_high avg vsupplyhigh#branch from=130n to=190n
meas tran current_low avg vsupplylow#branch from=130n to=190n

* supply current while disabled, over the second half of the window and, to show that
* it has settled, over the first half
meas tran off_early_high avg vsupplyhigh#branch from=5n to=20n
meas tran off_early_low avg vsupplylow#branch from=5n to=20n
meas tran off_high avg vsupplyhigh#branch from=20n to=35n
meas tran off_low avg vsupplylow#branch from=20n to=35n

let missing = (supply_voltage gt 1e98) + (rise_clock gt 1e98) + (fall_clock gt 1e98) + (rise_time gt 1e98) + (fall_time gt 1e98)
let missing = missing + (high_before gt 1e98) + (high_after gt 1e98) + (low_before gt 1e98) + (low_after gt 1e98)
let missing = missing + (current_high gt 1e98) + (current_low gt 1e98) + (off_high gt 1e98) + (off_low gt 1e98)
let missing = missing + (off_early_high gt 1e98) + (off_early_low gt 1e98)
let cmp_meas_missing = missing

* decisions: the opposite level before the step, then the right one for the whole window
let dec_high_ok = (missing eq 0) * (high_before lt 0.1*supply_voltage) * (high_after gt 0.9*supply_voltage)
let dec_low_ok = (missing eq 0) * (low_before gt 0.9*supply_voltage) * (low_after lt 0.1*supply_voltage)

* worst of the two directions
let cmp_rise_delay_ps = (rise_time - rise_clock)*1e12
let cmp_fall_delay_ps = (fall_time - fall_clock)*1e12
let cmp_delay_ps = cmp_rise_delay_ps
if cmp_fall_delay_ps gt cmp_delay_ps
  let cmp_delay_ps = cmp_fall_delay_ps
end

* worst of the two comparators
let cmp_power_uw = -current_high*supply_voltage*1e6
if -current_low*supply_voltage*1e6 gt cmp_power_uw
  let cmp_power_uw = -current_low*supply_voltage*1e6
end
let cmp_off_na = -off_high*1e9
if -off_low*1e9 gt cmp_off_na
  let cmp_off_na = -off_low*1e9
end

* settled when both halves agree within 5 percent
let drift_high = abs(off_high - off_early_high)/abs(off_high)
let drift_low = abs(off_low - off_early_low)/abs(off_low)
let cmp_off_settled = (missing eq 0) * (drift_high lt 0.05) * (drift_low lt 0.05)

* switching point of the ramped comparator, from the first high decision after the ramp
* starts, against the VTH source
* The edge before it decided low, so the point lies between the inputs at the two edges.
let ramp_low = 1e99
let ramp_time = 1e99
meas tran ramp_low max v(dec_ramp) from=190n to=200n
meas tran ramp_time when v(dec_ramp)=$half_supply rise=1 td=200n
let ramp_edge = floor((ramp_time - 45n)/10n)
let edge_time = 45n + ramp_edge*10n - 0.2n
let before_time = edge_time - 10n
let diff_at_edge = 1e99
let diff_before = 1e99
let ramp_diff = v(vdet_ramp) - v(vrefd_ramp)
meas tran diff_at_edge find ramp_diff at=$&edge_time
meas tran diff_before find ramp_diff at=$&before_time
let ramp_missing = (ramp_low gt 1e98) + (ramp_time gt 1e98) + (diff_at_edge gt 1e98) + (diff_before gt 1e98)
let ramp_missing = ramp_missing + (ramp_low gt 0.1*supply_voltage)
let cmp_meas_missing = cmp_meas_missing + ramp_missing
let cmp_switch_mv = ((diff_at_edge + diff_before)/2)*1e3
let cmp_offset_mv = cmp_switch_mv - vth_source*1e3

print cmp_meas_missing dec_high_ok dec_low_ok
print cmp_delay_ps cmp_rise_delay_ps cmp_fall_delay_ps
print cmp_power_uw cmp_off_na cmp_off_settled
print cmp_switch_mv cmp_offset_mv
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
