start-up of the whole PA with the control rail first, from power-down and from a steady rail, drive held low

.include ../circuits/pa_top.sp

* a: control rail first
Vvddh_a vddhsrc_a 0 pwl(0 0 0.1u 0 1.1u {vddh})
Venv_a envsrc_a 0 pwl(0 0 1.1u 0 2.1u 1.1)
Renv_a envsrc_a venvpin_a 1
Vc_a vcsrc_a 0 1.4
Rc_a vcsrc_a vcpin_a 50
Rrf_a rfin_a 0 50
Rload_a rfout_a 0 50
Lvddh_a vddhsrc_a vddhfeed_a 1n
Rvddh_a vddhfeed_a vddh_a 0.5
Lvdrv_a vdrvsrc vdrvfeed_a 1n
Rvdrv_a vdrvfeed_a vdrv_a 0.5
Ren_a ensrc_a en_a 100
Xpa_a rfin_a rfout_a venvpin_a vcpin_a vddh_a vdrv_a 0 en_a pa_top

* b: both rails up with EN low, then EN rising
Vvddh_b vddhsrc_b 0 pwl(0 0 0.1u 0 1.1u {vddh})
Venv_b envsrc_b 0 pwl(0 0 1.1u 0 2.1u 1.1)
Renv_b envsrc_b venvpin_b 1
Vc_b vcsrc_b 0 1.4
Rc_b vcsrc_b vcpin_b 50
Rrf_b rfin_b 0 50
Rload_b rfout_b 0 50
Lvddh_b vddhsrc_b vddhfeed_b 1n
Rvddh_b vddhfeed_b vddh_b 0.5
Lvdrv_b vdrvsrc vdrvfeed_b 1n
Rvdrv_b vdrvfeed_b vdrv_b 0.5
Ren_b ensrc_b en_b 100
Xpa_b rfin_b rfout_b venvpin_b vcpin_b vddh_b vdrv_b 0 en_b pa_top

* c: both rails steady, bias released from its zero-current state
Vvddh_c vddhsrc_c 0 {vddh}
Venv_c envsrc_c 0 1.1
Renv_c envsrc_c venvpin_c 1
Vc_c vcsrc_c 0 1.4
Rc_c vcsrc_c vcpin_c 50
Rrf_c rfin_c 0 50
Rload_c rfout_c 0 50
Lvddh_c vddhsrc_c vddhfeed_c 1n
Rvddh_c vddhfeed_c vddh_c 0.5
Lvdrv_c vdrvsrc vdrvfeed_c 1n
Rvdrv_c vdrvfeed_c vdrv_c 0.5
Ren_c ensrc_c en_c 100
Xpa_c rfin_c rfout_c venvpin_c vcpin_c vddh_c vdrv_c 0 en_c pa_top

* driver rail, each copy through its own package feed, and enable from logic outputs
Vvdrv vdrvsrc 0 {vdd}
Ven_a ensrc_a 0 {vdd}
Ven_b ensrc_b 0 pwl(0 0 2.2u 0 2.2001u {vdd})
Ven_c ensrc_c 0 {vdd}

* a 1 us rail ramp can start a dead bias by displacement current alone, so run c
* holds the bias gates at their rails through the operating point instead
.ic v(xpa_c.xbias.pgate)={vddh} v(xpa_c.xbias.ngate)=0 v(xpa_c.xbias.pbias)={vddh}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(venvpin_a) v(vcpin_a) v(xpa_a.vco) i(venv_a) i(vvddh_a)
save v(venvpin_b) v(vcpin_b) v(xpa_b.vco) i(venv_b) i(vvddh_b)
save v(venvpin_c) v(vcpin_c) v(xpa_c.vco) i(venv_c) i(vvddh_c)
tran 1n 5u 0 2n

let tready_a = 0*time + 2.1e-6
let tready_b = 0*time + 2.2e-6
let tready_c = 0*time
foreach run a b c
  let venvpin = v(venvpin_{$run})
  let vcpin = v(vcpin_{$run})
  let vco = v(xpa_{$run}.vco)
  let ienv = -i(venv_{$run})
  let ivddh = -i(vvddh_{$run})
  let tready = tready_{$run}
  set file = startup_{$run}.dat
  wrdata $file tready venvpin vcpin vco ienv ivddh
end
.endc
.end
