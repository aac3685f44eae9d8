fine envelope sweep of the whole PA for the datasheet

.include ../circuits/pa_top.sp
.param venv=1.1

* drive, envelope and control
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 {venv}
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
save v(rfsrc) v(rfout) v(venvpin) v(vcpin) v(xpa.vco) v(xpa.g) v(xpa.s) v(xpa.d) i(venv) i(vvddh) i(vvdrv) v(vdrv) v(vddh)
foreach point 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10
  alterparam venv=$point
  reset
  tran 2p 32n 0 2p
  let ienv = -i(venv)
  let ivddh = -i(vvddh)
  let ivdrv = -i(vvdrv)
  let rfsrc = v(rfsrc)
  let rfout = v(rfout)
  let venvpin = v(venvpin)
  let vcpin = v(vcpin)
  let vco = v(xpa.vco)
  let g = v(xpa.g)
  let s = v(xpa.s)
  let d = v(xpa.d)
  let vdrvpin = v(vdrv)
  let vddhpin = v(vddh)
  set file = typ_{$point}.dat
  wrdata $file rfsrc rfout venvpin ienv vcpin vco ivddh ivdrv g s d vdrvpin vddhpin
  destroy all
end
.endc
.end
