harmonics of the whole PA at full envelope

.include ../circuits/pa_top.sp

* drive, envelope and control
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 1.1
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

* the sweep's own transient at its 1.1 V point, so both print the same harmonics
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfout) v(venvpin) i(venv) i(vvdrv) v(vdrv)
tran 2p 32n 0 2p
let ienv = -i(venv)
let ivdrv = -i(vvdrv)
let rfsrc = v(rfsrc)
let rfout = v(rfout)
let venvpin = v(venvpin)
let vdrvpin = v(vdrv)
wrdata harm_1.10.dat rfsrc rfout venvpin ienv ivdrv vdrvpin
.endc
.end
