wake-up of the whole PA from power-down, drive held low, at Vdd = 0.3 and 1.1 V

.include ../circuits/pa_top.sp

* enable rises at 100 ns from a logic output, one feed for each copy
Ven ensrc 0 pwl(0 0 100n 0 100.1n {vdd})

* low: Vdd = 0.3 V
Venv_low envsrc_low 0 0.3
Renv_low envsrc_low venvpin_low 1
Vc_low vcsrc_low 0 1.4
Rc_low vcsrc_low vcpin_low 50
Rrf_low rfin_low 0 50
Rload_low rfout_low 0 50
Lvddh_low vddhsrc vddhfeed_low 1n
Rvddh_low vddhfeed_low vddh_low 0.5
Lvdrv_low vdrvsrc vdrvfeed_low 1n
Rvdrv_low vdrvfeed_low vdrv_low 0.5
Ren_low ensrc en_low 100
Xpa_low rfin_low rfout_low venvpin_low vcpin_low vddh_low vdrv_low 0 en_low pa_top

* high: Vdd = 1.1 V
Venv_high envsrc_high 0 1.1
Renv_high envsrc_high venvpin_high 1
Vc_high vcsrc_high 0 1.4
Rc_high vcsrc_high vcpin_high 50
Rrf_high rfin_high 0 50
Rload_high rfout_high 0 50
Lvddh_high vddhsrc vddhfeed_high 1n
Rvddh_high vddhfeed_high vddh_high 0.5
Lvdrv_high vdrvsrc vdrvfeed_high 1n
Rvdrv_high vdrvfeed_high vdrv_high 0.5
Ren_high ensrc en_high 100
Xpa_high rfin_high rfout_high venvpin_high vcpin_high vddh_high vdrv_high 0 en_high pa_top

* rails
Vvddh vddhsrc 0 {vddh}
Vvdrv vdrvsrc 0 {vdd}

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(en_low) v(venvpin_low) v(vcpin_low) v(xpa_low.vco)
save v(en_high) v(venvpin_high) v(vcpin_high) v(xpa_high.vco)
tran 1n 2.1u 0 1n
foreach copy low high
  let en = v(en_{$copy})
  let venvpin = v(venvpin_{$copy})
  let vcpin = v(vcpin_{$copy})
  let vco = v(xpa_{$copy}.vco)
  set file = wakeup_{$copy}.dat
  wrdata $file en venvpin vcpin vco
end
.endc
.end
