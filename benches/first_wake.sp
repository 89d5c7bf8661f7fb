Melora first wake after a reset, whole circuit with its controller
* The run starts from the settled end of the first-wake period: supply up, PD and PRE high, the
* coupling capacitors charged to VG. The controller is reset at time zero with enable raised
* during its first-wake count, so that it lowers PRE at the end of the count and PD on the next
* clock, as after any reset with enable pending. Its build (rtl/Makefile) has a short count:
* the state at the end of the count does not depend on the count's length. The wake-up is read
* from PD's fall against the gain settled at the end of the run, and ready must rise after the
* gain is within 1 dB.
* timing and levels
.param flo=2.4e9 alo=0.3 fbb=50e6 abb=0.05
.param trst=20n ten=40n
.param tclk=10n tedge=100p vth=6m
.param asleep=0 vgp=0 vgn=0
* trapezoidal integration, as in the system deck
.option method=trap
* 3000 Newton iterations for each operating-point step: at 100, the default, the run's operating
* point failed gmin and source stepping at ss_cold and ss_hot and fell back to sleep_state's
* 500 us pseudo-transient, 40 percent of the run's CPU time there
.option itl1=3000

VDD VDD 0 {vdd}
.include "$ROOT/benches/stimulus.sp"

* baseband tone from the enable on
BBBP BBPS 0 V = {abb}*sin(2*pi*{fbb}*(time-{ten}))*(time > {ten})
BBBN BBNS 0 V = -{abb}*sin(2*pi*{fbb}*(time-{ten}))*(time > {ten})

* clock and threshold
VCLK CLKS 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK CLKS CLK 50
VVTH VTHS 0 {vth}
RVTH VTHS VTH 1k

* mixer and its loads
.include "$ROOT/circuits/melora.sp"
XDUT VDD 0 BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST melora
XLC VDD OUTP OUTN lc_load
RLOAD OUTP OUTN 100
CATEST ATEST 0 5p

.if (asleep == 1)
* settled end of the first-wake period: PD and PRE high, detector and test pin off
VPD PD 0 {vdd}
VPRE PRE 0 {vdd}
VDE DET_EN 0 0
VTE TEST_EN 0 0
.else
.model melora_ctrl d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/ctrl/melora_ctrl_first_wake.vvp"]
* no detector check in this run
VCHK CHKS 0 0
.include "$ROOT/benches/controller.sp"
* The controller's outputs are low in the operating point and until its first clock edge, at
* 5 ns, applies the reset; until 8 ns, switches hold PD and PRE high against the 50 ohm of the
* cells that drive them.
VHOLD HOLD 0 pwl(0 1 8n 1 8.1n 0)
SHPD VDD PD HOLD 0 sw_hold
SHPRE VDD PRE HOLD 0 sw_hold
.model sw_hold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
.endif

.include "$ROOT/benches/reference_hints.sp"
.include "$ROOT/benches/sleep_state.sp"

.control
* ngspice lowers trtol to 1 in a deck with an XSPICE device; xtrtol keeps the other decks' 7
set xtrtol=7
save v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(pd) v(pre) v(ready)
tran 10p 330n 0 10p
linearize v(outp) v(outn) v(xdut.dp) v(xdut.dn) v(xdut.vg) v(pd) v(pre) v(ready)
let vout = v(outp) - v(outn)
let servo_err = (v(xdut.dp) + v(xdut.dn)) / 2 - v(xdut.vg)
let vg = v(xdut.vg)
set wr_singlescale
set wr_vecnames
wrdata first_wake.dat vout servo_err vg v(pd) v(pre) v(ready)
shell sh "$ROOT/benches/cpu_time.sh"
.endc
.end
