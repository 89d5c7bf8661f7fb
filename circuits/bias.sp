* Melora bias
.subckt bias VDD VSS IBIAS PD VG VBP VBNL VFG VFGS

* power-down inverse
XINVP PDB PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XINVN PDB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* IBIAS diode
* The source switch opens the pin's only path in power-down, so the bench's mirror stops.
XMK IBIAS IBIAS KSRC VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XSK KSRC PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* bleeder gate VBP, 200 uA into 1/15 of the 240u bleeder per side
* The branch passes a switch on the footer gate, so the bleeders turn on with the footer at
* wake. Bleeders ahead of the footer lift the drains, and through RF the input capacitors.
* Four times the IBIAS current swings the 2 pF of bleeder gates in about 6 ns.
XMN1_1 VBP IBIAS NS1 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XMN1_2 VBP IBIAS NS1 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XMN1_3 VBP IBIAS NS1 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XMN1_4 VBP IBIAS NS1 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XSN1 NS1 VFG VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.4p ad=4.4p ps=26u pd=26u $ 5 mV at 200 uA with VFG of 0.6 V
XMPB VBP VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.4p ad=4.4p ps=26u pd=26u
XPUB VBP PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XCB VBP VDD cap_cmim w=10u l=10u

* fast reference N3, a light copy of VBP
* The loop biases take this node, so that they come up ahead of the delayed bleeder gates.
XMN2 N3 IBIAS NS2 VSS sg13_lv_nmos w=13.33u l=0.5u ng=3 as=4p ad=2.7p ps=18u pd=12u
XSN2 NS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMPD N3 N3 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPUD N3 PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* tail bias VBNL, 50 uA at a quarter of the IBIAS density
* Tails on VBNL saturate with 80 mV across them, under the 0.13 V that the NMOS pairs leave.
XPL VBNL N3 VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XNL VBNL VBNL NLS VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSNL NLS PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPDL VBNL PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u

* pair replica: 3 fingers of the pair's 5u, 1/106.7 of one side, on 1/213 of the footer
* Gate and drain are tied, as the pair's are through RF, and 56 uA scales to 6 mA a side.
XFEED VRD N3 VDD VDD sg13_lv_pmos w=4.5u l=0.5u ng=1 as=1.6p ad=1.6p ps=9.7u pd=9.7u
XMR VRD VRD RSRC VSS sg13_lv_nmos w=15u l=0.5u ng=3 as=4.5p ad=3p ps=20u pd=14u
XFR RSRC VFGS VSS VSS sg13_lv_nmos w=2.8u l=0.13u ng=1 as=1p ad=1p ps=6.3u pd=6.3u

* footer amplifier, first stage: 100 uA tail, VG on the diode side
* The tail slews FAX in about 10 ns at wake, so the footer conducts before the bleeders.
XFT1 FAT VBNL FTS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST1 FTS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XFT2 FAT VBNL FTS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XST2 FTS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XFA1 FAD VG FAT VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XFA2 FAX VRD FAT VSS sg13_lv_nmos w=100u l=1u ng=20 as=30p ad=25p ps=140u pd=120u
XFL1 FAD FAD VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=3.2p ps=22u pd=16u
XFL2 FAX FAD VDD VDD sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=3.2p ps=22u pd=16u

* footer amplifier, second stage: 150 uA, VFG from 0.1 V to VDD - 0.1 V
* Three load widths against two sinks, which run 1.5 times their tail current with VFG near 0.85 V.
XFO VFG FAX VDD VDD sg13_lv_pmos w=48u l=1u ng=12 as=14.4p ad=12p ps=66u pd=60u
XFS1 VFG VBNL FSS1 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS1 FSS1 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XFS2 VFG VBNL FSS2 VSS sg13_lv_nmos w=53.33u l=0.5u ng=12 as=14p ad=12p ps=70u pd=60u
XSS2 FSS2 PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* Miller compensation with 1.2 pF of footer gates
* The loop gain rises about fivefold where VG sits high against the pair's VGS (ff with wcs
* passives), since the replica footer then runs at a small overdrive. About 3 kohm in series
* puts the zero near the output pole, so that the margin holds at that 50 MHz crossover; 1 pF
* keeps 9 MHz at ff_hot, where a larger capacitor would slow the loop's settling at wake.
XRZF FAX FAZ VSS rppd w=2u l=22.8u b=0
XCCF FAZ VFG cap_cmim w=26u l=26u

* footer off in power-down
XPUX FAX PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XPDF VFG PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
.ends bias
