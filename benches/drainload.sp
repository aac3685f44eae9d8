drain load of the output network, devices left out

* the network at D, with VENV through the supply's 1 ohm to ground and RFOUT into 50 ohm
Idrive 0 d dc 0 ac 1
Renv venv 0 1
Rload rfout 0 50
Xload d x rfout venv 0 trap pa_loadnet
Xcoils venv d x rfout trap pa_outnet

.control
ac lin 1 2.6g 2.6g
let zr = real(v(d))
let zi = imag(v(d))
let zp = (zr*zr + zi*zi) / zr
echo "drain_r_ohm = $&zr"
echo "drain_x_ohm = $&zi"
echo "drain_parallel_ohm = $&zp"
.endc
.end
