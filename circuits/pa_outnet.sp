.subckt pa_outnet VENV D X

* feed coil
Lp VENV feed 2.83n ; finite dc feed, tunes out the stack's excess capacitance
RP feed D 4.62 tc1=3.53e-3 ; q of 10 at 2.6 ghz

* series coil
L0 D X0 0.8n ; with c0 a slightly capacitive branch, a small coil keeps its loss low
R0 X0 X 1.31 tc1=3.53e-3 ; q of 10 at 2.6 ghz
.ends pa_outnet
