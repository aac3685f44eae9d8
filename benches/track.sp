envelope staircase through the whole PA, for the Vco error with mismatch

.include ../circuits/pa_top.sp

* drive, envelope staircase and control sources
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 pwl(0 0.3 40n 0.3 41n 0.5 60n 0.5 61n 0.7 80n 0.7 81n 0.9 100n 0.9 101n 1.1 120n 1.1)
Renv envsrc venvpin 1
Vc vcsrc 0 1.4
Rc vcsrc vcpin 50

* rails through a package feed
Vvddh vddhsrc 0 {vddh}
Lvddh vddhsrc vddhfeed 1n
Rvddh vddhfeed vddh 0.5
Vvdrv vdrvsrc 0 {vdd}
Lvdrv vdrvsrc vdrvfeed 1n
Rvdrv vdrvfeed vdrv 0.5

* enable held high by a logic output
Ven ensrc 0 {vdd}
Ren ensrc en 100

* load
Rload rfout 0 50

Xpa rfin rfout venvpin vcpin vddh vdrv 0 en pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(venvpin) v(vcpin) v(xpa.vco)
tran 2p 120n 0 2p
let venvpin = v(venvpin)
let vcpin = v(vcpin)
let vco = v(xpa.vco)
wrdata track.dat venvpin vcpin vco
.endc
.end
