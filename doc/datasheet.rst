Melora datasheet
================

Melora is a 2.4 GHz double-balanced up-conversion mixer for the transmit path
of a duty-cycled low-power radio on IHP SG13G2. A resistive-feedback
common-source pair with PMOS current bleeding takes the 50 MHz baseband, and a
switching quad commutates its current at the LO into an off-core LC load and
the 100 ohm differential load, which gives the upper sideband at 2.45 GHz. The
mixer wakes from power-down within 200 ns, so your radio can sleep between
packets. A SystemVerilog controller sequences power-down and wake-up and
checks the output in production test through an envelope detector and a latch
comparator. The mixer core is drawn, and the other blocks are SPICE schematics
on the kit's sg13_lv devices, resistors and MIM capacitors.

Ports
-----

The analog top level is the subcircuit ``melora`` in circuits/melora.sp.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - Supply and ground.
   * - BBP, BBN
     - input
     - Baseband, about 50 ohm per side. The inputs bias themselves at the
       gate reference voltage VG, so you must AC-couple them.
   * - LOP, LON
     - input
     - LO, differential sine. The inputs are AC-coupled on chip.
   * - OUTP, OUTN
     - output
     - RF output. Each pin sits at VDD through the load inductor.
   * - IBIAS
     - input
     - Reference current into the pin. The pin opens in power-down and
       then takes only leakage.
   * - VTH
     - input
     - Detector threshold voltage, relative to VSS.
   * - CLK
     - input
     - Comparator clock.
   * - PD
     - input
     - Power-down, active high.
   * - PRE
     - input
     - First-wake precharge, active high. It bypasses the gate keepers
       and switches in the gate reference's precharge output stage while
       the input coupling capacitors charge.
   * - DET_EN
     - input
     - Detector and comparator enable, active high.
   * - TEST_EN
     - input
     - Routes the detector voltage VDET to ATEST, active high.
   * - DEC
     - output
     - Comparator decision, high when VDET - VREFD exceeds VTH.
   * - ATEST
     - output
     - Detector voltage VDET on the DC test pin.

The controller is the module ``melora_ctrl`` in rtl/melora_ctrl.sv. It drives
PD, PRE, DET_EN and TEST_EN of the analog top level and reads DEC.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 100 MHz clock, the same clock as CLK.
   * - rst_n
     - input
     - Asynchronous reset, active low.
   * - enable
     - input
     - Mixer on request.
   * - check
     - input
     - Detector check request. Hold it high until done rises.
   * - test_mode
     - input
     - Detector on and routed to ATEST while the mixer is enabled.
   * - dec
     - input
     - Comparator decision, from DEC.
   * - pd, pre, det_en, test_en
     - output
     - To PD, PRE, DET_EN and TEST_EN.
   * - ready
     - output
     - High once the wake-up count has elapsed after enable.
   * - pass
     - output
     - Result of the last detector check, 1 when it passed.
   * - done
     - output
     - High once a detector check has finished. pass and done hold until
       the next check request or reset.

The parameter ``FIRST_WAKE_CYCLES`` of the controller sets the first-wake
count. Keep its default of 100000 in your chip.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.2 V nominal, one supply
   * - Temperature
     - -40 to 85 C
   * - LO
     - 2.4 GHz differential sine, 0.3 V peak per side from 50 ohm per side
   * - Baseband
     - 50 MHz tone from a 100 ohm differential source, AC-coupled off chip
       with 100 nF per side
   * - Output
     - Upper sideband at 2.45 GHz into the LC load and 100 ohm differential
   * - LC load
     - Center-tapped inductor to VDD, 3.65 nH per side with Q of 8, and a
       0.5 pF MIM tuning capacitor across the outputs. It stays outside the
       core.
   * - IBIAS
     - 50 uA from a PMOS current mirror on the supply
   * - CLK
     - 100 MHz
   * - VTH
     - 6 mV

Every figure in the results is taken at the four corners below. The
resistors, capacitors and bipolar devices follow the process corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case (wcs)
   * - ss_hot
     - slow
     - 1.08 V
     - 85 C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
     - best case (bcs)

Using the mixer
---------------

Connections
~~~~~~~~~~~

Couple the baseband source to BBP and BBN through 100 nF per side. Connect
the LC load and the 100 ohm differential load between OUTP and OUTN, with the
inductor's center tap at VDD. Drive the LO directly into LOP and LON.

Feed IBIAS with 50 uA from the output of a PMOS current mirror on the supply.
The pin opens in power-down, so the mirror output must tolerate an open load
and stop its current there. The current that IBIAS takes in power-down counts
as power-down current of the mixer.

Drive VTH with 6 mV relative to VSS. The pin drives only transistor gates and
a 0.6 pF filter capacitor. Run CLK and the controller's clk from the same
100 MHz clock.

Power-up and reset
~~~~~~~~~~~~~~~~~~

Hold rst_n low while the supply comes up. After reset the controller holds PD
and PRE high for 100000 clocks, which is 1 ms at 100 MHz. During this period
the gate reference charges the off-chip coupling capacitors to VG through the
bypassed keepers. An enable that arrives during the first-wake period is
served when the period ends: the controller lowers PRE at the end of the
count and PD on the next clock, and the ready output never rises before then.
The first-wake charge row of the results gives the time that the gates take
to reach VG within 1 mV at each corner. The first wake after a reset takes no
longer than any other: the first-wake rows of the results give its wake-up
from PD's release, and the time by which ready follows the gain's arrival
within 1 dB.

The gate reference stays on in power-down and holds the inputs at VG, so the
capacitors keep their charge through any length of sleep. Only the first
wake after a reset needs the first-wake period.

Enable and wake-up
~~~~~~~~~~~~~~~~~~

Raise enable to start the mixer. The controller lowers PD on the next clock
and raises ready 20 clocks later. The gain is within 1 dB of its final value
well before ready rises, on the first wake after a reset as on any other (the
wake-up and first-wake rows of the results).

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Event
     - Controller action
     - Clocks
   * - Reset released
     - PD and PRE held high
     - 100000
   * - enable raised
     - PD falls
     - 1
   * - PD low
     - ready rises after the count
     - 20
   * - check raised with ready high
     - DET_EN rises, the detector settles
     - 8
   * - Detector settled
     - DEC sampled, pass latched when at least 14 samples are high, done
       rises
     - 16
   * - enable lowered
     - DET_EN, TEST_EN and ready fall, then PD rises
     - 1 to 2

Lower enable to power the mixer down. The controller first drops DET_EN and
raises PD a clock later, so the detector is never enabled with the analog
blocks asleep. The LO may keep running in power-down.

Detector check
~~~~~~~~~~~~~~

The detector check confirms in production test that the mixer delivers an
output. Keep the baseband tone on, raise check and hold it until done rises.
The controller waits for ready, enables the detector for 8 clocks to settle,
samples DEC on the next 16 clocks and latches pass when at least 14 samples
are high. Read pass once done is high. To run another check, lower check and
raise it again, which clears pass and done. If enable falls during a check,
the check is abandoned and runs again after the next wake-up while check
stays high.

The comparator decides on each clock whether VDET - VREFD exceeds VTH. VREFD
comes from a matched reference diode without signal, so the threshold does not
carry the diode's temperature drift. VTH therefore sets the output level above
which the check passes. With VTH at 6 mV the check passes at the nominal
output, and a part without mismatch fails with the baseband off (the two
detector check rows of the results). Mismatch of the detector diodes and the
comparator gives the check an input offset. A part whose offset exceeds VTH
passes with the baseband off. The detector plot shows the model's flip level at
each corner, and the design notes (Detector threshold) give its margin to a
mixer at the specification's least gain. The whole check has been simulated
only with VTH at 6 mV, on parts without mismatch.

Test mode
~~~~~~~~~

Raise test_mode while the mixer is enabled to enable the detector and route
VDET to ATEST through a transmission gate. ATEST then reads VREFD plus the
detected signal, as a DC voltage that your tester can measure. The benches
load ATEST with 5 pF. Test mode ends when test_mode or enable falls.

Results
-------

The table below is generated by doc/datasheet.py from the folder of a signoff
run (``python3 doc/datasheet.py build/signoff/melora``). A row run at one
corner says so, and the LO leakage row gives the worst of its mismatch
samples. The From column names what each figure was simulated on. Only the
mixer core is drawn and extracted, so a whole-circuit figure comes from the
extracted core with the other blocks from their schematics, with estimated
wire loads. The model's row compares the model with the transistors, the
controller's logic rows come from Icarus Verilog, and its flow rows from the
OpenROAD flow.

.. results: generated by doc/datasheet.py from a signoff run; do not edit by hand

From ``signoff run signoff/melora.toml`` on commit 293c72a, finished 2026-12-26 06:06 UTC, verdict OPEN. The status column is signoff's own and names the least-drawn view that a row ran on, so a row from the extracted core with its other blocks from their schematics reads "on the schematic".

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 14 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - From
     - Status
   * - Whole circuit with its controller: conversion gain after wake-up, typical
     - at least 0 dB
     - 5.206 (tt only)
     -
     -
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Whole circuit with its controller: conversion gain after wake-up, every corner
     - at least 0 dB
     - 5.206
     - 5.496
     - 2.896
     - 3.957
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Whole circuit: the controller's detector check latches its pass flag (1 = pass)
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Conversion gain, available baseband power to 100 ohm differential load, upper sideband
     - at least 0 dB
     - 5.094
     - 5.616
     - 2.773
     - 3.88
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Stretch: conversion gain at the worst extracted corner
     - at least 3 dB
     - 5.094
     - 5.616
     - 2.773
     - 3.88
     - Extracted core, other blocks schematic
     - missed on the schematic (stretch)
   * - Output 1 dB compression point
     - at least -12 dBm
     - -3.434
     - -2.769
     - -5.112
     - -6.146
     - Extracted core, other blocks schematic
     - met on the schematic
   * - LO leakage below the wanted sideband at -15 dBm output, untrimmed, worst of the mismatch run
     - at least 30 dB
     - not measured
     -
     -
     -
     - Extracted core, other blocks schematic
     - not measured
   * - Baseband return loss, worst from 1 to 100 MHz, LO running
     - at least 10 dB
     - 19.89
     - 19.53
     - 16.3
     - 19.77
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Wake-up: power-down release to within 1 dB of final gain, whole circuit
     - at most 200 ns
     - 45
     - 60
     - 60
     - 40
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Supply power of the whole mixer with its LO buffer
     - at most 28 mW
     - 24.75 (tt only)
     -
     -
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Power-down current of the analog blocks (specified at 1.32 V, 85 C, fast; held at every corner)
     - at most 2 uA
     - 0.2584
     - 0.1439
     - 0.251
     - 1.805
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the quad-current servo loop
     - at least 45 deg
     - 61.47
     - 59.56
     - 63.51
     - 66.51
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the transconductor's resistive feedback loop
     - at least 45 deg
     - not measured
     - not measured
     - not measured
     - not measured
     - Extracted core, other blocks schematic
     - not measured
   * - Start-up: quad-current servo input error in the whole-circuit run, whose supply ramps with the coupling capacitors precharged to the sleep state (the reference's own start-up from 0 V is gate_reference_startup)
     - at most 10 mV
     - 0.1081
     - 1.099
     - 1.297
     - 0.9148
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the footer loop that sets the pair current
     - at least 45 deg
     - 84.47
     - 78.45
     - 83.9
     - 86.82
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Phase margin of the gate-reference buffer that drives the keepers, stepped with the core asleep
     - at least 45 deg
     - 169.4
     - 153.5
     - 124.2
     - 133.6
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Start-up of the self-biased gate reference: VG after a supply ramp from 0 V against VG solved with the supply up
     - at most 1 %
     - 9.592e-05
     - 0.000106
     - 0.0001368
     - 0.0001489
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Real-number model against transistors: conversion gain, at each corner
     - at most 1 dB
     - 0.01736
     - 0.02971
     - 0.0111
     - 0.01723
     - Model against transistors (extracted core, other blocks schematic)
     - met on the schematic
   * - Self-checking controller bench around the mixer model: failed checks
     - at most 0
     - 0 (run once)
     -
     -
     -
     - Icarus
     - met
   * - Self-checking controller bench: checks made
     - at least 1
     - 112 (run once)
     -
     -
     -
     - Icarus
     - met
   * - Controller outputs unknown after reset
     - at most 0
     - 0 (run once)
     -
     -
     -
     - Icarus
     - met
   * - Controller through the stock OpenROAD flow: routing violations
     - at most 0
     - 0 (run once)
     -
     -
     -
     - OpenROAD
     - met
   * - Controller setup slack, worst of slow and fast, 5% derate
     - at least 0 ns
     - 5.91 (run once)
     -
     -
     -
     - OpenROAD
     - met
   * - Controller hold slack, worst of slow and fast, 5% derate
     - at least 0 ns
     - 0.1137 (run once)
     -
     -
     -
     - OpenROAD
     - met
   * - First power-up: both pair gates within 1 mV of VG, against the controller's first-wake count of 100000 clocks at 100 MHz
     - at most 1000 us
     - 148.8
     - 333
     - 206.5
     - 87.33
     - Extracted core, other blocks schematic
     - met on the schematic
   * - First wake after a reset: PD release to within 1 dB of final gain, whole circuit, the controller lowering PD a clock after PRE
     - at most 200 ns
     - 40
     - 55
     - 55
     - 35
     - Extracted core, other blocks schematic
     - met on the schematic
   * - First wake after a reset: ready rises after the gain is within 1 dB of its final value
     - at least 0 ns
     - 160
     - 145
     - 145
     - 165
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Detector check with the baseband off and the LO running, run in the system deck after the tone stops: the pass flag stays low (0 = fail)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Model's conversion-gain parameter at each corner, from the model bench's transistor levels, held to the specification's conversion-gain limit
     - at least 0 dB
     - 5.168
     - 5.656
     - 2.853
     - 3.881
     - Model against transistors (extracted core, other blocks schematic)
     - met on the schematic
   * - Spread of VG over mismatch, awake (sigma of 30 samples)
     - at most 0.004 V
     -
     - 0.002156 (sigma of 30 samples)
     - 0.001929 (sigma of 30 samples)
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Replica footer drop above its least usable drop, every mismatch sample
     - at least 0 mV
     -
     - 13.76, worst of 30 samples (sample 20)
     - 10.95, worst of 30 samples (sample 20)
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Replica footer drop above its least usable drop, 3 sigma about the mean of the mismatch run
     - at least 0 mV
     -
     - 12.3 to 32.31 (3sigma of 30 samples)
     - 8.192 to 28.16 (3sigma of 30 samples)
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Footer gate below the footer amplifier's highest output, every mismatch sample
     - at least 0 mV
     -
     - 135.5, worst of 30 samples (sample 20)
     - 134.4, worst of 30 samples (sample 20)
     -
     - Extracted core, other blocks schematic
     - met on the schematic
   * - Footer gate below the footer amplifier's highest output, 3 sigma about the mean of the mismatch run
     - at least 0 mV
     -
     - 133.7 to 236.8 (3sigma of 30 samples)
     - 122.4 to 255.5 (3sigma of 30 samples)
     -
     - Extracted core, other blocks schematic
     - met on the schematic

The best figure of the stretch row (Stretch: conversion gain at the worst extracted corner) is 5.616 dB at ss_cold, against a goal of at least 3 dB.

.. end results

Real-number model
-----------------

The module ``melora_model`` in model/melora_model.sv models the mixer for chip
simulations in SystemVerilog. It works on amplitudes rather than waveforms.
The upper sideband follows the source amplitude through a Rapp compression law
set by the small-signal gain, the output 1 dB compression point and a
smoothness. After each power-down release the output rises with an
exponential envelope whose time constant gives the measured wake-up time. The
LO at the output is a constant amplitude while the mixer runs. The detector
voltage is ``det_gain`` times the square of the output amplitude, and the
comparator decides on each rising clock while DET_EN is high, 0.3 ns after
the edge. The model holds the mixer off while PD or PRE is high. It models no
return loss, supply current, mismatch or supply change within a corner.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Type
     - Description
   * - bb_amp
     - real input
     - Baseband source amplitude, differential peak in V, of the 100 ohm
       source
   * - pd, pre, det_en, test_en, clk
     - logic input
     - As PD, PRE, DET_EN, TEST_EN and CLK
   * - vth
     - real input
     - Detector threshold in V
   * - usb_amp
     - real output
     - Upper sideband at the output, differential peak in V into 100 ohm
   * - lo_amp
     - real output
     - LO at the output, differential peak in V
   * - vdet
     - real output
     - Detector voltage above VREFD in V, zero while DET_EN is low
   * - atest
     - real output
     - ATEST in V, zero while TEST_EN is low
   * - dec
     - logic output
     - Comparator decision

The model reads its parameters from a text file with one name and value on
each line. The model bench of a signoff run writes this file for every corner
as spec/model/CORNER/melora_model.params in the run folder. The bench runs its
own transistor deck at the corner, fits the compression law to every other
input level and the top one, and checks the model in Icarus on the levels
between them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Meaning
   * - gain_db
     - Small-signal conversion gain in dB
   * - op1db_dbm
     - Output 1 dB compression point in dBm into 100 ohm
   * - smoothness
     - Smoothness of the Rapp law
   * - wake_ns
     - Time from the release to within 1 dB of the final output in ns
   * - lo_leak_v
     - LO at the output in V peak
   * - det_gain
     - Detector voltage over the square of the output amplitude in 1/V
   * - vrefd_v
     - Reference diode voltage VREFD in V

Name the file with a plusarg when you run your chip simulation:

.. code-block:: sh

   iverilog -g2012 -o chip.vvp model/melora_model.sv rtl/melora_ctrl.sv your_chip_tb.sv
   vvp -N chip.vvp +melora_params=build/signoff/melora/spec/model/tt/melora_model.params

The model stops the simulation when the plusarg is missing or the file lacks
a parameter. Use the file of the corner that you simulate. The model's row of
the results gives its agreement with the transistors on conversion gain at
each corner.

Records too long for a transistor run use the model. ``make model-records``
characterises it at one corner and runs it over a full input sweep and 200
bursts of the duty-cycled transmitter, and writes the result with the run
that made it to the model records (doc/model_records.rst).

Plots
-----

The plots below are made by doc/plots.py from the same run folder as the
table (``python3 doc/plots.py build/signoff/melora``). In the transfer and
detector plots the points are transistor figures and the lines are the model
at the same corner.

.. plots: generated by doc/plots.py from a signoff run; do not edit by hand

.. figure:: img/transfer.png
   :alt: Output power and conversion gain against input level

   Output power and gain against available input power at every corner, transistors and the model (signoff run of commit 33f9463, 2026-12-25).

.. figure:: img/wakeup.png
   :alt: Gain against time after the power-down release

   Gain in one-period windows after the power-down release at tt, whole circuit (signoff run of commit 33f9463, 2026-12-25).

.. figure:: img/return_loss.png
   :alt: Baseband return loss against frequency

   Baseband return loss at the three tones at every corner, LO running (signoff run of commit 33f9463, 2026-12-25).

.. figure:: img/lo_leakage.png
   :alt: LO leakage of the mismatch samples

   LO below the wanted sideband at -15 dBm output in 30 mismatch samples at tt (signoff run of commit 33f9463, 2026-12-25).

.. figure:: img/detector.png
   :alt: Model detector voltage against output power

   Model detector voltage against output power at every corner, with the transistors' point (signoff run of commit 33f9463, 2026-12-25).

.. end plots

Layout
------

.. figure:: img/mixer_core_layout.png
   :alt: Drawn mixer core

   The drawn mixer core, from ``make layout-png``.

The pair and the bleeders are interdigitated in common centroid with dummies,
the footer sits between them, and the switch quad is a cross-quad with
mirrored LO lines. No GDS is committed, and ``make layout`` builds it.
