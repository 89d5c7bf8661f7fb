* Melora mixer core
.subckt mixer_core VDD VSS BBP BBN OUTP OUTN GP GN VBP VG VFG PRE DP DN

* shared footer, 12 mA at about 30 mV in triode, gate VFG set by the footer loop
* Ten units so that VFG stays near 0.85 V at 1.08 V and -40 C; each unit leaks about
* 50 nA at 85 C in power-down, which the gate reference supplies through the keepers.
XF1 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF2 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF3 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF4 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF5 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF6 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF7 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF8 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF9 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u
XF10 SRC VFG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=18p ad=15p ps=80u pd=70u

* input pair M1, 16 units of 100u/0.5u: 6 mA at gm/Id near 15 for about 90 mS, 800 um2
XM1_1 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_2 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_3 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_4 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_5 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_6 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_7 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_8 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_9 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_10 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_11 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_12 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_13 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_14 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_15 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM1_16 DP BBP SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u

* input pair M2
XM2_1 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_2 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_3 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_4 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_5 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_6 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_7 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_8 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_9 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_10 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_11 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_12 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_13 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_14 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_15 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u
XM2_16 DN BBN SRC VSS sg13_lv_nmos w=100u l=0.5u ng=20 as=30p ad=25p ps=140u pd=120u

* bleeders M3/M4, 8 units of 30u/0.5u: 3 mA per side with 0.25 V of headroom at 1.08 V
XM3_1 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_2 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_3 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_4 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_5 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_6 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_7 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM3_8 DP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_1 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_2 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_3 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_4 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_5 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_6 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_7 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u
XM4_8 DN VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 as=9p ad=7.5p ps=42u pd=36u

* feedback RF1/RF2, about 180 ohm for a 50 ohm input per side
* Two series segments each, placed in common centroid with the other side's.
XRF1A DP RF1M VSS rppd w=4u l=1.4u b=0
XRF1B RF1M BBP VSS rppd w=4u l=1.4u b=0
XRF2A DN RF2M VSS rppd w=4u l=1.4u b=0
XRF2B RF2M BBN VSS rppd w=4u l=1.4u b=0

* keepers, 12 kohm to VG in every mode, two series segments each
XRK1A VG RK1M VSS rhigh w=1u l=4.4u b=0
XRK1B RK1M BBP VSS rhigh w=1u l=4.4u b=0
XRK2A VG RK2M VSS rhigh w=1u l=4.4u b=0
XRK2B RK2M BBN VSS rhigh w=1u l=4.4u b=0

* keeper bypass while PRE is high, about 200 ohm at 1.08 V and -40 C with the gate near 0.45 V
XBY1 BBP PRE VG VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=10p ad=10p ps=56u pd=56u
XBY2 BBN PRE VG VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=10p ad=10p ps=56u pd=56u

* switch quad, each switch 8 units of 12u/0.5u, so VLOB stays 0.15 V below VDD at 1.08 V and 85 C
XM5_1 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_2 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_3 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_4 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_5 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_6 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_7 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM5_8 OUTP GP DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_1 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_2 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_3 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_4 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_5 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_6 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_7 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM6_8 OUTN GN DP VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_1 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_2 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_3 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_4 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_5 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_6 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_7 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM7_8 OUTP GN DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_1 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_2 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_3 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_4 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_5 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_6 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_7 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u
XM8_8 OUTN GP DN VSS sg13_lv_nmos w=12u l=0.5u ng=2 as=3.6p ad=1.8p ps=16u pd=8u

.ends mixer_core
