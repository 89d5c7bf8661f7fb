* Melora LC load, lumped model outside the core
.subckt lc_load VDD OUTP OUTN

* center-tapped inductor, 3.65 nH a side with Q of 8 at 2.45 GHz
LP VDD LPI 3.65n
RLP LPI OUTP 7.0
LN VDD LNI 3.65n
RLN LNI OUTN 7.0

* MIM tuning capacitor, 0.5 pF across the outputs
XCT OUTP OUTN cap_cmim w=18u l=18u
.ends lc_load
