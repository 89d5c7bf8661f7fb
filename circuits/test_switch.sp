* Melora test switch
.subckt test_switch VDD VSS TEST_EN VDET ATEST

* enable inverter
XINVP ENB TEST_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.35p ad=0.35p ps=2.7u pd=2.7u
XINVN ENB TEST_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* transmission gate, a few kilo-ohms into a DC pin
XTN VDET TEST_EN ATEST VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XTP VDET ENB ATEST VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
.ends test_switch
