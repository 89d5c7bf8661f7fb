Design notes
============

The core is a resistive-feedback common-source pair M1/M2 on a shared
footer, with PMOS bleeders M3/M4 and a switching quad. Three loops bias it
around an always-on gate reference: the footer loop sets the pair current,
the quad servo sets the drain common mode, and the gate reference holds the
pair gates through the keepers in every mode.

A figure marked ``signoff sim`` comes from ``signoff sim signoff/melora.toml
BENCH --corner CORNER``. Where such a figure names no tree, it was taken on
the working tree of the commit that added it to these notes. Before commit
0e1a954, which drew the core, the decks ran the core from its schematic.
The README names the CI run whose figures it tables.

Operating point
---------------

The pair M1/M2 is 16 units of 100u/0.5u per side on a shared footer of ten
60u/0.13u devices. Its gates and, through RF, its drains sit at VG, the
output of the always-on gate reference. The footer loop sets the current. A
replica of three 5u fingers of M1 (1/106.7 of a side), diode-connected as
the pair is through RF, sits on a replica of the footer (2.8u/0.13u, 1/213
of the core footer) and takes 56 uA from a PMOS on N3, the light copy of
the bleeder gate. The footer amplifier drives the common footer gate VFG
until the replica's drain equals VG, so each side of the pair carries
6 mA. The bleeders take 3 mA a side from VBP, which a 200 uA branch sets,
and the quad servo moves VLOB until the drain common mode equals VG, which
leaves the quad the other 3 mA.

VG is VGS of a diode of four series 0.5u/0.5u units at about 20 nA plus a
drop of about 150 mV across a resistor, both fed from a weak-inversion beta
multiplier whose resistor is part rhigh and part rppd. It follows VGS of a
pair unit at its own current to within 25 to 42 mV at the four corners
(gate reference block bench), which is the footer's drop. A 20 pF capacitor
on VG holds it while the amplifiers' input pairs switch on at wake.

The gate reference and the footer amplifier sense VG and VFG at the far
ends of their lines, where the keepers and the footer take them. The gate
reference drives VG through its line and takes its feedback from the far
end (port VGS of gate_reference). The footer amplifier drives VFG, and the
replica footer takes its gate from the far end (port VFGS of bias). Each
line is about 300 um of 0.5 um Metal2, estimated at 60 ohm (RWVG and RWVFG
in circuits/melora.sp, since commit 12d9fc7). The block benches of the core
and of the gate reference tie each drive to its sense node.

The window that VG must stay in is printed by the transfer bench at every
corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - VG (V)
     - 0.396
     - 0.465
     - 0.426
     - 0.331
   * - footer drop (mV), at least 10
     - 27.1
     - 27.2
     - 41.2
     - 25.9
   * - servo tail (mV)
     - 131
     - 113
     - 148
     - 143
   * - footer amplifier tail (mV)
     - 121
     - 106
     - 137
     - 130
   * - VLOB headroom below VDD - 0.15 V (mV)
     - 508
     - 161
     - 165
     - 794
   * - VFG headroom below VDD (mV)
     - 368
     - 233
     - 315
     - 461

Both amplifiers take NMOS input pairs, 200u/1u in the servo and 100u/1u in
the footer amplifier, so that their tails keep 0.12 to 0.15 V at every corner:
the pairs' own thresholds follow the pair's, and VG with them. Their tails run
on VBNL, a bias at a quarter of the IBIAS density, so that 80 mV saturates
them.

NMOS devices of this kit have a low intrinsic gain (gm/gds of 21 at 0.5 um and
54 at 8 um, against 54 to 306 for PMOS, operating points at 25 uA and tt), so
the second stages' sink counts are chosen against the larger drain voltage of
the sinks: the servo's offset stays within 1.3 mV and the footer amplifier's
within 1.4 mV over VLOB from 0.45 to 0.75 V at the four corners (scratch
operating points with the servo loop closed through an ideal stand-in of the
quad).

Power-down and wake-up
----------------------

In power-down the IBIAS branch opens at the source of its diode, so the
bench's PMOS mirror stops and the pin takes leakage only. VFG, VBNL and VLOB
go to VSS, VBP to VDD, and the servo's X1 rests at VSS behind a header, so
that its Miller capacitor holds the charge it has when running. The gate
reference stays on and holds the pair gates through the keepers. At ff_hot
the supply and IBIAS pin together draw 1.86 uA, of which the gate reference
draws 0.97 uA including the 0.5 uA of footer leakage that reaches it through
the keepers, and the LO buffer 0.57 uA (signoff sim of powerdown at ff_hot).

Wake-up follows an order. The loop biases come from a light PMOS copy (N3)
of the bleeder gate, so the footer loop is up in about 20 ns. The bleeder
branch passes a switch on VFG, so the bleeders turn on only with the footer.
The LO drivers start from rest low and push their coupling charge into VLOB,
and a 12 pF capacitor on VLOB lands it near the running VLOB. The gain is
within 1 dB of its final value 40 to 70 ns after the release at every corner
(signoff sim of system).

Leakage in power-down
---------------------

Long-channel devices leak more than short ones only for NMOS in this kit.
At ff_hot with zero gate drive, NMOS leaks 1.9 nA/um at 0.13 um and
13 nA/um at 0.5 um, while PMOS leaks 4.3 nA/um at 0.13 um and 0.33 nA/um
at 0.5 um (scratch operating points of single devices). Every path from
VDD to VSS in power-down therefore passes an off 0.13 um NMOS or a PMOS
with its gate at VDD.

Starting the decks
------------------

A static LO gives no valid operating point, because the servo rails, so
every deck with the LO running starts from the settled sleep state. The
sleep state is solved first with PD held high and the coupling capacitors
at 1 nF. They carry no current in that solution, and at 100 nF the
fallback would spend milliseconds charging them through the 12 kohm
keepers. Hints for the gate reference and the input nodes
(benches/reference_hints.sp) help Newton's method, but at ss and -40 C it
still fails from some starts and not from others, so the fallback is a
500 us pseudo-transient in 100 ns steps. The deck stops when the solved
gates are below 0.2 V. The run then starts with its 100 nF capacitors
precharged to the solved gate voltages by switches that are closed only at
time zero, because the fallback ignores .ic. The transfer, stability,
leakage and return-loss decks and the model bench release power-down at
5 ns. The system deck ramps its supply from the solved state, and its
controller releases power-down at 80 ns. The powerup deck solves VG the
same way before it ramps every node from 0 V.

The gate reference block bench falls back to a 10 ms pseudo-transient, and
where its first solve leaves VG more than 10 mV from VREF it solves again
from the fallback's end.

Every LO deck opens its measuring window only when the mean servo error is
within 2 mV, and gives no figure otherwise.

Integration and time steps
--------------------------

The system, leakage and return-loss decks and the model bench integrate
with the trapezoidal rule. The transfer, stability, powerup and powerdown
decks keep gear. The leakage deck takes steps of up to 15 ps and the
return-loss deck up to 20 ps, and the other decks take about 10 ps with
the LO running. History (CPU time of the decks) lists what each of these choices
moved.

ngspice lowers its truncation tolerance trtol from 7 to 1 in any deck that
holds an XSPICE device, and a ``.option trtol`` does not undo it. The
system deck, which carries the controller, therefore sets the variable
xtrtol to 7, so that it runs at the tolerance of every other deck.

signoff starts the runs in the order of the rows in the locked limits (as
seen in the CI run on 10fe8bf), so the bench listing keeps its order.
``make signoff`` runs the core's configuration alongside the whole
circuit's, whose decks fill the cores that the core's three runs leave
idle.

Detector threshold
------------------

VTH is 6 mV. ``make detector-sweep`` (run outside CI on the tree of
commit 73e4a7a, the core from its schematic in the detector block bench)
drives the output at -15, -19, -23 and -27 dBm and with the baseband off,
then bisects the level where the pass flag flips:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flip level
     - Detector difference at -19 dBm
     - Baseband off
   * - tt
     - -23 dBm
     - 15.9 mV
     - 0 of 16 high
   * - ss_cold
     - -24 dBm
     - 20.6 mV
     - 0 of 16 high
   * - ss_hot
     - -22 dBm
     - 15.0 mV
     - 0 of 16 high
   * - ff_hot
     - -22 dBm
     - 11.7 mV
     - 0 of 16 high

A part at the specification's least gain, 0 dB against 4.5 dB nominal,
puts out about -19.5 dBm, 2.5 to 4.5 dB above the flip level, and a part
with the baseband off leaves 4 to 11 uV of difference. ``make
comparator-offset`` (30 mismatch samples of the comparator block bench at
tt, same tree) gives a switching point 5.7 to 13.8 mV for VTH = 10 mV in
that bench, a standard deviation of 1.74 mV against the 1.78 mV that
leaves three sigma on each side inside the narrowest gap (ff_hot, 11.7 mV
less 1.0 mV of beat ripple). The threshold pair works at VREFD of 0.29 to
0.44 V and the detector pair at the output common mode, so VTH's scale
differs by corner; the sweep above includes it.

The comparator is a static PMOS preamplifier holding both input pairs,
which drives a single-pair StrongARM and an SR latch. This departs from
the plan, and the second round of the design review accepted it.

Real-number model
-----------------

The model (model/melora_model.sv) works on amplitudes. The upper sideband
follows the baseband source amplitude s through the Rapp law

    a = g s / (1 + (g s / a_sat)^(2p))^(1/(2p))

with g = 10^(G/20) / 2 for a conversion gain G of available power into the
100 ohm load. a_sat follows from the output 1 dB point and the smoothness p.
After a release the amplitude rises as 1 - exp(-t/tau), with tau equal to
the wake-up time over ln(1/(1 - 10^(-1/20))) = 2.22, so that the output is
1 dB below its final value at the wake-up time. The detector difference is
k a^2, which at tt and VTH of 6 mV puts the model's flip level at -23.1 dBm,
the level that the detector sweep above found. The comparator decides
vdet > VTH at each rising clock edge. The model leaves out the detector's
80 ns settling, the comparator's offset and the corner scale of VTH. It
reads its parameter file line by line and skips lines that start with #.

The model bench (benches/model.sp, run by benches/model_bench.py) simulates
the whole circuit with the drawn core extracted, from the solved sleep
state. The release at 5 ns wakes the mixer with a 30 mV tone and the
detector on, which gives the wake-up time, the detector gain, VREFD and the
LO at the output. From 200 ns, as in the transfer deck, the tone steps
through 8 levels 3.8 dB apart from 12 mV, 20 ns each. The law is fitted to
levels 0, 2, 4, 6 and 7, and the model in Icarus is compared with the
transistors on levels 1, 3 and 5. The deck integrates with the trapezoidal
rule.

``signoff sim`` of the model bench at the four corners, on the working tree
that became commit 27b05f3, read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - OP1dB (dBm)
     - Smoothness
     - Wake-up (ns)
     - Gain error (dB)
     - CPU (s)
   * - tt
     - 5.11
     - -3.65
     - 2.25
     - 45
     - 0.026
     - 272
   * - ss_cold
     - 5.60
     - -2.82
     - 2.06
     - 55
     - 0.035
     - 277
   * - ss_hot
     - 2.83
     - -4.95
     - 2.06
     - 55
     - 0.009
     - 238
   * - ff_hot
     - 3.87
     - -6.04
     - 1.91
     - 35
     - 0.027
     - 260

Each burst of the model records is one 1 us on and 4 us off period, and
its wake-up is read against the steady output of the model long awake at
the same input.

Planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault is the LC load's tuning capacitor drawn 36u by 36u, four
times its area (tests/faults). The model bench read -1.82 dB at tt and
-4.49 dB at ss_hot, so the model's gain row fails at every corner tried. A
bleeder slip, tried first, fails no row (History, Earlier attempts).

Stretch conversion gain
-----------------------

The stretch row asks for 3 dB of conversion gain at the worst extracted
corner, which is ss_hot at 2.75 dB (CI run on a clean clone of commit
65b685e). The row stays missed at 2.75 dB and gates nothing. The three
recorded attempts are in History (Earlier attempts).

LO leakage budget
-----------------

The LO at the output comes from the difference dI between the DC quad
currents of the two sides. At -15 dBm output the wanted sideband needs
2.8 mA of differential drive, so 30 dB allows dI of 44 uA. The kit draws,
per instance, a threshold offset of 3.9 mV um / sqrt(WL) (NMOS) or
2.2 mV um / sqrt(WL) (PMOS), a current factor of 0.5 % um / sqrt(WL)
(NMOS) or 0.33 % um / sqrt(WL) (PMOS), and a length offset of 2 nm and a
width offset of 4 nm independent of area. A pair or bleeder term moves the
quad current through gq/(gn + gq), about 0.26 with gn = 87 mS and
gq = 30 mS, and a pair threshold term through gn gq/(gn + gq) = 22 mS.

.. list-table::
   :header-rows: 1

   * - Term
     - Per unit
     - Units per side
     - sigma of quad current per side
   * - M1/M2 threshold
     - 0.55 mV (50 um2)
     - 16
     - 3.0 uA
   * - M1/M2 current factor
     - 0.07 % of 0.39 mA
     - 16
     - 0.3 uA
   * - M1/M2 length (2 nm of 0.5 um)
     - 0.4 % of 0.39 mA
     - 16
     - 1.6 uA
   * - M3/M4 threshold
     - 0.57 mV (15 um2), 15 mS
     - 8
     - 0.8 uA
   * - M3/M4 current factor
     - 0.085 % of 0.37 mA
     - 8
     - 0.2 uA
   * - M3/M4 length
     - 0.4 % of 0.37 mA
     - 8
     - 1.1 uA
   * - Widths
     - 4 nm of 30u to 100u
     - all
     - below 0.1 uA

The sum per side is 3.7 uA, so sigma(dI) is 5.2 uA from the transconductor
and bleeders. Each switch is 8 units of 12u/0.5u. The switch term, from
threshold offsets of 1.6 mV per 6 um2 unit (0.57 mV per eight-unit switch),
acts through the commutation and is not written as a hand figure here. The
leakage bench with 30 samples at tt is the measure of the whole sum. On the
extracted core its worst sample reads 33.96 dB and its best 60.89 dB, and
the core alone without mismatch reads 59.0 to 65.8 dB (row
core_lo_rejection), both in the CI run on a clean clone of commit c4832f6.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench and the transfer and
powerdown decks once at the crossings that the specification's ranges
allow, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives
     - Supply
     - Temperature
   * - ss_cold (repeated for the block benches)
     - ss
     - wcs
     - 1.08 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C
   * - ff_hot_wcs
     - ff
     - wcs
     - 1.32 V
     - 85 C
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C

The last whole run, on the tree that became commit 10fe8bf, agrees with
the run on 73e4a7a: core_block 58.7 to 75.6 dB of LO rejection; transfer
gain 3.2 to 6.7 dB, OP1dB -3.3 to -6.9 dBm; at ff_cold the footer sits
12 mV down, 2.0 mV above its least drop, the narrowest of the VG window,
and at ff_hot_wcs the supply reads 30.3 mW (29.1 mW at ff_cold), above
28 mW, which the specification holds at tt only; powerdown 0.20 to
1.81 uA (worst ff_hot_wcs), reference phase margin 72 to 74 degrees;
lo_buffer_block, comparator_block and detector_check_block ran at every
crossing, and the detector's flip level is -22 to -24 dBm with the
baseband off never passing.

The gate reference block bench measures at every locked corner and every
crossing (``signoff sim`` of each corner on the tree that became commit
a73cae2): idle supply 0.16 to 0.41 uA, VG 0.4 to 2.1 mV above VREF, phase
margin 72.0 to 74.2 degrees. Its start-up from a supply ramp with PRE low
takes 4 us (ff_cold) to 3.0 ms (ss_hot), 1.5 to 2.2 ms at the hot fast
corners. The product's first power-up runs with PRE high, which the
powerup deck covers (first_wake_charge). ``make crossings`` as a whole was
not run again after that tree.

History
-------

This section keeps what was met while the design was built: each design
failure with its cause and fix, the attempts that were dropped, and the
earlier CI runs with their times. A fix recorded here may have been
replaced since, and the sections above describe the design as it is.

Design failures
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Seen
     - Cause
     - Fix
   * - VREF at 0.22 V and the quad nearly off in the first core run.
     - The IBIAS port of the bias block was not connected to the keeper
       replica, so no mirror carried current.
     - The IBIAS pin was made the drain and gate of the keeper replica,
       whose node VKEEP fed the keepers. The gate reference later
       replaced the keeper replica, and the keepers go to VG.
   * - Conversion gain of -2.2 dB at tt in the first core run.
     - The pair (800u, 4.8 mA) gave 58 mS, and its mirror ratio was off
       because the replica used narrower fingers than the pair.
     - Pair doubled to 1600u of 5u fingers, replicas drawn with the same
       finger width, footer doubled so that its drop (20 mV) matters less.
       3.1 dB at tt in the core block bench.
   * - Pair current 23 percent above its replica.
     - The mirror devices in the bias block had a wider source switch than
       the replica's footer, so their gate-source voltage was 14 mV
       higher.
     - Every source switch and replica footer in the bias block was made
       2u, 1/240 of the core footer per unit of current. The replica
       footer is 2.8u today, scaled with the pair replica.
   * - Held gate error read as 295 mV in the first powerdown run.
     - The deck's vector named ibias shadowed the node IBIAS in v(ibias).
     - The vector was renamed ibias_current.
   * - Servo error swung from +68 mV to -6.7 mV and back over 150 ns
       after start, so the stability and transfer windows opened on a
       moving servo (transfer and stability at tt).
     - The VLOB network (3.9 kohm into 5 pF, 8 MHz) sat below the loop's
       unity-gain frequency of about 10 MHz.
     - Miller capacitor raised to 6 pF and the bias resistors lowered, so
       that the VLOB pole lay well above the loop's unity-gain frequency.
       The 6 pF was later replaced (see the phase margin entry below).
   * - Transfer and stability windows failed the 2 mV guard at ss_hot
       (servo error still -6 to -11 mV at 150 ns).
     - The servo's PMOS input pair (10u/0.5u) needed 0.64 V of
       source-gate voltage at 85 C, so its tail sat in triode at 1.08 V
       and the loop slowed.
     - Input pair widened to 100u/0.5u in a well of its own tied to the
       common source (0.47 V), loads made 8u/2u for a small offset. The
       servo has since taken an NMOS input pair (second round of the
       design review, finding 14).
   * - Every deck but the system bench started its input capacitors at
       the gate voltage of the static-LO operating point, 0.12 V above the
       running point at ss_hot, and kept it for about 20 us.
     - The static-LO operating point has the servo railed, so the drains
       and, through RF, the gates sit high.
     - Every LO deck was made to solve the sleep state first with PD held
       high and start the capacitors there, as the system bench did.
   * - Servo error of -2 mV left at ss_hot and a slow tail.
     - VLOB reached 0.94 V at 1.08 V, so the servo's output PMOS had
       0.12 V across it and sat in triode.
     - Switches widened from 4 to 6 units, with the LO drivers and their
       predriver scaled by 1.5. They were widened again to 8 units (see
       the VLOB entry below).
   * - Return loss read 0 dB at 1 and 10 MHz (return_loss at tt).
     - ngspice takes one sin() per source, so only the 100 MHz tone was
       driven, and the fit read noise at the other two.
     - One source per tone in series. The measurement was made to fail
       when a tone's current is below what the tones drive.
   * - The threshold counted only 0.3 to 0.9 of its value in the first
       StrongARM with both input pairs in its stack (comparator block
       bench at every corner).
     - The latch nodes rise to about 0.85 V to regenerate, above the
       source of the VTH/VSS pair, which then leaves saturation.
     - Both pairs moved into a static PMOS preamplifier that drives a
       single-pair StrongARM. The switching point then fell within 0.6 mV
       of VTH = 10 mV from VREFD of 0.15 to 0.5 V, at 80 to 190 uW while
       DET_EN is high. The change departed from the plan, and the second
       round of the design review accepted it.
   * - One of 30 leakage samples failed its window guard (mean servo
       error -2.09 mV from 160 to 180 ns) in the first whole signoff run.
     - That sample's servo was still settling; its error reached -1.4 mV
       by 190 ns.
     - The leakage deck was run to 220 ns, fitting the last 20 ns. All 30
       samples then passed, worst 36.7 dB (signoff sim of the leakage
       bench at tt, 30 samples). The deck was later shortened to 160 ns
       (CPU time of the decks).
   * - Servo and footer amplifier errors of 4 to 14 mV at the first
       operating points, and 35 percent more sink current than load current
       in the servo.
     - NMOS devices of this kit have a gm/gds of 21 to 54, so the pairs gave
       a first-stage gain near 30, and the sinks, at a larger drain voltage
       than their reference, carried more than their ratio.
     - Longer pairs, sink counts chosen for the sinks' own drain voltage,
       low-density tail bias VBNL, headers matched in the servo's mirror.
   * - Servo tails in triode with 0.15 V across them.
     - The tails ran at the IBIAS diode's density.
     - VBNL, a 53u diode at 50 uA, for every tail and sink.
   * - Drains at 0.98 V for 60 ns after the release, and the coupling
       capacitors charged through RF (wake probe at tt).
     - The bleeders and the quad turned on before the footer, whose loop
       waited on biases taken from the heavily loaded VBP.
     - Loop biases from a light copy N3, bleeder branch switched by VFG,
       VBP branch raised to 200 uA.
   * - VLOB kicked to 1 V at the release, and the servo's X1 above VDD.
     - The LO drivers start from rest low and push about 7.5 pC through the
       bias resistors into VLOB, which the Miller capacitor passed to X1.
     - 12 pF on VLOB, and X1 resting at VSS behind a header in power-down,
       so that the Miller capacitor keeps its running charge.
   * - VG moved by 50 mV at the release.
     - The input pairs of the servo and the footer amplifier switch on and
       draw charge from a micro-power node.
     - 20 pF on VG inside the gate reference.
   * - A servo with 6 pF of Miller capacitance settled no faster and had
       38 degrees of phase margin (stability at tt).
     - The crossover rose into the VLOB and sense poles.
     - 5 pF with a second stage of 550 uA and three tails, 58 to 60 degrees.
   * - VLOB at 0.94 V and the servo out of range at ss_hot.
     - The second LO stage, a 10u PMOS behind a header, could not drive the
       third stage, so the drivers swung 0 to 0.46 V.
     - Second stage doubled, switches 8 units with the drivers scaled.
       VLOB 0.77 V at ss_hot.
   * - The sleep state solved with the gates at 7 mV at ss_cold.
     - Newton failed, and the short pseudo-transient fallback stopped before
       the gate reference had started, with the 100 nF capacitors pulling
       the gates.
     - Operating point hints for the reference and the input nodes, a
       100 us fallback, and every LO deck woken from the solved sleep state
       at 5 ns. The sleep solve was made to stop the deck when the gates
       are below 0.2 V. The fallback was lengthened to 500 us by the next
       entry.
   * - At ss_cold the system and no-signal decks stopped on a sleep state
       solved with the gates at 26 mV, the powerup deck solved VG at 58 mV,
       the powerdown deck read 11.2 uA and the transfer deck a servo error
       of 622 mV (the CI run on the drawn core's first commit).
     - Newton's method fails there from some starts and not from others:
       the hints, the solver, even the extracted core's wiring capacitors
       decided it (a 20-deck search, each ending one way or the other).
       The fallback pseudo-transient then ran for its default 1 us, or
       100 us with 100 nF being charged through 12 kohm keepers, and ended
       unsettled.
     - Every sleep start was solved first with the coupling capacitors at
       1 nF and a 500 us pseudo-transient in 100 ns steps as the fallback;
       the run then starts with its 100 nF capacitors precharged to the
       solved gate voltages by switches closed only at time zero (.ic is
       ignored by the fallback). The powerup deck solves VG the same way.
       At ss_cold: sleep gates 0.4632 V, powerdown 0.165 uA, VG solved at
       0.46264 V against 0.46308 V at the end of the power-up transient
       (signoff sim of nosignal, powerdown and powerup). At 1 fF the
       PRE-boosted buffer ended the pseudo-transient at 0.32 V, unsettled,
       so the solve uses 1 nF.
   * - The detector rectified the output common mode as signal, and its
       antenna diodes hardly rectified.
     - 440 mV of common mode at 4.8 GHz on the outputs; the dpantenna
       diodes are series-resistance limited above 1.1 GHz.
     - A Schottky across OUTP and OUTN, a reference that sees only the
       common mode, dummies against the substrate capacitance.
   * - Gate reference failures while it was designed: VG spread over 100 mV
       with an rhigh-only multiplier, narrow diodes tracked badly, the
       start-up stuck half on, and the zero-current state at ss and -40 C.
     - rhigh falls 25 percent from -40 to 85 C; narrow devices move
       differently over process; a weak pull-up lost to its pull-down.
     - Diode of 0.5u units, part of R1 in rppd, an always-on start-up stack
       with two pull-down units.
   * - The gate reference block bench read 6.8 uA of idle supply at
       ss_cold_bcs (make crossings on the tree of commit 73e4a7a).
     - Its operating point came from a 3 ms fallback pseudo-transient,
       which left the 100 nF coupling capacitors charging through the
       keepers during the idle window.
     - A 10 ms fallback: 0.25 uA there (Failures found by the corner
       crossings).
   * - The powerup deck stopped at ss_cold with the time step too small at
       the coupling capacitor node, once it used trapezoidal integration
       (signoff sim of powerup at ss_cold while the decks' CPU time was
       cut).
     - Not analysed further: trapezoidal integration, unlike gear, has no
       numerical damping, and this deck starts from 0 V under uic.
     - The powerup and powerdown decks keep gear.
   * - The gate reference block bench solved VG 22 to 48 mV above VREF at
       the fast corners (make crossings on the tree of commit 10fe8bf).
     - Newton fails there and the fallback pseudo-transient ended with VG
       still falling through the 100 nF capacitors, which the buffer sinks
       at only 0.1 to 0.2 uA with PRE low.
     - A second Newton solve from the fallback's end where VG is more than
       10 mV from VREF (Failures found by the corner crossings).
   * - The model bench stopped on its servo guard at ss_cold (-4.6 mV)
       and then at ss_hot (-2.8 mV) with the level steps starting at 140
       and 180 ns (signoff sim of the model bench at four corners).
     - The servo rings for about 80 ns after the release and at ss_hot
       creeps in over the next 100 ns. It is within 2 mV only from about
       190 ns at ss_hot.
     - The steps were moved to 200 ns, as in the transfer deck. The
       detector and LO are read over the period before.
   * - A comment line holding a name and a number, after that parameter's
       own line, overrode it in the model (a trial run of the controller
       bench around the model).
     - The model read its file word by word with fscanf.
     - The model was made to read whole lines and skip those that start
       with #.
   * - The model records' bursts were not the 1 us on, 4 us off periods
       that the records state: each burst woke the model twice, 2 us apart,
       and read the wake-up against its own first wake's end (found by
       reading benches/model_records_tb.sv as of commit 8abcbbd).
     - The bench replayed each burst to find its 1 dB point after it had
       read the final output.
     - Each burst was made one on and one off period, its wake-up read
       against the steady output of the model long awake at the same
       input (commit 3e4ae40). make model-records at tt on 3e4ae40 gave
       the same figures (45.5 ns, -14.885 dBm), since the model's envelope
       starts from zero at each release.

Failures found by the corner crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make crossings`` ran on the tree of commit 73e4a7a with every
block from its schematic. What it found, with the fixes:

* core_block at ss_cold and ss_cold_bcs stopped on a servo error of 625 and
  446 mV: the bench's sleep operating point had the same non-convergence
  as the main decks. The bench was made to start from the solved sleep
  state as they do, and then read 67.2 and 75.6 dB of LO rejection there
  (``signoff sim`` of benches/corners/crossings.toml, core_block, after the
  fix); the drawn core read 65.8 dB at ss_cold (``signoff sim`` of
  signoff/mixer_core.toml). Elsewhere 58.6 to 67.7 dB.
* gate_reference_block at ss_cold_bcs failed its operating point (time
  step too small in ngspice's 1 us fallback). With a 3 ms fallback it ran,
  but its idle supply read 6.8 uA from 20 to 100 us, against 0.23 uA for
  the same reference in the powerdown deck at that crossing. Cause: the
  fallback pseudo-transient left the bench's 100 nF coupling capacitors
  charging through the 12 kohm keepers (1.2 ms), and the buffer sourced
  that current in the idle window. Fix: a 10 ms fallback. The bench then
  read 0.25 uA at ss_cold_bcs and 0.16 uA at ss_cold, phase margin 73.8
  and 74.2 degrees, start-up 404 and 31 us (``signoff sim`` of
  benches/corners/crossings.toml, gate_reference_block, on the tree that
  became commit 10fe8bf). Two other fixes failed first: solving the point
  with the capacitors at 1 nF, and solving it a second time with the gates
  held at the first VG; each stopped with the time step too small in the
  start-up stack at ss_cold_bcs or ss_cold.
* gate_reference_block at the fast corners solved a wrong operating point.
  Newton fails at ff too, and the fallback pseudo-transient ended with VG
  above VREF: by 47 mV at ff_hot (0.375 against 0.328 V, ``signoff sim``
  of signoff/melora.toml at ff_hot), and in ``make crossings`` on the tree
  of commit 10fe8bf by 48 mV at ff_hot_wcs and 22 mV at ff_cold, while at
  ff_hot_low the start-up figure was not measured (make exits 2). VG had
  overshot while the 100 nF capacitors charged, and with PRE low the
  buffer sinks only 0.1 to 0.2 uA against them, so the point would take
  about 0.1 s to settle; the start-up run itself, continued to 20 ms at
  ff_hot, settles at VG = 0.3296 V with VREF = 0.3279 V, as the main
  decks solve VG there. Fix: where VG is more than 10 mV from VREF after
  the first solve, Newton is started again from its end, which finds the
  settled point (an unconditional second solve failed at ss_cold_bcs).
  The figures after this fix are in Corner crossings.

Earlier attempts
~~~~~~~~~~~~~~~~

The first cut's switches were six units each (0.65 mV of threshold sigma
per six-unit switch). Its leakage bench with 30 samples at tt gave a worst
sample of 36.7 dB and a best of 60.2 dB at -15 dBm output (CI run on a
clean clone of commit 68850f5). Once the switches had grown to 8 units, the
core block bench read 74 dB at tt without mismatch (signoff sim of
core_block at tt, schematic core).

In two trials of the model bench at tt, with the steps starting at 120 ns
under gear and at 140 ns under trap, gear took 282 s and read 5.00 dB, and
trap took 250 s and read 5.09 dB, so the two differ in their start as well
as their rule.

A bleeder slip was tried first as the model's planted fault, on copies:
the VBP reference of the bias block with 6, 7 and 8 units in place of 4,
so that the bleeders take 4.5 to 6 mA of the 6 mA pair current. The servo
and the footer loop keep the mixer working. With 8 units the model bench
read 3.26 dB and -7.7 dBm at tt and 2.20 dB at ss_hot, and with 6 units
2.73 dB and -7.85 dBm at ff_hot, so the gain and the compression point
move but no row fails. The planted fault was therefore made the tuning
capacitor.

Three attempts at the stretch conversion gain ran the transfer deck at
ss_hot on copies of the tree of commit 27b05f3:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gain at ss_hot (dB)
     - Outcome
   * - 1. VBP reference with 3 units in place of 4: the bleeders take
       2.25 mA, so the quad carries 3.75 mA a side.
     - 2.83
     - Every figure of the transfer deck within its row. 0.08 dB is not
       worth the change alone.
   * - 2. Pair current up 11 percent (replica feed 5u in place of 4.5u).
     - 3.13
     - The servo error is -2.28 mV at the first level, outside the
       2 mV guard, so the transfer bench gives no figure at ss_hot.
   * - 3. Both.
     - 3.20
     - Servo error -3.46 mV, outside the guard, and VLOB headroom down
       from 115 to 84 mV.

The gains of attempts 2 and 3 were read from their records with the guard
left out, for this table only. More pair current slows the servo at
ss_hot, and a faster servo was not attempted.

CPU time of the decks
~~~~~~~~~~~~~~~~~~~~~

CPU seconds per simulated nanosecond, before the core was drawn (the CI run
on a clean clone of commit 68850f5, schematic core, mean over its runs) and
after (``signoff sim`` of one run on the tree of commit 73e4a7a, extracted
core, at tt unless named):

.. list-table::
   :header-rows: 1

   * - Deck
     - Simulated
     - Before
     - After
   * - system
     - 560 ns
     - 0.87
     - 1.26
   * - leakage (one sample)
     - 220 ns before, 160 ns after
     - 0.49
     - 0.61
   * - return_loss
     - 600 ns
     - 0.52
     - 0.68
   * - stability
     - 410 ns
     - 0.51
     - 0.69
   * - transfer
     - 500 ns
     - 0.52
     - 0.70 (ss_cold)
   * - nosignal (later part of system)
     - 520 ns
     - not built
     - 1.40 (ss_cold)

The extracted core costs about 35 percent. At 20 ps the gear decks took
no less (system 811 s and stability 301 s against 708 s and 284 s at
10 ps), because the truncation-error control, not the step limit, sets
their steps. With that, the CI run on a clean clone of commit 286ae29 took
43 minutes and about 256 CPU minutes against the 30 and 200 aimed at.

What the time went on, read from ngspice's ``rusage all`` in copies of
the run folders at tt (first 80 ns of the no-signal deck, which ran the
controller's check then):

* A gear step costs about 6 ms, 85 percent of it in device evaluation
  (365 PSP transistors and 77 r3_cmc resistors); the matrix solve is a
  few percent, and KLU against Sparse changed nothing.
* Any XSPICE event instance in the deck, even one adc_bridge alone with no
  controller, halves the steps once the core is awake: 8403 accepted
  points against 5092 without one, 5.2 ps against 12 ps steps, uniform
  over the clock phase, so not the clock's breakpoints. The controller's
  outputs, its DEC input and the baseband tone made no difference, and
  the d_cosim option irreversible=0 made it worse (13270 points). Only the
  system deck carries the controller. The cause, found later: ngspice
  lowers the truncation tolerance trtol from its default of 7 to 1 in any
  deck that holds an XSPICE device (its log says "Reducing trtol to 1 for
  xspice 'A' devices"), and a .option trtol in the deck does not undo it;
  the variable xtrtol does. A small deck (a diode and two RC poles driven
  at 2.4 GHz, trapezoidal, steps up to 100 ps) took 541 accepted and 93
  rejected steps alone, and 1338 and 681 with any one code model added (an
  adc_bridge on a fixed level, a gain block or a d_source), the same as
  the deck alone with trtol 1.
* Trapezoidal integration takes longer steps than gear where the
  truncation error sets them.

Changes, each compared at the same tree with ``signoff sim`` (new against
the gear figures of the CI run on 286ae29):

.. list-table::
   :header-rows: 1

   * - Deck
     - Change
     - Figures
     - CPU
   * - system
     - trapezoidal
     - cg 5.227 against 5.220 dB (tt), 5.715 against 5.709 (ss_cold),
       3.976 against 3.985 (ff_hot); wake, checks the same
     - 527, 462, 816 s against 829, 762, 1008 s
   * - no-signal check
     - moved into the system deck: the tone stops at 560 ns, at a zero,
       and the check is requested again at 580 ns; the separate deck
       (520 ns, its own reset and wake) is gone
     - at ss_cold: first check passes, second fails, detector difference
       -0.02 mV over its sampling; gain, wake and servo error as the
       560 ns deck
     - the two decks took 6189 s over four corners in the CI run on
       286ae29 (gear), the merged deck 3521 s in the CI run on 10fe8bf
   * - leakage
     - trapezoidal, steps up to 15 ps
     - 35.485 against 35.513 dB (tt, sample 1); 35.517 at 10 ps, 35.420
       at 20 ps
     - 85 s against 105 s
   * - return_loss
     - trapezoidal, steps up to 20 ps
     - within 0.2 dB at every corner (worst 16.46 against 16.49 dB, ss_hot)
     - 263 to 335 s against 359 to 475 s
   * - stability
     - none kept
     - trapezoidal at 20 ps read the servo margin 5.7 degrees lower at
       ff_hot (52.9 against 58.7; 59.5 at 10 ps), so the step, not the
       method, moved it; at 10 ps trapezoidal saves nothing
     - unchanged
   * - transfer
     - none kept
     - trapezoidal read 0.075 dB more gain at ss_cold (5.593 against
       5.518) and saved nothing; the gain rows keep gear, which reads the
       lower gain
     - unchanged
   * - powerup, powerdown
     - none kept
     - trapezoidal stopped the powerup deck at ss_cold with the time step
       too small at the coupling capacitor node
     - unchanged

With the cause found, the system deck was made to set xtrtol to 7.
``signoff sim`` of the system deck at the four corners on the tree of
commit f39e670 with that one line read (against the CI run on f39e670):
conversion gain 5.204 against 5.227 dB (tt), 5.691 against 5.715
(ss_cold), 2.934 against 2.960 (ss_hot), 3.956 (ff_hot); wake 40 to 65 ns
as before; servo error 1.17 against 1.16 mV (ss_hot); both checks as
before (the first passes, the one with the baseband off fails). Each run
took 1227 to 1326 CPU seconds on a machine that ran the other decks about
twice as slowly as the CI run on f39e670 did (leakage sample 1 at tt: see
below). In the first 250 ns of the deck at tt on that machine, the deck
with the controller took 482 CPU seconds, 31 129 accepted and 7523
rejected steps, and the same deck with the controller replaced by fixed
sources took 337 s, 25 330 and 41.

One more attempt failed and was dropped: the leakage deck stopped at
130 ns in place of 160 ns (measuring over 110 to 130 ns) left the servo
outside its 2 mV guard in 9 of 20 samples at tt (-5.65 mV at sample 5),
so the deck keeps 160 ns.

Two more attempts saved nothing and were dropped: requesting the no-signal
check after ready, so that the detector is off during the wake (553 s
against 563 s), and a looser truncation tolerance (trtol 20), which ran
longer than the default. Listing the benches longest first in
signoff/melora.toml changed nothing: in the CI run on 10fe8bf the runs
started in the order of the rows in the locked limits (system, transfer,
leakage, return_loss, powerdown, stability, powerup), so the listing was
put back.

The CI run on a clean clone of commit 10fe8bf with all of these took
1622 s of wall time and 10 996 CPU seconds of decks (183 minutes, both
configurations and the planted faults' runs), against 2604 s and 15 326 s
on 286ae29. The LO leakage row's worst sample read 33.96 dB there against
34.01 dB before.

The CI run on a clean clone of commit f39e670, whose decks are the same as
those of 10fe8bf, took 1919 s of wall time and 12 662 CPU seconds of decks
(211 minutes), over the 30 and 200 minutes aimed at. Every bench took more
CPU time than in the run on 10fe8bf, from 4 percent (powerup) to 34
percent (powerdown), and every row read the same figure, so the difference
is the machine's speed, not the work. The aim holds on the runs on 10fe8bf,
3477bf4 and e424d62 (1622, 1575 and 1649 s) and is missed on this one by
two minutes; no further cut was made.

The CI run on a clean clone of commit 65b685e, the first with the system
deck at trtol 7, took 3740 s of wall time and 25 397 CPU seconds of decks
(423 minutes), far over the aim, on a machine about twice as slow: the
decks that did not change took 1.7 to 2.5 times their CPU time in the run
on f39e670, and leakage sample 1 at tt took 174 s against the 85 s above.
The system deck took 1.5 times (5956 against 3898 s), so against the other
decks it took about a third less. Its rows read as the four-corner
``signoff sim`` above (gain 5.204 dB at tt, 2.934 dB at ss_hot; servo
error 1.17 mV), and every other row read the same figure as on f39e670.
No scaled figure stands in for a run: the aim of 30 minutes was last met
by a run on 10fe8bf, 3477bf4 and e424d62.

The README gives the CPU time of each bench in its CI run on a clean clone
of commit c4832f6.
