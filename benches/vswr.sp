load mismatch: the whole PA at full envelope into a 3:1 VSWR at eight phases

.include ../circuits/pa_top.sp

* The load is a lossless 50 ohm line ending in 150 ohm, which gives |gamma| = 0.5 at RFOUT. Its
* electrical length at the carrier is 180 - phase/2 deg, which puts gamma's angle there at phase and
* keeps the delay above zero, as the T element needs.
.param phase=0
.param carrier=2.6e9
.param linedelay={(180 - phase / 2) / 360 / carrier}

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

* mismatched load, with its current sensed at RFOUT
Vload rfout line 0
Tload line 0 far 0 z0=50 td={linedelay}
Rfar far 0 150

Xpa rfin rfout venvpin vcpin vddh vdrv 0 en pa_top

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(rfsrc) v(rfout) v(venvpin) v(vcpin) v(xpa.vco) v(xpa.s) v(xpa.d) i(venv) i(vvddh) i(vvdrv) i(vload) v(vdrv) v(vddh)
foreach point 0 45 90 135 180 225 270 315
  alterparam phase=$point
  reset
  tran 2p 32n 0 2p
  let ienv = -i(venv)
  let ivddh = -i(vvddh)
  let ivdrv = -i(vvdrv)
  let iload = i(vload)
  let rfsrc = v(rfsrc)
  let rfout = v(rfout)
  let venvpin = v(venvpin)
  let vcpin = v(vcpin)
  let vco = v(xpa.vco)
  let s = v(xpa.s)
  let d = v(xpa.d)
  let vdrvpin = v(vdrv)
  let vddhpin = v(vddh)
  set file = vswr_{$point}.dat
  wrdata $file rfsrc rfout iload venvpin ienv vcpin vco ivddh ivdrv s d vdrvpin vddhpin
  destroy all
end
.endc
.end
