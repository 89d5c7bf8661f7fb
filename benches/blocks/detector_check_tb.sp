Melora detector check block bench

* timing, in seconds
* Clock edges rise at 2 ns plus whole periods. DET_EN rises 0.3 ns after the edge at 12 ns,
* as the controller's flop would raise it, and the edges are counted from that one, so
* edge 8, the first counted decision, falls 80 ns after it.
.param tper=10n tedge=100p tclock=2n tenable=12.3n tstop=252n
.csparam tper={tper}
.csparam tclock={tclock}
.csparam tenable={tenable}
.csparam tstop={tstop}
.csparam supply={vdd}

* threshold, sideband frequencies and quad current
.param vth=6m
.param fupper=2.45g flower=2.35g flo=2.4g
.param iquad=3.5m

* source amplitudes, set by the control block for each level
.param iupper=0 ilower=0 ileak=0 icm2=0 icm4=0

* supplies, one for the detector alone so that its power-down current can be read
vsupply vdd 0 {vdd}
vsupplydet vdd_det 0 {vdd}

* clock from 50 ohm
vclock clock_source 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {tper/2-tedge} {tper})
rclock clock_source clk 50

* detector enable from 50 ohm, held low for the power-down run
.param enable_high={vdd}
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+tedge} {enable_high})
renable enable_source det_en 50

* threshold from 1 kohm
vthreshold th_source 0 {vth}
rthreshold th_source vth 1k

* mixer output: LC load, 100 ohm and the DC current of the quad
xload vdd outp outn lc_load
rload outp outn 100
iquadp outp 0 {iquad}
iquadn outn 0 {iquad}

* both sidebands, and the LO leak of the run without baseband
* The AC magnitude on iupper is for the calibration run only.
iupper outp outn dc 0 ac 1 sin(0 {iupper} {fupper})
ilower outp outn sin(0 {ilower} {flower})
ileak outp outn sin(0 {ileak} {flo})

* common mode of the switching quad at twice and four times the LO
icmp2 vdd outp dc 0 ac 1 sin(0 {icm2} {2*flo})
icmn2 vdd outn dc 0 ac 1 sin(0 {icm2} {2*flo})
icmp4 vdd outp sin(0 {icm4} {4*flo})
icmn4 vdd outn sin(0 {icm4} {4*flo})

* detector and comparator under test
xdet vdd_det 0 outp outn det_en vdet vrefd envelope_detector
xcmp vdd 0 clk det_en vdet vrefd vth dec latch_comparator

* controller input on DEC
xloadp dec_n dec vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xloadn dec_n dec 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cwire dec 0 10f

* reltol is 1e-3 rather than 1e-4, which halves the CPU time; the counts and the flip
* level were the same at both settings at ss_cold.
.option method=gear reltol=1e-3

.control
* Results are moved into the constant plot as text after each run and the run's plot is
* destroyed, so that vectors of one run never shadow those of the next.
save outp outn dec vdet vrefd vsupplydet#branch

* size the sources for the wanted levels on the loaded outputs
echo detector check: calibrating the sources
ac lin 3 2.35g 2.45g
let zdiff = mag(v(outp) - v(outn))
let zlower = zdiff[0]
let zleak = zdiff[1]
let zupper = zdiff[2]
set zlower_text = "$&zlower"
set zleak_text = "$&zleak"
set zupper_text = "$&zupper"
ac lin 1 4.8g 4.8g
let zcommon = mag(v(outp) + v(outn))/2
set zcommon2_text = "$&zcommon"
ac lin 1 9.6g 9.6g
let zcommon = mag(v(outp) + v(outn))/2
set zcommon4_text = "$&zcommon"
destroy all
setplot const
let zlower = $zlower_text
let zupper = $zupper_text
let icm2_amp = 0.44/$zcommon2_text
let icm4_amp = 0.178/$zcommon4_text
let ileak_amp = 0.1m/$zleak_text
echo detector check: |Z| $zlower_text and $zupper_text ohm at the sidebands, $zcommon2_text and $zcommon4_text ohm common mode

* read the detector supply with DET_EN held low and the outputs running at -19 dBm
* The first 20 ns are left out, because the outputs start from rest and the detector
* current takes that long to settle.
let vside = sqrt(200*10^((-19 - 30)/10))
let upper = vside/zupper
let lower = vside/zlower
alterparam iupper = $&upper
alterparam ilower = $&lower
alterparam icm2 = $&icm2_amp
alterparam icm4 = $&icm4_amp
alterparam enable_high = 0
reset
echo detector check: power-down run
tran 10p 60n
let supply_mean = 1e99
meas tran supply_mean avg vsupplydet#branch from=20n to=60n
let missing = supply_mean gt 1e98
set supply_text = "$&supply_mean"
set missing_text = "$&missing"
destroy all
setplot const
let supply_off = $supply_text
let power_down_missing = $missing_text
alterparam enable_high = $&supply

* level plan: no baseband, then 4 dB steps, then 1 dB steps inside the bracket
* Level 1 stands for the run without baseband.
let plan = vector(9)
let plan[0] = 1
let plan[1] = -31
let plan[2] = -27
let plan[3] = -23
let plan[4] = -19
let plan[5] = -15
let planned = 6
let counts = vector(9)
let means = vector(9)
let total_missing = power_down_missing
let settle_ns = 1e99
let ripple_amplitude = 1e99
let vrefd_level = 1e99

let run = 0
while run lt planned
  let level = plan[run]
  let vside = 0
  let leak = ileak_amp
  if level lt 0
    let vside = sqrt(200*10^((level - 30)/10))
    let leak = 0
  end
  let upper = vside/zupper
  let lower = vside/zlower
  alterparam iupper = $&upper
  alterparam ilower = $&lower
  alterparam ileak = $&leak
  alterparam icm2 = $&icm2_amp
  alterparam icm4 = $&icm4_amp
  reset
  echo detector check: run $&run at level $&level dBm
  tran 10p $&tstop
  let diff = v(vdet) - v(vrefd)

  * read DEC 1 ns before edges 9 to 24 after DET_EN, which hold the decisions of edges 8 to 23
  let count = 0
  let missing = 0
  let sample = 0
  while sample lt 16
    let tsample = tclock + (sample + 10)*tper - 1n
    let decision = 1e99
    meas tran decision find v(dec) at=$&tsample
    if decision gt 1e98
      let missing = missing + 1
    end
    if (decision lt 1e98) * (decision gt supply/2)
      let count = count + 1
    end
    let sample = sample + 1
  end

  * mean difference over the sampled decisions
  let diff_mean = 1e99
  let tfirst = tclock + 9*tper
  let tlast = tclock + 24*tper
  meas tran diff_mean avg diff from=$&tfirst to=$&tlast
  let missing = missing + (diff_mean gt 1e98)
  echo level $&level dBm: DEC high on $&count of 16, mean difference $&diff_mean V
  set count_text = "$&count"
  set mean_text = "$&diff_mean"

  * at -19 dBm: settling, 100 MHz ripple, VREFD and the current before DET_EN rises
  * Settled means that every later 10 ns mean lies within 2 percent of the sampled mean.
  set extra_text = "no"
  if level eq -19
    let settled = 1e99
    let window = 0
    while window lt 150
      let tstart = tenable + (window + 20)*1n
      let tend = tstart + tper
      let early = 1e99
      meas tran early avg diff from=$&tstart to=$&tend
      let missing = missing + (early gt 1e98)
      let inside = abs(early - diff_mean) lt 0.02*abs(diff_mean)
      if (inside eq 0)
        let settled = 1e99
      end
      if (inside eq 1) * (settled gt 1e98)
        let settled = window + 20 + 5
      end
      let window = window + 1
    end
    let tripple = tlast - 5*tper
    let diff_cos = diff*cos(2*pi*1e8*time)
    let diff_sin = diff*sin(2*pi*1e8*time)
    let ripple_cos = 1e99
    let ripple_sin = 1e99
    meas tran ripple_cos integ diff_cos from=$&tripple to=$&tlast
    meas tran ripple_sin integ diff_sin from=$&tripple to=$&tlast
    let ripple = sqrt(ripple_cos^2 + ripple_sin^2)*2/(5*tper)
    let vrefd_mean = 1e99
    meas tran vrefd_mean avg v(vrefd) from=$&tfirst to=$&tlast
    let missing = missing + (ripple_cos gt 1e98) + (ripple_sin gt 1e98) + (vrefd_mean gt 1e98)
    set settled_text = "$&settled"
    set ripple_text = "$&ripple"
    set vrefd_text = "$&vrefd_mean"
    set extra_text = "yes"
  end
  set missing_text = "$&missing"
  destroy all
  setplot const
  let counts[run] = $count_text
  let means[run] = $mean_text
  let total_missing = total_missing + $missing_text
  if "$extra_text" eq "yes"
    let settle_ns = $settled_text
    let ripple_amplitude = $ripple_text
    let vrefd_level = $vrefd_text
  end

  * add the 1 dB steps once the 4 dB steps are done
  if run eq 5
    let bracket = 0
    let step = 1
    while step lt 5
      if (counts[step] lt 14) * (counts[step + 1] ge 14)
        let bracket = plan[step]
      end
      let step = step + 1
    end
    if bracket lt 0
      let plan[6] = bracket + 1
      let plan[7] = bracket + 2
      let plan[8] = bracket + 3
      let planned = 9
    end
  end
  let run = run + 1
end

* flip level: the lowest passing level above the highest failing one
let highest_fail = -100
let run = 1
while run lt planned
  if (counts[run] lt 14) * (plan[run] gt highest_fail)
    let highest_fail = plan[run]
  end
  let run = run + 1
end
let flip_level_dbm = 1e99
let run = 1
while run lt planned
  if (counts[run] ge 14) * (plan[run] gt highest_fail) * (plan[run] lt flip_level_dbm)
    let flip_level_dbm = plan[run]
  end
  let run = run + 1
end

* figures
let det_check_missing = total_missing
let off_count = counts[0]
let off_pass = counts[0] ge 14
let det_diff_off_mv = means[0]*1e3
let det_diff_m19_mv = means[4]*1e3
let det_diff_m15_mv = means[5]*1e3
let det_ratio = means[5]/means[4]
let det_settle_ns = settle_ns
let det_ripple_mv = ripple_amplitude*1e3
let det_vrefd_v = vrefd_level
let det_off_na = -supply_off*1e9
let flip_found = flip_level_dbm lt 1e98
print det_check_missing flip_found flip_level_dbm off_count off_pass
print det_diff_m19_mv det_diff_m15_mv det_diff_off_mv det_ratio
print det_settle_ns det_ripple_mv det_vrefd_v det_off_na
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
