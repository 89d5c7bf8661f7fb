* Melora sleep-state start
* The deck defines asleep, vgp and vgn; its own sources set the sleep state when asleep is 1
* (decks that start in power-down need no change for it).

* coupling capacitors precharged to the solved sleep gate voltages
* The switches are closed only at time zero, so they hold the gates in the run's operating
* point, also where ngspice falls back to its pseudo-transient (which ignores .ic), and are
* open from the first picosecond. Open, 1 Tohm across a few millivolts carries under 1e-14 A.
.param precharge=0
VPCC PCC 0 pwl(0 {precharge} 1p 0)
VPCP PCP 0 {vgp}
VPCN PCN 0 {vgn}
SPCP PCP BBP PCC 0 sw_precharge
SPCN PCN BBN PCC 0 sw_precharge
.model sw_precharge sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.control
* operating points, with a pseudo-transient as the last fallback
* At ss and -40 C Newton's method fails from some starts and not from others. optran's first
* three flags are 0 here, yet the decks' run logs show dynamic gmin, true gmin and source
* stepping still tried, most operating points found by dynamic gmin stepping, and only then the
* fallback: a 500 us pseudo-transient in 100 ns steps, which covers the gate reference's start-up
* there (about 180 us in the powerup deck); longer steps hit the same non-convergence as Newton.
optran 0 0 0 100n 500u 0

* solve the sleep state with the coupling capacitors at 1 nF
* The capacitors carry no current in the solution, so their value does not change it; at
* 100 nF the keepers would take milliseconds of pseudo-transient to charge them. At 1 fF the
* earlier buffer, whose tail PRE raised, ended the pseudo-transient at 0.32 V in the powerup
* deck, unsettled.
alterparam asleep=1
alterparam cbb=1n
reset
save v(bbp) v(bbn)
op
let sleep_gp = v(bbp)
let sleep_gn = v(bbn)
echo sleep_gate_v = $&sleep_gp

* stop on a collapsed solution
if sleep_gp lt 0.2
  echo "ERROR: the sleep state solved with the gates at $&sleep_gp V"
  quit 1
end

* run with the bench capacitors, precharged to the solved gate voltages
alterparam asleep=0
alterparam cbb=100n
alterparam vgp=$&sleep_gp
alterparam vgn=$&sleep_gn
alterparam precharge=1
* Where gmin and source stepping fail on this second solve, as the run log shows, the fallback
* pseudo-transient takes 10 ns steps: with 100 ns steps it stopped on a time step too small in
* one ss_cold mismatch sample of the transfer deck (make mismatch-transfer), where 10 ns steps
* solved it.
optran 0 0 0 10n 500u 0
reset
.endc
