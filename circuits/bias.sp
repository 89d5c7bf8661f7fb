* Melora bias
.subckt bias VDD VSS IBIAS PD VBP VREF

* power-down inverter
XINVP PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XINVN PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* keeper reference VKEEP: IBIAS into an M1 replica at 1/120 of its 6 mA, always on, footer at 1/240 of the core footer
XMK IBIAS IBIAS KSRC VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XFK KSRC VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* mirrors from VKEEP, 50 uA each, cut in power-down
XMN1 N1 IBIAS NS1 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XSN1 NS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMN2 N2 IBIAS NS2 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XSN2 NS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* bleeder gate VBP: 50 uA diode, 1/60 of the 240u bleeder
XMPB VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XCUT1 N1 PDB VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPUB VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* VREF replica: 50 uA into 1/120 of M1 and its footer
XMPD N3 N3 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XCUT2 N2 PDB N3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMPR VREF N3 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMR VREF VREF RSRC VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XFR RSRC PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPUR N3 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* filter caps
XCR VREF VSS cap_cmim w=10u l=10u
XCB VBP VDD cap_cmim w=10u l=10u
.ends bias
