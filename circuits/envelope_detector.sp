* Melora envelope detector
.subckt envelope_detector VDD VSS OUTP OUTN DET_EN VDET VREFD

* enable header, gate low when DET_EN is high
XINVP ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XINVN ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHD VB ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u

* signal coupling, 150 fF against about 20 fF at the anodes
XCP OUTP AP cap_cmim w=10u l=10u
XCN OUTN AN cap_cmim w=10u l=10u

* anode bias, 50 kohm keeps the diodes near 4 uA
XRBP VB AP VSS rhigh w=0.5u l=16.7u b=0
XRBN VB AN VSS rhigh w=0.5u l=16.7u b=0
XRBR1 VB AR1 VSS rhigh w=0.5u l=16.7u b=0
XRBR2 VB AR2 VSS rhigh w=0.5u l=16.7u b=0

* signal diodes, full wave on the differential output
XDP AP VDET dpantenna w=2u l=2u
XDN AN VDET dpantenna w=2u l=2u

* reference diodes, no signal
XDR1 AR1 VREFD dpantenna w=2u l=2u
XDR2 AR2 VREFD dpantenna w=2u l=2u
XCR1 AR1 VSS cap_cmim w=10u l=10u
XCR2 AR2 VSS cap_cmim w=10u l=10u

* envelope filters, 50 kohm and 1 pF settle in 50 ns and pass 3 percent of the 100 MHz beat
XRLD VDET VSS VSS rhigh w=0.5u l=16.7u b=0
XRLR VREFD VSS VSS rhigh w=0.5u l=16.7u b=0
XCLD VDET VSS cap_cmim w=26u l=26u
XCLR VREFD VSS cap_cmim w=26u l=26u
.ends envelope_detector
