* Melora quad servo
.subckt quad_servo VDD VSS DP DN VREF VBP PD VLOB

* sense drain common mode
XRS1 DP CM VSS rhigh w=0.5u l=6.7u b=0
XRS2 DN CM VSS rhigh w=0.5u l=6.7u b=0
XCS CM VSS cap_cmim w=12u l=12u

* first stage, 100 uA tail, PMOS pair for a 0.35 to 0.55 V input
XHT TH PD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.4p ad=1.6p ps=11u pd=8u
XMT TS VBP TH VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.4p ad=1.6p ps=11u pd=8u
XMI1 XD CM TS VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=2p ps=14u pd=9u
XMI2 X1 VREF TS VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3p ad=2p ps=14u pd=9u
XML1 XD XD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XML2 X1 XD VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* second stage, 200 uA, swings VLOB from 0.2 V to VDD - 0.2 V
XHO HO PD VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XMO VLOB VBP HO VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XMD VLOB X1 VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.4p ad=1.6p ps=11u pd=8u

* Miller compensation with nulling resistor
XRZ X1 XZ VSS rppd w=2u l=4u b=0
XCC XZ VLOB cap_cmim w=50u l=50u

* power-down clamps
XPDV VLOB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPDX X1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
.ends quad_servo
