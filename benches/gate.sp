gate resistance and capacitance of the switch and cascode, stack alone

* switch on, cascode gate at its level for vdd = 1.1 v
vdrain d 0 dc 0.1
vgate g 0 dc {vdd} ac 0
vcascode vco 0 dc 1.8 ac 0
xstack d g s vco 0 pa_stack

.control
set wr_singlescale
set wr_vecnames

* cascode gate driven, every other port at ac ground
alter vcascode ac = 1
ac lin 196 0.5g 20g
let yre = real(-i(vcascode))
let yim = imag(-i(vcascode))
wrdata cascode.dat yre yim

* switch gate driven
destroy all
alter vcascode ac = 0
alter vgate ac = 1
ac lin 196 0.5g 20g
let yre = real(-i(vgate))
let yim = imag(-i(vgate))
wrdata switch.dat yre yim
quit 0
.endc

.end
