reference sweep: the PA with its control circuit replaced by a fixed cascode-gate bias

* A reference run that judges no row. The control circuit is replaced by a source of its
* output at Vdd = 1.1 V (Vdd + Vc/2 = 1.8 V) behind 2 kohm; everything else is the sweep bench.
.param venv=1.1
.param vfix=1.8

.subckt pa_top_fixedbias RFIN RFOUT VENV VDRV VSS VFIX EN
Xdriver RFIN GD VDRV VSS EN pa_driver
Xstack D G S VCO VSS pa_stack
Rfix VFIX VCO 2k
Xload D X RFOUT VENV VSS TRAP pa_loadnet
Xcoils VENV D X RFOUT TRAP pa_outnet

* the wire loads of pa_top, less the control circuit's feedback wire
RG GD G 0.3 tc1=3.53e-3
XCG G VSS cparasitic c=25f
XCD D VSS cparasitic c=30f
.ends pa_top_fixedbias

* drive, envelope and the fixed bias
Vrf rfsrc 0 pulse(0 {vdd} 0 30p 30p 162.3p 384.6p)
Rrf rfsrc rfin 50
Venv envsrc 0 {venv}
Renv envsrc venvpin 1
Vfix vfixpin 0 {vfix}

* driver rail through a package feed
Vvdrv vdrvsrc 0 {vdd}
Lvdrv vdrvsrc vdrvfeed 1n
Rvdrv vdrvfeed vdrv 0.5

* enable held high by a logic output
Ven ensrc 0 {vdd}
Ren ensrc en 100

* load
Rload rfout 0 50

Xpa rfin rfout venvpin vdrv 0 vfixpin en pa_top_fixedbias

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfout) v(venvpin) v(xpa.vco) v(xpa.g) v(xpa.s) v(xpa.d) i(venv) i(vvdrv) v(vdrv)
foreach point 0.00 0.30 0.40 0.50 0.60 0.70 0.80 0.90 1.00 1.10
  alterparam venv=$point
  reset
  tran 2p 32n 0 2p
  let ienv = -i(venv)
  let ivdrv = -i(vvdrv)
  let rfsrc = v(rfsrc)
  let rfout = v(rfout)
  let venvpin = v(venvpin)
  let vco = v(xpa.vco)
  let g = v(xpa.g)
  let s = v(xpa.s)
  let d = v(xpa.d)
  let vdrvpin = v(vdrv)
  set file = fixedbias_{$point}.dat
  wrdata $file rfsrc rfout venvpin ienv vco ivdrv g s d vdrvpin
  destroy all
end
.endc
.end
