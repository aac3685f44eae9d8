auto-bias control loop, loop gain and tracking response

* envelope, control voltage and rail through a package feed
vvenv venvsrc 0 dc 0.7 ac 0
rvenv venvsrc venv 1
vvc vcsrc 0 dc 1.4
rvc vcsrc vc 50
vvddh vddhsrc 0 dc {vddh}
lvddh vddhsrc vddhfeed 1n
rvddh vddhfeed vddh 0.5

* driver rail through a package feed, and enable held high by a logic output
vvdrv vdrvsrc 0 dc {vdd}
lvdrv vdrvsrc vdrvfeed 1n
rvdrv vdrvfeed vdrv 0.5
ven ensrc 0 dc {vdd}
ren ensrc en 100

* control circuit, loop broken between vco and fb
xbias venv vc vco fb vddh 0 vdrv en pa_autobias
vbreak vco fb dc 0 ac 0
iinject 0 vco dc 0 ac 0

* cascode stack as the load
xstack drain gate source vco 0 pa_stack
rdrain venv drain 50
vgate gate 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
set levels = ( 0.3 0.7 1.1 )
set names = ( loop_0p3 loop_0p7 loop_1p1 )
set states = ( on off )
let s = 1
while s <= 2
  set state = $states[$&s]
  if s = 2
    alter vgate dc = 0
  end
  let k = 1
  while k <= 3
    set level = $levels[$&k]
    set name = $names[$&k]
    alter vvenv dc = $level

    op
    let error = 1000*(v(vco) - v(venv) - v(vc)/2)
    echo "{$name}_{$state}_error_mv = $&error"

    * voltage injection
    alter vbreak ac = 1
    alter iinject ac = 0
    alter vvenv ac = 0
    ac dec 40 10k 10g
    set voltage = $curplot

    * current injection
    alter vbreak ac = 0
    alter iinject ac = 1
    ac dec 40 10k 10g
    set current = $curplot

    * loop joined, envelope drive
    alter iinject ac = 0
    alter vvenv ac = 1
    ac dec 40 10k 10g

    * t is the return ratio, about +60 dB at low frequency
    let tv = -{$voltage}.v(vco)/{$voltage}.v(fb)
    let is = {$current}.i(vbreak)
    let ti = (1 - is)/is
    let t = (tv*ti - 1)/(tv + ti + 2)
    let h = v(vco)/v(venv)
    wrdata {$name}_{$state}.dat t h
    let k = k + 1
  end
  let s = s + 1
end
.endc
.end
