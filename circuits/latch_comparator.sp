* Melora latch comparator
.subckt latch_comparator VDD VSS CLK DET_EN VDET VREFD VTH DEC

* enable inverter
XENP ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENN ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clock gate, CLKB low to evaluate
* DET_EN drives the upper NMOS, so that a clock running while disabled moves no charge
* from VDD through the middle node.
XCKP1 CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCKP2 CLKB DET_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCKN1 CLKB DET_EN CLK_MID VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCKN2 CLK_MID CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail reference, VDD less one VSG across 59 kohm: 12 uA at tt, 9 to 15 uA over corners
XREFSW REF_SRC ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XREF VTAIL VTAIL REF_SRC VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRREF VTAIL REF_BOT VSS rppd w=0.5u l=115u b=0
XREFEN REF_BOT DET_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail bias pull-up, so that the tails are off at once when disabled
XTAILOFF VTAIL DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamplifier tails, 1:1 copies of the reference behind switches matched to its own
* Vdsat near 0.1 V leaves the detector pair room for VREFD of 0.5 V at 1.08 V.
XSWA TAIL_A ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTA COM_A VTAIL TAIL_A VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSWB TAIL_B ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTB COM_B VTAIL TAIL_B VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* detector pair, 6 units of 4u/0.75u a side: 18 um2 each, weak inversion at 6 uA a side
* The n-well sits on the pair's own source, so no body effect lifts COM_A into the tail's
* headroom at VREFD of 0.5 V.
XA1_1 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1_2 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1_3 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1_4 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1_5 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA1_6 PRE_P VREFD COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_1 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_2 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_3 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_4 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_5 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2_6 PRE_N VDET COM_A COM_A sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* threshold pair, the same units and current, so that its gm equals the detector pair's
* The n-well on VDD raises COM_B by the body effect, to about 0.47 V at ff_hot, which keeps
* this pair saturated with its drains at 0.36 V.
XB1_1 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1_2 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1_3 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1_4 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1_5 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1_6 PRE_P VTH COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_1 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_2 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_3 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_4 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_5 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2_6 PRE_N VSS COM_B VDD sg13_lv_pmos w=4u l=0.75u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* threshold filter, 0.6 pF against the pair's kickback into a resistive VTH source
XCTH VTH VSS cap_cmim w=20u l=20u

* preamplifier loads, 23 kohm: outputs near 0.28 V at tt and 0.36 V at ff_hot, gain about 3
XLP PRE_P VSS VSS rppd w=1u l=90u b=0
XLN PRE_N VSS VSS rppd w=1u l=90u b=0

* preamplifier output capacitors, 150 fF to soak up the latch pair's gate charge
XCP PRE_P VSS cap_cmim w=10u l=10u
XCN PRE_N VSS cap_cmim w=10u l=10u

* latch tail, 50 to 120 uA over corners, on whenever enabled
* The latch input pair keeps conducting into the reset switches between decisions, so its
* common node barely moves at the clock edge and kicks the preamplifier outputs less.
XSWL LATCH_TAIL ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTL LATCH_COM ENB LATCH_TAIL VDD sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* latch input pair, 4 units of 4u/0.5u a side: 8 um2, about 0.3 mV at the input once divided
* by the preamplifier gain
XL1_1 LATCH_P PRE_N LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1_2 LATCH_P PRE_N LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1_3 LATCH_P PRE_N LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1_4 LATCH_P PRE_N LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2_1 LATCH_N PRE_P LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2_2 LATCH_N PRE_P LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2_3 LATCH_N PRE_P LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2_4 LATCH_N PRE_P LATCH_COM LATCH_COM sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled PMOS, n-wells on their sources for a lower threshold at 1.08 V, 1.8 um2 each
XPP OUT_P OUT_N LATCH_P LATCH_P sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPN OUT_N OUT_P LATCH_N LATCH_N sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled NMOS, 0.5 um for its lower threshold at -40 C, 6 um2 each for matching
XNP OUT_P OUT_N VSS VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
XNN OUT_N OUT_P VSS VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* latch reset, each sinks half the latch tail current at under 0.1 V
XRSP LATCH_P CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSN LATCH_N CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XROP OUT_P CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRON OUT_N CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, one on each latch output so that both carry the same load
XSETP SET_N OUT_P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XSETN SET_N OUT_P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XRSTP RESET_N OUT_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XRSTN RESET_N OUT_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* SR latch, DEC side
XDECP1 DEC SET_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDECP2 DEC DEC_N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDECN1 DEC SET_N DEC_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDECN2 DEC_MID DEC_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch, DEC_N side, held high while disabled so that DEC is low
XDNP1 DEC_N RESET_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDNP2 DEC_N DEC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDNP3 DEC_N DET_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDNN1 DEC_N RESET_N DEC_N_MID1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDNN2 DEC_N_MID1 DEC DEC_N_MID2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDNN3 DEC_N_MID2 DET_EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends latch_comparator
