* Melora controller in d_cosim
* The deck defines the build (.model melora_ctrl), the check request on node CHKS, and the
* parameters trst and ten.

VRST RSTS 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
VEN ENS 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
VTM TMS 0 0
RRST RSTS RST_N 50
REN ENS ENABLE 50
RCHK CHKS CHECK 50
RTM TMS TEST_MODE 50
AIN [CLK RST_N ENABLE CHECK TEST_MODE DEC] [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ACTRL [CLK_D RST_N_D ENABLE_D CHECK_D TEST_MODE_D DEC_D] [PD_D PRE_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] melora_ctrl
AOUT [PD_D PRE_D DET_EN_D TEST_EN_D READY_D PASS_D DONE_D] [PD_O PRE_O DET_EN_O TEST_EN_O READY_O PASS_O DONE_O] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
* output resistance of the logic cells that drive the pins
ROPD PD_O PD 50
ROPRE PRE_O PRE 50
RODE DET_EN_O DET_EN 50
ROTE TEST_EN_O TEST_EN 50
RORDY READY_O READY 50
ROPASS PASS_O PASS 50
RODONE DONE_O DONE 50
CPD PD 0 20f
CPRE PRE 0 20f
CDE DET_EN 0 20f
CTE TEST_EN 0 20f
CRDY READY 0 20f
CPASS PASS 0 20f
CDONE DONE 0 20f
