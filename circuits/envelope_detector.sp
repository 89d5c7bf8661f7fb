* Melora envelope detector
.subckt envelope_detector VDD VSS OUTP OUTN DET_EN VDET VREFD

* enable header, gate low when DET_EN is high
* The header is 0.5 um long because an off PMOS leaks 13 times less there than at 0.13 um.
XINVP ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XINVN ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XHD VB ENB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

* anode bias, one Schottky drop above the replica cathode so that VREFD tracks the diodes
XRT VB VA VSS rppd w=0.5u l=70u b=0
XCA VA VSS cap_cmim w=3u l=3u

* replica of one rectifier branch, without coupling capacitors
XRAB VA AB VSS rhigh w=0.5u l=1.35u b=0
XDB AB KB VSS schottky_nbl1 Nx=1 Ny=1
XRIB KB FB VSS rhigh w=0.5u l=1.35u b=0
XRKB FB VSS VSS rppd w=0.5u l=175u b=0

* signal rectifier, the Schottky across OUTP and OUTN so that it sees no common mode
* The 4 kohm isolation resistors keep 98 percent of the output swing on the diode against
* the 66 fF coupling capacitors at 2.45 GHz.
XRAS VA AS VSS rhigh w=0.5u l=1.35u b=0
XCAS1 OUTP AS cap_cmim w=4.5u l=4.5u
XCAS2 OUTP AS cap_cmim w=4.5u l=4.5u
XCKS1 OUTN KS cap_cmim w=4.5u l=4.5u
XCKS2 OUTN KS cap_cmim w=4.5u l=4.5u
XDS AS KS VSS schottky_nbl1 Nx=1 Ny=1
XRIS KS FS VSS rhigh w=0.5u l=1.35u b=0
XRKS FS VSS VSS rppd w=0.5u l=175u b=0

* reference rectifier, each node fed equally from OUTP and OUTN, so it sees the common mode
* and no differential signal
XRAR VA AR VSS rhigh w=0.5u l=1.35u b=0
XCAR1 OUTP AR cap_cmim w=4.5u l=4.5u
XCAR2 OUTN AR cap_cmim w=4.5u l=4.5u
XCKR1 OUTP KR cap_cmim w=4.5u l=4.5u
XCKR2 OUTN KR cap_cmim w=4.5u l=4.5u
XDR AR KR VSS schottky_nbl1 Nx=1 Ny=1
XRIR KR FR VSS rhigh w=0.5u l=1.35u b=0
XRKR FR VSS VSS rppd w=0.5u l=175u b=0

* anode dummies, shorted Schottky devices
* Each puts the same substrate capacitance on the anode as the rectifier puts on its
* cathode. Without them the 440 mV common mode leaks across the diode and mixes with
* the signal.
XDSD AS AS VSS schottky_nbl1 Nx=1 Ny=1
XDRD AR AR VSS schottky_nbl1 Nx=1 Ny=1

* envelope filter, two differential sections
* The capacitors sit between the branches, so the bias start charges none of them. They
* take the 100 MHz beat between the sidebands to about 5 percent of the mean while the
* difference settles in 80 ns.
XR1S FS MS VSS rppd w=0.5u l=43u b=0
XR1R FR MR VSS rppd w=0.5u l=43u b=0
XC1 MS MR cap_cmim w=6u l=6u
XR2S MS VDET VSS rppd w=0.5u l=58u b=0
XR2R MR VREFD VSS rppd w=0.5u l=58u b=0
XC2 VDET VREFD cap_cmim w=4u l=4u
.ends envelope_detector
