device stress across an EN fall and rise with the drive running at Vdd = 1.1 V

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

* enable from a logic output: falls once the carrier has settled, rises 200 ns later
Ven ensrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 220n 0 220.1n {vdd})
Ren ensrc en 100

* load
Rload rfout 0 50

Xpa rfin rfout venvpin vcpin vddh vdrv 0 en pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(en) v(xpa.s) v(xpa.d) v(xpa.vco)
tran 2p 420.5n 0 5p
let en = v(en)
let s = v(xpa.s)
let d = v(xpa.d)
let vco = v(xpa.vco)
wrdata enedge.dat en s d vco
.endc
.end
