* Melora sleep-state start

* input gates start at their settled sleep voltage
.ic v(BBP)={vgp} v(BBN)={vgn}

.control
* lengthen the fallback of a failed operating point
* Where Newton fails, ngspice falls back to a short pseudo-transient that stops before the
* micro-power gate reference has started at ss and -40 C. 100 us covers its start.
optran 0 0 0 10n 100u 0

* solve the sleep state for the input coupling capacitors
alterparam asleep=1
reset
save v(bbp) v(bbn)
op
let sleep_gp = v(bbp)
let sleep_gn = v(bbn)
echo sleep_gate_v = $&sleep_gp

* stop on a collapsed solution, which the gate reference hints failed to avoid
if sleep_gp lt 0.2
  echo "ERROR: the sleep state solved with the gates at $&sleep_gp V"
  quit 1
end
alterparam asleep=0
alterparam vgp=$&sleep_gp
alterparam vgn=$&sleep_gn
reset
.endc
