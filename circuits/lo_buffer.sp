* LO buffer
.subckt lo_buffer VDD VSS LOP LON PD VLOB GP GN

* power-down inverse
xpdn pdb PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static gate load only
xpdp pdb PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input coupling
* Bottom plates face the pads, so their parasitic loads the 50 ohm source and not the gate.
xcinp inp LOP cap_cmim w=18u l=18u $ 0.49 pF against about 0.1 pF at the gate
xcinn inn LON cap_cmim w=18u l=18u

* input clamps
xclampp inp pdb VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.82u pd=41.82u $ keeps the running LO within 0.15 V of VDD
xclampn inn pdb VDD VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.82u pd=41.82u

* self-biased input inverters
xheadp topp PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u $ twice the inverter, little degeneration
xinvpp firstp inp topp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u $ 0.9 V first swing at ss_cold
xinvpn firstp inp footp VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
xfootp footp pdb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u $ the leaking device of the stage in power-down
xheadn topn PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
xinvnp firstn inn topn VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
xinvnn firstn inn footn VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
xfootn footn pdb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u

* feedback bias
* Put the switch between two resistor halves, where the switch capacitance filters
* the LO off. At either end, that capacitance and its nonlinear resistance at
* mid-rail shrink the first swing and shift the bias point at ss_cold.
xrfbap firstp fbap VSS rhigh w=0.5u l=1.2u b=0 $ 4.2 k, the halves set a wake of 4 to 8 ns
xfbgnp fbap pdb fbbp VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ long channel conducts at mid-rail at ss_cold
xfbgpp fbap PD fbbp VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrfbbp fbbp inp VSS rhigh w=0.5u l=1.2u b=0
xrfban firstn fban VSS rhigh w=0.5u l=1.2u b=0
xfbgnn fban pdb fbbn VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfbgpn fban PD fbbn VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrfbbn fbbn inn VSS rhigh w=0.5u l=1.2u b=0

* first output holds
* Both ends of the bias network rest at VDD, so no current path crosses the long-channel switch.
xholdp firstp pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds against leakage only
xholdn firstn pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
xsecheadp secondtopp PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u $ stacks the off pull-up, also trims the duty
xsecpp secondp firstp secondtopp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u $ as the first stage, fanout 2.8 into the third
xsecpn secondp firstp VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
xsecheadn secondtopn PD VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.35p ad=8.35p ps=48.34u pd=48.34u
xsecnp secondn firstn secondtopn VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4.55p ad=4.55p ps=26.82u pd=26.82u
xsecnn secondn firstn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u

* second output holds
xsecholdp secondp PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds against leakage only
xsecholdn secondn PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* third stage
xthirdpp thirdp secondp VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.6p ad=8.6p ps=50.1u pd=50.1u $ fanout 2.5 into the driver
xthirdpn thirdp secondp VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.1p ad=4.1p ps=25.1u pd=25.1u
xthirdnp thirdn secondn VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8 as=8.6p ad=8.6p ps=50.1u pd=50.1u
xthirdnn thirdn secondn VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.1p ad=4.1p ps=25.1u pd=25.1u

* cross-coupled inverters
* Both third outputs rest high in power-down, so the shared footer keeps the pair from fighting them.
xcrosspp thirdn thirdp VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u $ a quarter of the third stage, too weak to latch
xcrosspn thirdn thirdp crossfoot VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcrossnp thirdp thirdn VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
xcrossnn thirdp thirdn crossfoot VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcrossfoot crossfoot pdb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ carries both pull-downs

* gate drivers
* Drive ratio: 32u NMOS and 96u PMOS for the 192u of quad switch gate on each
* phase. Scale the drivers, the third stage and the coupling capacitors with
* the switch width.
* The drivers rest low in power-down, so the coupling capacitors hold no charge
* and the wake step pushes GP and GN toward VLOB rather than away from it.
xdrvpp drivep thirdp VDD VDD sg13_lv_pmos w=96u l=0.15u ng=16 as=19.7p ad=19.7p ps=112u pd=112u $ 0.15 um halves the off-current at ff_hot
xdrvpn drivep thirdp VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.2p ad=7.2p ps=42.7u pd=42.7u $ 90 ps edges at ss_hot
xdrvnp driven thirdn VDD VDD sg13_lv_pmos w=96u l=0.15u ng=16 as=19.7p ad=19.7p ps=112u pd=112u
xdrvnn driven thirdn VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 as=7.2p ad=7.2p ps=42.7u pd=42.7u

* gate coupling
* Bottom plates face the drivers, which keeps their parasitic off the quad gates.
xccp GP drivep cap_cmim w=67u l=67u $ 6.8 pF, 11 times the quad gate for a ratio above 0.9
xccn GN driven cap_cmim w=67u l=67u

* gate bias
xrbp GP VLOB VSS rppd w=2u l=3.8u b=0 $ 500 ohm: with the coupling capacitor a 47 MHz pole in the servo loop, which its Miller capacitor allows for
xrbn GN VLOB VSS rppd w=2u l=3.8u b=0

.ends lo_buffer
