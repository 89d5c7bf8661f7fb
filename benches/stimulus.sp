* Melora bench stimulus

* LO, 0.3 V peak from 50 ohm per side
VLOP LOPS 0 sin(0 {alo} {flo})
VLON LONS 0 sin(0 {-alo} {flo})
RLOP LOPS LOP 50
RLON LONS LON 50

* baseband, 100 ohm differential from BBPS and BBNS, AC-coupled off chip
* cbb is lowered only while the sleep state is solved (benches/sleep_state.sp)
.param cbb=100n
RBBP BBPS BBPR 50
RBBN BBNS BBNR 50
CBBP BBPR BBP {cbb}
CBBN BBNR BBN {cbb}

* bias current from a PMOS mirror on the supply
* The pin's current stops once the chip opens its branch, so only leakage reaches IBIAS in
* power-down. VIBREF feeds the mirror's own diode and is not counted.
VIBREF VIBREF 0 {vdd}
VIB VIB 0 {vdd}
IREF IBGATE 0 50u
XBD IBGATE IBGATE VIBREF VIBREF sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=4p ps=28u pd=20u
XBO IBIAS IBGATE VIB VIB sg13_lv_pmos w=20u l=2u ng=4 as=6p ad=4p ps=28u pd=20u
