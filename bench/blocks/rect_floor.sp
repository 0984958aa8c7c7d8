rectifier floor: idle current into IRECT against the rectified signal at the output level of 1 mVpk in

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)

* 25 mVpk is the lowest output at 1 mVpk in that the output change allows, 12 dB under the
* 100 mVpk at which iED equals IEDRef.
.subckt floorcell vdd vcm pre amp=0
BIB vdd ib I = 30n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
VSIG vout vcm sin(0 {amp} 1k 3m)
VR vr 0 {vdd-0.5}
XR vdd 0 vout vcm irect ib pre rectifier
VM irect vr 0
.ends

X0 vdd vcm pre floorcell amp=0
X1 vdd vcm pre floorcell amp=0.025

.tran 5u 20m
.save i(v.x0.vm) i(v.x1.vm)

.control
run
meas tran idle avg i(v.x0.vm) from=10m to=20m
meas tran peak min i(v.x1.vm) from=10m to=20m
let idle_na = -1e9 * idle
let signal_na = -1e9 * (peak - idle)
let signal_to_idle = signal_na / idle_na
echo "idle_na = $&idle_na"
echo "signal_na = $&signal_na"
echo "signal_to_idle = $&signal_to_idle"
.endc
.end
