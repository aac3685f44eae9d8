auto-bias control circuit alone, DC tracking over the envelope

* envelope, control voltage and rail through a package feed
Venv venvsrc 0 0.7
Renv venvsrc venv 1
Vc vcsrc 0 1.4
Rc vcsrc vc 50
Vvddh vddhsrc 0 {vddh}
Lvddh vddhsrc vddhfeed 1n
Rvddh vddhfeed vddh 0.5

* driver rail through a package feed, and enable held high by a logic output
Vvdrv vdrvsrc 0 {vdd}
Lvdrv vdrvsrc vdrvfeed 1n
Rvdrv vdrvfeed vdrv 0.5
Ven ensrc 0 {vdd}
Ren ensrc en 100

xbias venv vc vco vco vddh 0 vdrv en pa_autobias

* cascode gate load: 5 pf bypass and the gate itself
xc1 vco 0 cap_cmim w=28.8u l=28.8u
xc2 vco 0 cap_cmim w=28.8u l=28.8u
xc3 vco 0 cap_cmim w=28.8u l=28.8u
xc4 vco 0 cap_cmim w=28.8u l=28.8u
cgate vco 0 2p

.options method=gear reltol=1e-4
.control
dc venv 0.3 1.1 0.2

* a sweep that stops early leaves fewer points, and no figure is printed then
let points = length(v(vco))
if points = 5
  let error = 1000*abs(v(vco) - v(venv) - v(vc)/2)
  let worst = vecmax(error)
  let current = 1000*vecmax(-i(vvddh))
  echo "vco_error_mv = $&worst"
  echo "ictl_ma = $&current"
else
  echo "autobias: dc sweep ended after $&points of 5 points"
end
.endc
.end
