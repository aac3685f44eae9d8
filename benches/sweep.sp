sweep of the whole PA over the envelope supply

.include ../circuits/pa_top.sp
.param venv=1.1

* drive, envelope and control sources
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 {venv}
Renv envsrc venvpin 1
Vc vcsrc 0 1.4
Rc vcsrc vcpin 50
Vvddh vddh 0 {vddh}
Vvdrv vdrv 0 {vdd}
Rload rfout 0 50

Xpa rfin rfout venvpin vcpin vddh vdrv 0 pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfout) v(venvpin) v(vcpin) v(xpa.vco) v(xpa.g) v(xpa.s) v(xpa.d) i(venv) i(vvddh) i(vvdrv)
save @n.xpa.xstack.xm2.nsg13_hv_nmos[ids] @n.xpa.xstack.xm2.nsg13_hv_nmos[vdss] @n.xpa.xbias.xm6.nsg13_hv_nmos[ids]
foreach point 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10
  alterparam venv=$point
  reset
  tran 2p 44n 0 2p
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
  let id2 = @n.xpa.xstack.xm2.nsg13_hv_nmos[ids]
  let vdsat2 = @n.xpa.xstack.xm2.nsg13_hv_nmos[vdss]
  let istage2 = @n.xpa.xbias.xm6.nsg13_hv_nmos[ids]
  set file = sweep_{$point}.dat
  wrdata $file rfsrc rfout venvpin ienv vcpin vco ivddh ivdrv g s d id2 vdsat2 istage2
  destroy all
end
.endc
.end
