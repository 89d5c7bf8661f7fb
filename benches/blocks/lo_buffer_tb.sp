LO buffer block bench

* bench levels, changed between runs
.param pd_start = 0
.param vlob_start = 0.7
.param drivep_start = {vdd/2}
.param driven_start = {vdd/2}

* supply
vsupply vdd 0 {vdd}

* LO from 50 ohm per side
vlop lop_source 0 sin(0 0.3 2.4g 0 0 0)
rlop lop_source lop 50
vlon lon_source 0 sin(0 0.3 2.4g 0 0 180)
rlon lon_source lon 50

* power-down from the controller, released at 3.33 ns when it starts high
vpd pd_source 0 pwl(0 {pd_start} 3.3333n {pd_start} 3.4333n 0)
rpd pd_source pd 200

* quad gate bias, low in power-down as the servo holds it
vlob vlob_source 0 pwl(0 {vlob_start} 3.3333n {vlob_start} 3.4333n 0.7)
rlob vlob_source vlob 1k

* quad side nodes
vquadsource quad_source 0 0.45
vquaddrain quad_drain 0 1.0

xdut vdd 0 lop lon pd vlob gp gn lo_buffer

* quad switches, two per gate
.subckt quad_switch drain gate source
x1 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x2 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x3 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x4 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x5 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x6 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x7 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
x8 drain gate source 0 sg13_lv_nmos w=12u l=0.5u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
.ends quad_switch
xswitch5 quad_drain gp quad_source quad_switch
xswitch8 quad_drain gp quad_source quad_switch
xswitch6 quad_drain gn quad_source quad_switch
xswitch7 quad_drain gn quad_source quad_switch

* estimated wire to the quad
cwirep gp 0 30f
cwiren gn 0 30f

.option method=gear reltol=1e-4

* start the coupling capacitors at the running level of the drivers
* The gate bias settles with a time constant of about 30 ns here, so a run from the
* operating point of the static chain would spend several of those before GP could be read.
.ic v(xdut.drivep)={drivep_start} v(xdut.driven)={driven_start}

.control
save vdd gp gn xdut.drivep xdut.driven vsupply#branch

* find the running level of the drivers
echo run 1 of 3: driver levels
tran 2p 6.6667n
rusage time

* preset every measure so that one that fails stays visible
let supply_voltage = 1e99
let drivep_level = 1e99
let driven_level = 1e99

* measure the last four LO periods
meas tran supply_voltage avg v(vdd) from=5n to=6.6667n
meas tran drivep_level avg v(xdut.drivep) from=5n to=6.6667n
meas tran driven_level avg v(xdut.driven) from=5n to=6.6667n

* carry a failed level into the running figures
let level_failed = (supply_voltage gt 1e98) + (drivep_level gt 1e98) + (driven_level gt 1e98)
if level_failed gt 0
  let supply_voltage = 0
  let drivep_level = 0
  let driven_level = 0
end
set supply_level = $&supply_voltage
set level_failed = $&level_failed
alterparam drivep_start = $&drivep_level
alterparam driven_start = $&driven_level
reset

* run with the capacitors preset and PD low
echo run 2 of 3: LO running
tran 2p 10n
rusage time

* preset the measures of this run
let supply_current = 1e99
let gp_mean = 1e99
let gn_mean = 1e99
let gp_max = 1e99
let gp_min = 1e99
let drive_max = 1e99
let drive_min = 1e99
let gp_mean_early = 1e99
let gp_mean_late = 1e99
let gp_rise = 1e99
let gp_rise_later = 1e99
let gp_fall = 1e99
let gn_rise = 1e99
let gn_fall = 1e99

* measure twelve LO periods
meas tran supply_current avg vsupply#branch from=5n to=10n
meas tran gp_mean avg v(gp) from=5n to=10n
meas tran gn_mean avg v(gn) from=5n to=10n
meas tran gp_max max v(gp) from=5n to=10n
meas tran gp_min min v(gp) from=5n to=10n
meas tran drive_max max v(xdut.drivep) from=5n to=10n
meas tran drive_min min v(xdut.drivep) from=5n to=10n
meas tran gp_mean_early avg v(gp) from=5n to=7.5n
meas tran gp_mean_late avg v(gp) from=7.5n to=10n

* find crossings about each mean
let gp_centered = v(gp) - gp_mean
let gn_centered = v(gn) - gn_mean
meas tran gp_rise when gp_centered=0 rise=1 from=5n
meas tran gp_rise_later when gp_centered=0 rise=11 from=5n
meas tran gp_fall when gp_centered=0 fall=1 from=5n
meas tran gn_rise when gn_centered=0 rise=1 from=5n
meas tran gn_fall when gn_centered=0 fall=1 from=5n

* count the measures that did not run
let running_failed = $level_failed
let running_failed = running_failed + (supply_current gt 1e98) + (gp_mean gt 1e98) + (gn_mean gt 1e98)
let running_failed = running_failed + (gp_max gt 1e98) + (gp_min gt 1e98)
let running_failed = running_failed + (drive_max gt 1e98) + (drive_min gt 1e98)
let running_failed = running_failed + (gp_mean_early gt 1e98) + (gp_mean_late gt 1e98)
let running_failed = running_failed + (gp_rise gt 1e98) + (gp_rise_later gt 1e98) + (gp_fall gt 1e98)
let running_failed = running_failed + (gn_rise gt 1e98) + (gn_fall gt 1e98)

* derive the running figures
let period = (gp_rise_later - gp_rise) / 10
let high_time = gp_fall - gp_rise
if high_time lt 0
  let high_time = high_time + period
end
let rise_delay = gn_rise - gp_rise
if rise_delay lt 0
  let rise_delay = rise_delay + period
end
let fall_delay = gn_fall - gp_fall
if fall_delay lt 0
  let fall_delay = fall_delay + period
end
let rise_error = abs(rise_delay / period * 360 - 180)
let fall_error = abs(fall_delay / period * 360 - 180)
let lo_supply_mw = -supply_current * $supply_level * 1e3
let gate_swing_v = gp_max - gp_min
let gate_dc_v = gp_mean
let gate_dc_drift_mv = abs(gp_mean_late - gp_mean_early) * 1e3
let coupling_ratio = gate_swing_v / (drive_max - drive_min)
let phase_error_deg = max(rise_error, fall_error)
let duty_pct = high_time / period * 100

* replace the figures by ones that cannot pass when a measure failed
if running_failed gt 0
  let lo_supply_mw = 1e6
  let gate_swing_v = -1
  let gate_dc_v = -1
  let gate_dc_drift_mv = 1e6
  let coupling_ratio = -1
  let phase_error_deg = 1e6
  let duty_pct = -1
end

* keep the running figures for the end of the deck
set running_failed = $&running_failed
set lo_supply_mw = $&lo_supply_mw
set gate_swing_v = $&gate_swing_v
set gate_dc_v = $&gate_dc_v
set gate_dc_drift_mv = $&gate_dc_drift_mv
set coupling_ratio = $&coupling_ratio
set phase_error_deg = $&phase_error_deg
set duty_pct = $&duty_pct

* start in power-down with the drivers low and release PD
echo run 3 of 3: power-down and release
alterparam pd_start = $supply_level
alterparam vlob_start = 0
alterparam drivep_start = 0
alterparam driven_start = 0
reset
tran 2p 13.3333n
rusage time

* preset the measures of this run
let pd_current = 1e99
let wake_max = 1e99
let wake_min = 1e99

* measure five LO periods before the release, and the four that end 10 ns after it
meas tran pd_current avg vsupply#branch from=1.25n to=3.3333n
meas tran wake_max max v(gp) from=11.6667n to=13.3333n
meas tran wake_min min v(gp) from=11.6667n to=13.3333n

* derive the power-down figures
let pd_failed = $level_failed + (pd_current gt 1e98) + (wake_max gt 1e98) + (wake_min gt 1e98)
let lo_pd_ua = -pd_current * 1e6
let wake_swing_v = wake_max - wake_min
if pd_failed gt 0
  let lo_pd_ua = 1e6
  let wake_swing_v = -1
end

* print the figures
let failed_measures = $running_failed + pd_failed
echo lo_supply_mw = $lo_supply_mw
echo gate_swing_v = $gate_swing_v
echo gate_dc_v = $gate_dc_v
echo gate_dc_drift_mv = $gate_dc_drift_mv
echo coupling_ratio = $coupling_ratio
echo phase_error_deg = $phase_error_deg
echo duty_pct = $duty_pct
echo lo_pd_ua = $&lo_pd_ua
echo wake_swing_v = $&wake_swing_v
echo failed_measures = $&failed_measures
.endc

.end
