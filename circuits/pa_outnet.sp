.subckt pa_outnet VENV D X RFOUT TRAP

* feed coil
Lp VENV feed 2.1n ; finite dc feed, tunes out the stack's excess capacitance with the filter in place
RP feed D 3.43 tc1=3.53e-3 ; q of 10 at 2.6 ghz

* series coil, a 2f0 tank with cp in pa_loadnet
L0 D X0 1.6n ; 4.97 ghz with cp, blocks h2 from d and is the series inductance at f0
R0 X0 X 2.61 tc1=3.53e-3 ; q of 10 at 2.6 ghz

* trap coil, to vss through c2 in pa_loadnet
L2 RFOUT X2 0.9n ; 6.76 ghz with c2, between h2 and h3 so that neither sits on a narrow notch
R2 X2 TRAP 1.47 tc1=3.53e-3 ; q of 10 at 2.6 ghz
.ends pa_outnet
