* Melora quad servo
.subckt quad_servo VDD VSS DP DN VG VBNL PD VLOB

* power-down inverse
XINVP PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XINVN PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* sense drain common mode
XRS1 DP CM VSS rhigh w=1u l=1.6u b=0 $ 2.2 kohm, so the pair's gate capacitance leaves the CM pole near 90 MHz
XRS2 DN CM VSS rhigh w=1u l=1.6u b=0
XCS CM VSS cap_cmim w=12u l=12u

* first stage, 150 uA tail
* The NMOS pair tracks the core's own thresholds, so its tail keeps 0.13 to 0.18 V at every
* corner with CM at VG.
XMT1 TS VBNL TSS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST1 TSS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMT2 TS VBNL TSS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST2 TSS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMT3 TS VBNL TSS3 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST3 TSS3 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMI1_1 XD CM TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI1_2 XD CM TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI2_1 X1 VG TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XMI2_2 X1 VG TS VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XHL1 HL1 PD VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=4.5p ad=3p ps=21u pd=14u $ 1/8 of XHO, so the mirror sees its drop
XML1 XD XD HL1 VDD sg13_lv_pmos w=32u l=1u ng=8 as=9.6p ad=8p ps=44u pd=40u
XHL2 HL2 PD VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=4.5p ad=3p ps=21u pd=14u
XML2 X1 XD HL2 VDD sg13_lv_pmos w=32u l=1u ng=8 as=9.6p ad=8p ps=44u pd=40u $ low density, so XD stays 0.35 V above TS at 1.08 V

* second stage, 550 uA, swings VLOB from 0.15 V to VDD - 0.15 V
* Nine sinks against eight load widths of three tails: the sinks run 35 percent above the tails because of
* their larger drain voltage, and this count balances X1 on XD within a few percent.
XHO HO PD VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24 as=36p ad=24p ps=168u pd=120u $ 10 mV at 550 uA, 40 nA off at 85 C
XMO VLOB X1 HO VDD sg13_lv_pmos w=256u l=1u ng=64 as=76.8p ad=64p ps=352u pd=320u $ slews the VLOB reservoir at 50 V/us
XMS1 VLOB VBNL MSS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS1 MSS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS2 VLOB VBNL MSS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS2 MSS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS3 VLOB VBNL MSS3 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS3 MSS3 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS4 VLOB VBNL MSS4 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS4 MSS4 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS5 VLOB VBNL MSS5 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS5 MSS5 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS6 VLOB VBNL MSS6 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS6 MSS6 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS7 VLOB VBNL MSS7 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS7 MSS7 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS8 VLOB VBNL MSS8 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS8 MSS8 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMS9 VLOB VBNL MSS9 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS9 MSS9 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* Miller compensation with nulling resistor
XRZ X1 XZ VSS rppd w=2u l=7.6u b=0 $ 1 kohm, above 1/gm of XMO for a left-half-plane zero
XCC XZ VLOB cap_cmim w=68u l=68u $ 6.9 pF: crossover low enough beside the 47 MHz bias pole of the LO buffer; 22 V/us of slew from the tail

* VLOB reservoir
* The LO drivers start from rest low at wake and push about 7.5 pC through the bias resistors
* into VLOB. This capacitor lands that charge near the running VLOB instead of at the supply.
XCL VLOB VSS cap_cmim w=90u l=90u

* power-down clamps
* X1 rests at VSS with VLOB, behind the header, so that XCC holds its running charge through sleep.
XPDV VLOB PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPDX X1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
.ends quad_servo
