* Melora quad servo
.subckt quad_servo VDD VSS DP DN VG VBNL PD VLOB

* power-down inverse
XINVP PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XINVN PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* sense drain common mode
XRS1 DP CM VSS rhigh w=1u l=1.6u b=0 $ 2.2 kohm, so the pair's gate capacitance leaves the CM pole near 90 MHz
XRS2 DN CM VSS rhigh w=1u l=1.6u b=0
XCS CM VSS cap_cmim w=12u l=12u

* first stage, 100 uA tail
* The NMOS pair tracks the core's own thresholds, so its tail keeps 0.13 to 0.18 V at every
* corner with CM at VG.
XMT1 TS VBNL TSS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST1 TSS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMT2 TS VBNL TSS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST2 TSS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMI1_1 XD CM TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI1_2 XD CM TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI2_1 X1 VG TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI2_2 X1 VG TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XML1 XD XD VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XML2 X1 XD VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=4.8p ad=3.2p ps=22u pd=16u $ 32 um2, offset under 1 mV at the input

* second stage, 200 uA, swings VLOB from 0.15 V to VDD - 0.15 V
* Three sinks against four load widths: the sinks run 35 percent above the tails because of
* their larger drain voltage, and this count balances X1 on XD within a few percent.
XMO VLOB X1 VDD VDD sg13_lv_pmos w=64u l=2u ng=16 as=19.2p ad=16p ps=88u pd=80u $ 4 x XML2 for 200 uA
XMS1 VLOB VBNL MSS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS1 MSS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS2 VLOB VBNL MSS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS2 MSS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS3 VLOB VBNL MSS3 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS3 MSS3 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* Miller compensation with nulling resistor
XRZ X1 XZ VSS rppd w=2u l=7.6u b=0 $ 1 kohm, above 1/gm of XMO for a left-half-plane zero
XCC XZ VLOB cap_cmim w=63u l=63u $ 6 pF: loop crossover near 10 MHz, under the VLOB pole at 60 MHz

* power-down clamps
XPDV VLOB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPDX X1 PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
.ends quad_servo
