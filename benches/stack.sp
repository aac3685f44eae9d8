switch-cascode stack on-resistance and off-state current, stack alone

vdrain d 0 dc 0.1
vgate g 0 dc {vdd}
vcascode vco 0 dc 1.2
xstack d g s vco 0 pa_stack

.control
* on at vdd = 0.5 v, cascode gate 0.7 v above it
op
let idrain = -i(vdrain)
if idrain <= 0
  echo "stack: no drain current with the switch on at vco = 1.2 v"
  quit 1
end
let resistance_low_ohm = 0.1 / idrain
print resistance_low_ohm

* on at vdd = 1.1 v
destroy all
alter vcascode dc = 1.8
op
let idrain = -i(vdrain)
if idrain <= 0
  echo "stack: no drain current with the switch on at vco = 1.8 v"
  quit 1
end
let resistance_high_ohm = 0.1 / idrain
print resistance_high_ohm

* off, cascode gate at 1.8 v and drain at 3 v
destroy all
alter vgate dc = 0
alter vdrain dc = 3
op
let off_current_na = -i(vdrain) * 1e9
print off_current_na
quit 0
.endc

.end
