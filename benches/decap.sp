driver rail capacitance and series resistance at the carrier, and its leakage, input and EN held low

Vdrv vdrv 0 dc {vdd} ac 1
Rin in 0 50
Ren en 0 100
Xdriver in out vdrv 0 en pa_driver

.control
ac lin 1 2.6g 2.6g
let z = 1 / (-i(vdrv))
let resistance = real(z)
let capacitance = -1e12 / (2 * pi * 2.6e9 * imag(z))
echo "vdrv_cap_pf = $&capacitance"
echo "vdrv_esr_ohm = $&resistance"

* leakage from a transient after the operating point, never from the operating point alone
tran 1n 1u
meas tran leak avg i(vdrv) from=0.5u to=1u
let leakage_na = -1e9 * leak
echo "vdrv_leakage_na = $&leakage_na"
.endc
.end
