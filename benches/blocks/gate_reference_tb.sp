Gate reference block bench

* bench levels, changed between runs
.param vdd_start = {vdd}
.param pre_start = 0
.param pre_level = 0
.param istep = 0

* timing
* The measurements repeat these times as numbers, because meas in a control block takes no
* parameters. With PRE low, VG is loaded by 1 uA sourced from 100 us and by 0.1 uA sunk from
* 200 us, which stays while the reference is stepped at 400 us. With PRE high, the
* reference is stepped at 20 us and VG is loaded by 0.3 mA sourced from 60 us, 0.1 mA sunk
* from 120 us and 0.3 mA sunk from 180 us. PRE rises at 20 us in the precharge run.
.param tramp = 20n
.param tpre = 20u
.param tedge = 100p
.param tstep = 400u
.param tload = 100u
.param source_load = 1u
.param sink_load = -0.1u
.param sink_load_high = -0.1u

* supply, from vdd_start to vdd in 20 ns
vsupply vdd 0 pwl(0 {vdd_start} {tramp} {vdd})

* PRE from 50 ohm with 100 ps edges
vpre pre_source 0 pwl(0 {pre_start} {tpre} {pre_start} {tpre+tedge} {pre_level})
rpre pre_source pre 50

* pair unit at 375 uA, whose VGS is the target less 30 mV
im1 0 dm1 375u
xm1 dm1 dm1 0 0 sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u

xdut vdd 0 pre vg vg gate_reference

* keepers, about 12 kohm each
xkeepp vg bbp 0 rhigh w=0.5u l=4.4u b=0
xkeepn vg bbn 0 rhigh w=0.5u l=4.4u b=0

* precharge switches across the keepers, about 100 ohm each with PRE high
xswitchp vg pre bbp 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.45p ad=1.45p ps=11.2u pd=11.2u
xswitchn vg pre bbn 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.45p ad=1.45p ps=11.2u pd=11.2u

* pair gates, 8 pF each, and the off-chip coupling capacitors from 50 ohm sources
xgatep bbp 0 cap_cmim w=73u l=73u
xgaten bbn 0 cap_cmim w=73u l=73u
ccouplep bbp sourcep 100n
rsourcep sourcep 0 50
ccouplen bbn sourcen 100n
rsourcen sourcen 0 50

* gates of the other amplifiers and wire
xgates vg 0 cap_cmim w=25.8u l=25.8u
cwire vg 0 50f

* leakage and precharge loads, positive when the buffer sources
iload vg 0 pwl(0 0 {tload} 0 {tload+1n} {source_load} {2*tload} {source_load}
+ {2*tload+1n} {sink_load} {3*tload} {sink_load} {3*tload+1n} {sink_load_high})

* small step into the node that sets VG
istepref 0 xdut.vref pwl(0 0 {tstep} 0 {tstep+1n} {istep})

.option method=gear reltol=1e-4

* start each operating point near the running state
* At ss and -40 C the solver often fails from zero and falls back to a short transient op,
* which leaves the 100 nF capacitors and the reference unsettled. The hints are loose, the
* start-up circuit decides the state, and the start-up runs set them all to 0 V, because
* ngspice applies them as initial values under uic.
.param hint_vg = 0.4
.param hint_nd = 0.25
.param hint_pb = {vdd-0.45}
.param hint_drive = {vdd-0.3}
.param hint_mirror = {vdd-0.45}
.param hint_tail = 0.3
.nodeset v(vg)={hint_vg} v(bbp)={hint_vg} v(bbn)={hint_vg} v(xdut.vref)={hint_vg}
.nodeset v(xdut.nd)={hint_nd} v(xdut.pb)={hint_pb} v(xdut.kick)=0
.nodeset v(xdut.drive)={hint_drive} v(xdut.mirror)={hint_mirror} v(xdut.tail)={hint_tail}

.control
save vg vdd bbp dm1 xdut.vref xdut.nd xdut.pb xdut.drive xdut.mirror xdut.tail vsupply#branch

* solve the operating point with PRE low and no load
* Where Newton fails (ss, -40 C), the fallback is a 10 ms pseudo-transient in 100 ns steps;
* ngspice's default of 1 us stopped with its time step too small at ss_cold_bcs, 500 us left
* the reference drawing 46 uA on average over the next 80 us there, and 3 ms left the 100 nF
* coupling capacitors charging through the 12 kohm keepers (1.2 ms), so that the buffer read
* 6.8 uA of supply in the idle-current window of step 2.
echo step 1 of 5: operating point
optran 0 0 0 100n 10m 0
op

* start the later operating points from this one, and solve again where VG is not on VREF
* At the fast corners the fallback ended with VG 22 to 48 mV above VREF: VG overshot while the
* 100 nF capacitors charged, and with PRE low the buffer sinks only 0.08 to 0.25 uA. Newton
* started from the fallback's end finds the settled point there. Where VG already follows VREF
* the point is kept, because at ss_cold_bcs the second solve fails (time step too small in the
* start-up stack) from the first one's end. The loop makes at most two more solves.
repeat 2
  let hint_vg = v(vg)
  let hint_nd = v(xdut.nd)
  let hint_pb = v(xdut.pb)
  let hint_drive = v(xdut.drive)
  let hint_mirror = v(xdut.mirror)
  let hint_tail = v(xdut.tail)
  alterparam hint_vg = $&hint_vg
  alterparam hint_nd = $&hint_nd
  alterparam hint_pb = $&hint_pb
  alterparam hint_drive = $&hint_drive
  alterparam hint_mirror = $&hint_mirror
  alterparam hint_tail = $&hint_tail
  let vg_gap = abs(v(vg) - v(xdut.vref))
  if vg_gap le 0.01
    break
  end
  echo VG is $&vg_gap V from VREF, solved again
  reset
  op
end

let vg_op = v(vg)
let vg_minus_vgs_m1_mv = (v(vg) - v(dm1)) * 1e3
let vref_op = v(xdut.vref)
let vg_op_running = v(vg) gt 0.2
let vdd_level = v(vdd)
set vg_op = $&vg_op
set vref_op = $&vref_op
set vdd_level = $&vdd_level
set vg_minus_vgs_m1_mv = $&vg_minus_vgs_m1_mv
set vg_op_running = $&vg_op_running

* load VG and step the reference with PRE low
echo step 2 of 5: idle current, load regulation and reference step, PRE low
alterparam istep = 0.3n
reset
tran 100n 700u
let supply_current = 1e99
let idle = 1e99
let sourcing = 1e99
let sinking = 1e99
let before = 1e99
let peak = 1e99
let final = 1e99
meas tran supply_current avg vsupply#branch from=20u to=100u
meas tran idle avg v(vg) from=80u to=100u
meas tran sourcing avg v(vg) from=180u to=200u
meas tran sinking avg v(vg) from=280u to=300u
meas tran before avg v(vg) from=380u to=400u
meas tran peak max v(vg) from=400u to=700u
meas tran final avg v(vg) from=680u to=700u
let failed = (supply_current gt 1e98) + (idle gt 1e98) + (sourcing gt 1e98) + (sinking gt 1e98)
let failed = failed + (before gt 1e98) + (peak gt 1e98) + (final gt 1e98)
let idd_ua = -supply_current * 1e6
let load_reg_source_mv = abs(sourcing - idle) * 1e3
let load_reg_sink_mv = abs(sinking - idle) * 1e3
let vg_step_low_mv = (final - before) * 1e3
let overshoot = (peak - final) / (final - before)
let vg_overshoot_low_pct = overshoot * 100
set failed_low = $&failed
set idd_ua = $&idd_ua
set load_reg_source_mv = $&load_reg_source_mv
set load_reg_sink_mv = $&load_reg_sink_mv
set vg_step_low_mv = $&vg_step_low_mv
set overshoot_low = $&overshoot
set vg_overshoot_low_pct = $&vg_overshoot_low_pct

* step the reference and load VG with PRE high
echo step 3 of 5: reference step and drive, PRE high
alterparam pre_start = $vdd_level
alterparam pre_level = $vdd_level
alterparam tstep = 20u
alterparam tload = 60u
alterparam source_load = 0.3m
alterparam sink_load = -0.1m
alterparam sink_load_high = -0.3m
reset
tran 10n 240u
let before = 1e99
let peak = 1e99
let final = 1e99
let sourcing = 1e99
let sinking = 1e99
let sinking_high = 1e99
meas tran before avg v(vg) from=18u to=20u
meas tran peak max v(vg) from=20u to=60u
meas tran final avg v(vg) from=55u to=60u
meas tran sourcing avg v(vg) from=110u to=120u
meas tran sinking avg v(vg) from=170u to=180u
meas tran sinking_high avg v(vg) from=230u to=240u
let failed = (before gt 1e98) + (peak gt 1e98) + (final gt 1e98)
let failed = failed + (sourcing gt 1e98) + (sinking gt 1e98) + (sinking_high gt 1e98)
let vg_pre = before
let vg_pre_error_mv = (before - $vg_op) * 1e3
let pre_source_0p3ma_mv = abs(sourcing - final) * 1e3
let pre_sink_0p1ma_mv = abs(sinking - final) * 1e3
let pre_sink_0p3ma_mv = abs(sinking_high - final) * 1e3
let vg_step_high_mv = (final - before) * 1e3
let overshoot = (peak - final) / (final - before)
let vg_overshoot_high_pct = overshoot * 100
set failed_high = $&failed
set vg_pre = $&vg_pre
set vg_pre_error_mv = $&vg_pre_error_mv
set pre_source_0p3ma_mv = $&pre_source_0p3ma_mv
set pre_sink_0p1ma_mv = $&pre_sink_0p1ma_mv
set pre_sink_0p3ma_mv = $&pre_sink_0p3ma_mv
set vg_step_high_mv = $&vg_step_high_mv
set overshoot_high = $&overshoot
set vg_overshoot_high_pct = $&vg_overshoot_high_pct

* ramp the supply from 0 V with every node at 0 V and PRE low
* With PRE low the running output alone charges the 100 nF capacitors through the keepers, which
* takes about 21 ms at ss_hot, so the record is 40 ms.
echo step 4 of 5: start-up from a supply ramp
alterparam pre_start = 0
alterparam pre_level = 0
alterparam istep = 0
alterparam source_load = 0
alterparam sink_load = 0
alterparam sink_load_high = 0
alterparam vdd_start = 0
alterparam hint_vg = 0
alterparam hint_nd = 0
alterparam hint_pb = 0
alterparam hint_drive = 0
alterparam hint_mirror = 0
alterparam hint_tail = 0
reset
tran 200n 40m uic
let vg_error = abs(v(vg) - $vg_op) / $vg_op
let vref_error = abs(v(xdut.vref) - $vref_op) / $vref_op
let last_exit = 1e99
let vref_exit = 1e99
let vg_end = 1e99
meas tran last_exit when vg_error=0.01 cross=last
meas tran vref_exit when vref_error=0.01 cross=last
meas tran vg_end avg v(vg) from=39.9m to=40m
let failed = (last_exit gt 1e98) + (vref_exit gt 1e98) + (vg_end gt 1e98)
let startup_us = (last_exit - 20n) * 1e6
let vref_startup_us = (vref_exit - 20n) * 1e6
let vg_startup_pct = abs(vg_end - $vg_op) / $vg_op * 100
set failed_startup = $&failed
set startup_us = $&startup_us
set vref_startup_us = $&vref_startup_us
set vg_startup_pct = $&vg_startup_pct

* raise PRE after power-up with the coupling capacitors at 0 V
echo step 5 of 5: precharge from 0 V
alterparam pre_level = $vdd_level
reset
tran 200n 1.5m uic
let charge_error = $vg_pre - v(bbp)
let charged = 1e99
meas tran charged when charge_error=1m cross=last
let failed = charged gt 1e98
let precharge_ms = (charged - 20u) * 1e3
set failed_precharge = $&failed
set precharge_ms = $&precharge_ms

* phase margin by the second-order relation; with no overshoot, the figure at zeta = 1
let overshoot_low = $overshoot_low
let overshoot_high = $overshoot_high
let zeta_low = 1
if overshoot_low gt 1e-4
  let zeta_low = -ln(overshoot_low) / sqrt(pi^2 + ln(overshoot_low)^2)
end
let zeta_high = 1
if overshoot_high gt 1e-4
  let zeta_high = -ln(overshoot_high) / sqrt(pi^2 + ln(overshoot_high)^2)
end
let vg_pm_low_deg = atan(2 * zeta_low / sqrt(sqrt(1 + 4 * zeta_low^4) - 2 * zeta_low^2)) * 180 / pi
let vg_pm_high_deg = atan(2 * zeta_high / sqrt(sqrt(1 + 4 * zeta_high^4) - 2 * zeta_high^2)) * 180 / pi
let vg_pm_deg = min(vg_pm_low_deg, vg_pm_high_deg)

* replace the figures by ones that cannot pass when a measure failed
let failed_measures = $failed_low + $failed_high + $failed_startup + $failed_precharge
let idd_ua = $idd_ua
let load_reg_source_mv = $load_reg_source_mv
let load_reg_sink_mv = $load_reg_sink_mv
let startup_us = $startup_us
let vg_startup_pct = $vg_startup_pct
let precharge_ms = $precharge_ms
if $failed_low gt 0
  let idd_ua = 1e6
  let load_reg_source_mv = 1e6
  let load_reg_sink_mv = 1e6
end
if $failed_low + $failed_high gt 0
  let vg_pm_deg = -1
end
if $failed_startup gt 0
  let startup_us = 1e6
  let vg_startup_pct = 1e6
end
if $failed_precharge + $failed_high gt 0
  let precharge_ms = 1e6
end

* print the figures
echo vg_v = $vg_op
echo vg_minus_vgs_m1_mv = $vg_minus_vgs_m1_mv
echo vref_v = $vref_op
echo vg_op_running = $vg_op_running
echo idd_ua = $&idd_ua
echo load_reg_source_mv = $&load_reg_source_mv
echo load_reg_sink_mv = $&load_reg_sink_mv
echo vg_pre_v = $vg_pre
echo vg_pre_error_mv = $vg_pre_error_mv
echo pre_source_0p3ma_mv = $pre_source_0p3ma_mv
echo pre_sink_0p1ma_mv = $pre_sink_0p1ma_mv
echo pre_sink_0p3ma_mv = $pre_sink_0p3ma_mv
echo precharge_ms = $&precharge_ms
echo vg_step_low_mv = $vg_step_low_mv
echo vg_overshoot_low_pct = $vg_overshoot_low_pct
echo vg_pm_low_deg = $&vg_pm_low_deg
echo vg_step_high_mv = $vg_step_high_mv
echo vg_overshoot_high_pct = $vg_overshoot_high_pct
echo vg_pm_high_deg = $&vg_pm_high_deg
echo vg_pm_deg = $&vg_pm_deg
echo vref_startup_us = $vref_startup_us
echo startup_us = $&startup_us
echo vg_startup_pct = $&vg_startup_pct
echo failed_measures = $&failed_measures
shell sh "$ROOT/benches/cpu_time.sh"
.endc

.end
