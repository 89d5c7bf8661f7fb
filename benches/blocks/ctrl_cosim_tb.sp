Controller co-simulation in d_cosim

* timing
.param tclk=10n tedge=100p tbridge=20p tcosim=50p
.param rsource=50 cload=20f
.csparam vdd_half={vdd/2}

* clock and reset, rising edges at 5 ns + k x 10 ns
vclk clk_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
vrst rst_src 0 pwl(0 0 22n 0 22.1n {vdd})

* mixer on at 43 ns, off at 950 ns
venable enable_src 0 pwl(0 0 43n 0 43.1n {vdd} 950n {vdd} 950.1n 0)

* first check requested before ready, second at 600 ns
vcheck check_src 0 pwl(0 0 100n 0 100.1n {vdd} 520n {vdd} 520.1n 0
+ 600n 0 600.1n {vdd} 860n {vdd} 860.1n 0)

* test mode from 900 ns, through the power-down at 950 ns
vtest test_src 0 pwl(0 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0)

* Move dec 350 ps after each rising edge, as the comparator's latch does.
* The first check sees every decision high. The second check samples the
* decisions of edges 68 to 83 and sees 13 of them high, with lows on the
* first, eighth and last and highs just outside, so that a window slipped
* by one clock would count 14 and pass.
vdec dec_src 0 pwl(0 0 255.35n 0 255.45n {vdd} 505.35n {vdd} 505.45n 0
+ 615.35n 0 615.45n {vdd}
+ 685.35n {vdd} 685.45n 0 695.35n 0 695.45n {vdd}
+ 755.35n {vdd} 755.45n 0 765.35n 0 765.45n {vdd}
+ 835.35n {vdd} 835.45n 0 845.35n 0 845.45n {vdd} 855.35n {vdd} 855.45n 0)

* source impedance and pin loads
rclk clk_src clk {rsource}
rrst rst_src rst_n {rsource}
renable enable_src enable {rsource}
rcheck check_src check {rsource}
rtest test_src test_mode {rsource}
rdec dec_src dec {rsource}
cclk clk 0 {cload}
crst rst_n 0 {cload}
cenable enable 0 {cload}
ccheck check 0 {cload}
ctest test_mode 0 {cload}
cdec dec 0 {cload}

* Give the input bridges one threshold. A band between in_low and in_high
* reads as x, and 0 to x and x to 1 would each clock the controller.
aclk [clk rst_n enable check test_mode dec]
+ [clk_d rst_n_d enable_d check_d test_mode_d dec_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={tbridge} fall_delay={tbridge})

* controller, ports in declaration order, inputs then outputs
actrl [clk_d rst_n_d enable_d check_d test_mode_d dec_d]
+ [pd_d pre_d det_en_d test_en_d ready_d pass_d done_d] melora_ctrl
.model melora_ctrl d_cosim simulation="ivlng" delay={tcosim}
+ sim_args=["$ROOT/build/ctrl/melora_ctrl.vvp"]

* output bridges and the analog pins they drive
aout [pd_d pre_d det_en_d test_en_d ready_d pass_d done_d]
+ [pd pre det_en test_en ready pass done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={tedge} t_fall={tedge})
cpd pd 0 {cload}
cpre pre 0 {cload}
cdet det_en 0 {cload}
ctesten test_en 0 {cload}
cready ready 0 {cload}
cpass pass 0 {cload}
cdone done 0 {cload}

.control
save enable pd pre det_en test_en ready pass done
tran 10p 1020n 0 100p

* check that the controller loaded and left reset
let pd_reset = -1
let pd_ready = -1
let pre_ready = -1
meas tran pd_reset find v(pd) at=20n
meas tran pd_ready find v(pd) at=250n
meas tran pre_ready find v(pre) at=250n

* The deck starts from the settled sleep state, so the build must skip the
* first-wake count and hold pre low.
if pd_reset gt 1.8 * vdd_half and pre_ready gt vdd_half
  echo "ERROR: pre is not low after reset; build the controller with make -C rtl cosim"
  echo ready_delay_ns = -1
  echo pass_flag = -1
  echo det_en_ok = -1
  echo pre_ok = -1
  quit 1
end

if pd_reset lt 1.8 * vdd_half or pd_ready gt 0.2 * vdd_half
  echo "ERROR: the controller did not run in d_cosim (pd in reset and after wake-up)"
  echo ready_delay_ns = -1
  echo pass_flag = -1
  echo det_en_ok = -1
  echo pre_ok = -1
  quit 1
end

* wake-up
let enable_rise = -1
let ready_rise = -1
meas tran enable_rise when v(enable)=$&vdd_half rise=1
meas tran ready_rise when v(ready)=$&vdd_half rise=1

* first check, 16 of 16 high
let det_rise = -1
let done_rise = -1
meas tran det_rise when v(det_en)=$&vdd_half rise=1
meas tran done_rise when v(done)=$&vdd_half rise=1
let pass_first = -1
meas tran pass_first find v(pass) at=510n

* second check, 13 of 16 high
let done_second = -1
let pass_second = -1
meas tran done_second find v(done) at=850n
meas tran pass_second find v(pass) at=850n

* test mode and the power-down under it
let test_on = -1
let det_test = -1
meas tran test_on find v(test_en) at=940n
meas tran det_test find v(det_en) at=940n
let det_fall = -1
let pd_rise = -1
meas tran det_fall when v(det_en)=$&vdd_half fall=last
meas tran pd_rise when v(pd)=$&vdd_half rise=last

* fail if any measurement missed
let missed = (enable_rise lt 0) + (ready_rise lt 0) + (det_rise lt 0) + (done_rise lt 0)
let missed = missed + (pass_first lt 0) + (done_second lt 0) + (pass_second lt 0)
let missed = missed + (test_on lt 0) + (det_test lt 0) + (det_fall lt 0) + (pd_rise lt 0)
if missed gt 0
  echo "ERROR: $&missed measurements failed"
  quit 1
end

* figures
let ready_delay_ns = (ready_rise - enable_rise) * 1e9
let check_wait_ns = (det_rise - ready_rise) * 1e9
let check_ns = (done_rise - det_rise) * 1e9
let pass_flag = pass_first gt vdd_half
let reject_ok = (done_second gt vdd_half) and (pass_second lt vdd_half)
let test_en_ok = (test_on gt vdd_half) and (det_test gt vdd_half)
let pd_after_det_ns = (pd_rise - det_fall) * 1e9
let overlap = (v(det_en) gt vdd_half) and (v(pd) gt vdd_half)
let det_en_ok = vecmax(overlap) lt 0.5
let pre_ok = vecmax(v(pre)) lt vdd_half
echo ready_delay_ns = $&ready_delay_ns
echo check_wait_ns = $&check_wait_ns
echo check_ns = $&check_ns
echo pass_flag = $&pass_flag
echo reject_ok = $&reject_ok
echo test_en_ok = $&test_en_ok
echo pd_after_det_ns = $&pd_after_det_ns
echo det_en_ok = $&det_en_ok
echo pre_ok = $&pre_ok
rusage time
.endc

.end
