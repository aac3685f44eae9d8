supply currents of the whole PA in power-down, drive toggling, envelope stepped

.include ../circuits/pa_top.sp

* drive, envelope steps and control
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 pwl(0 0 50n 0 51n 0.5 100n 0.5 101n 1.1)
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

* enable held low by a logic output
Ven ensrc 0 0
Ren ensrc en 100

* load
Rload rfout 0 50

Xpa rfin rfout venvpin vcpin vddh vdrv 0 en pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(venvpin) i(venv) i(vvddh) i(vvdrv) i(vc)
tran 2p 150n 0 10p
let venvpin = v(venvpin)
let ienv = -i(venv)
let ivddh = -i(vvddh)
let ivdrv = -i(vvdrv)
let ivc = -i(vc)
wrdata powerdown.dat venvpin ienv ivddh ivdrv ivc
.endc
.end
