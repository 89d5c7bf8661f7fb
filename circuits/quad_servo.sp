* Melora quad servo
.subckt quad_servo VDD VSS DP DN VREF VBP PD VLOB

* sense drain common mode
XRS1 DP CM VSS rhigh w=0.5u l=6.7u b=0
XRS2 DN CM VSS rhigh w=0.5u l=6.7u b=0
XCS CM VSS cap_cmim w=12u l=12u

* first stage, 100 uA tail
* The pair is wide and sits in its own well tied to its sources, so that its
* sources stay 0.15 V below VDD with the drains at 0.46 V at 1.08 V and 85 C.
XHT TH PD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XMT TS VBP TH VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.4p ad=1.6p ps=11u pd=8u
XMI1 XD CM TS TS sg13_lv_pmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XMI2 X1 VREF TS TS sg13_lv_pmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u $ 50 um2 for a 0.3 mV offset
XML1 XD XD VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.6p ps=11u pd=8u
XML2 X1 XD VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=1.6p ps=11u pd=8u $ 16 um2, offset under 0.3 mV at the input

* second stage, 200 uA, swings VLOB from 0.2 V to VDD - 0.2 V
XHO HO PD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XMO VLOB VBP HO VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XMD VLOB X1 VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=9.6p ad=8p ps=44u pd=40u $ 4 x XML2 for 200 uA

* Miller compensation with nulling resistor
XRZ X1 XZ VSS rppd w=2u l=7.6u b=0 $ 1 kohm, a little above 1/gm of XMD for a left-half-plane zero
XCC XZ VLOB cap_cmim w=82u l=82u $ 10 pF: loop crossover near 5 MHz, under the VLOB pole at 30 MHz

* power-down clamps
XPDV VLOB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPDX X1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
.ends quad_servo
