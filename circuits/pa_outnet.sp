.subckt pa_outnet VENV D X

* feed coil
Lp VENV feed 3.2n ; finite dc feed, tunes out the stack's excess capacitance; shorter raises switch overshoot
RP feed D 5.23 tc1=3.53e-3 ; q of 10 at 2.6 ghz

* series coil
L0 D X0 1.81n ; with c0 a slightly capacitive branch, the drain sees about 54 ohm
R0 X0 X 2.96 tc1=3.53e-3 ; q of 10 at 2.6 ghz
.ends pa_outnet
