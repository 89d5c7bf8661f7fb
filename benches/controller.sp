* Melora controller in d_cosim

* The controller is built with no first-wake count, because this run starts from the settled
* sleep state that the count exists to reach.
VRST RSTS 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
VEN ENS 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
* the check is requested at tcheck, released at tbboff and requested again at tcheck2
VCHK CHKS 0 pwl(0 0 {tcheck} 0 {tcheck+tedge} {vdd} {tbboff} {vdd} {tbboff+tedge} 0 {tcheck2} 0
+ {tcheck2+tedge} {vdd})
VTM TMS 0 0
RRST RSTS RST_N 50
REN ENS ENABLE 50
RCHK CHKS CHECK 50
RTM TMS TEST_MODE 50
AIN [CLK RST_N ENABLE CHECK TEST_MODE DEC] [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ACTRL [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] [PD_D PRE_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] melora_ctrl
.model melora_ctrl d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/ctrl/melora_ctrl.vvp"]
AOUT [PD_D PRE_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] [PD PRE DET_EN TEST_EN READY PASS DONE] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
CPD PD 0 20f
CPRE PRE 0 20f
CDE DET_EN 0 20f
CTE TEST_EN 0 20f
CRDY READY 0 20f
CPASS PASS 0 20f
CDONE DONE 0 20f
