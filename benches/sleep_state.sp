* Melora sleep-state start

* input gates start at their settled sleep voltage
.ic v(BBP)={vgp} v(BBN)={vgn}

.control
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
