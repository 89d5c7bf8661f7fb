* Melora top level
.subckt melora VDD VSS BBP BBN LOP LON OUTP OUTN IBIAS VTH CLK PD PRE DET_EN TEST_EN DEC ATEST

* control input buffers, so the blocks see levels of this supply
XPD1P PD_N PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XPD1N PD_N PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPD2P PD_INT PD_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPD2N PD_INT PD_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XPR1P PRE_N PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XPR1N PRE_N PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPR2P PRE_INT PRE_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XPR2N PRE_INT PRE_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XDE1P DET_EN_N DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XDE1N DET_EN_N DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XDE2P DET_EN_INT DET_EN_N VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XDE2N DET_EN_INT DET_EN_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE1P TEST_EN_N TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE1N TEST_EN_N TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XTE2P TEST_EN_INT TEST_EN_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XTE2N TEST_EN_INT TEST_EN_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

XGREF VDD VSS PRE_INT VGB VG gate_reference
XBIAS VDD VSS IBIAS PD_INT VG VBP VBNL VFGB VFG bias
XSERVO VDD VSS DP DN VG VBNL PD_INT VLOB quad_servo
XLO VDD VSS LOP LON PD_INT VLOB GP GN lo_buffer
XCORE VDD VSS BBP BBN OUTP OUTN GP GN VBP VG VFG PRE_INT DP DN mixer_core
XDET VDD VSS OUTP OUTN DET_EN_INT VDET VREFD envelope_detector
XCMP VDD VSS CLK DET_EN_INT VDET VREFD VTH DEC latch_comparator
XTEST VDD VSS TEST_EN_INT VDET ATEST test_switch

* wire loads between blocks, schematic estimate
* The gate reference and the footer amplifier sense VG and VFG at the far ends of their
* lines, where the keepers and the footer take them; each line is about 300 um of 0.5 um
* Metal2 (0.1 ohm/sq).
RWVG VGB VG 60
RWVFG VFGB VFG 60
CWVLOB VLOB VSS 50f
CWVG VG VSS 50f
CWVFG VFG VSS 50f
CWVBNL VBNL VSS 30f
CWVBP VBP VSS 100f
CWVDET VDET VSS 20f
.ends melora
