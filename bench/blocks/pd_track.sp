detector tracking: settled iED against the tone level at VOUT

.param amp=0.01
VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)
BIBR vdd ibr I = 30n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
BIBP vdd ibp I = 30n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
* the bias block's output capacitance, which also keeps the timestep control away from the diode nodes
CBR ibr 0 1p
CBP ibp 0 1p
VAMP vamp 0 pwl(0 0 3m 0 3.001m {amp})
BOUT vout 0 V = 0.5 + v(vamp) * sin(6.283185307e3 * time)
XR vdd 0 vout vcm irect ibr pre rectifier
XP vdd 0 irect ied iedmon ibp pre peak_detector
VIED vied 0 0.8
VM vied ied 0
VMON iedmon 0 0.6

.nodeset v(ibr)=0.3 v(ibp)=0.3
.tran 4.5u 45m 0 4.5u
.save i(vm)

.control
* one level a run, the same sample throughout
alterparam amp = 0.01
reset
run
meas tran i10 avg i(vm) from=40m to=45m
set i10v = "$&i10"
alterparam amp = 0.0316
reset
run
meas tran i31 avg i(vm) from=40m to=45m
set i31v = "$&i31"
alterparam amp = 0.1
reset
run
meas tran i100 avg i(vm) from=40m to=45m
set i100v = "$&i100"
alterparam amp = 0.25
reset
run
meas tran i250 avg i(vm) from=40m to=45m
set i250v = "$&i250"

destroy all

* error against the line through the 100 mVpk point
let e10 = 20 * log10($i10v / $i100v * 10)
let e31 = 20 * log10($i31v / $i100v * 0.1 / 0.0316)
let e250 = 20 * log10($i250v / $i100v * 0.4)
let n10 = 1e9 * $i10v
let n31 = 1e9 * $i31v
let n100 = 1e9 * $i100v
let n250 = 1e9 * $i250v
echo "ied_10_na = $&n10"
echo "ied_31_na = $&n31"
echo "ied_100_na = $&n100"
echo "ied_250_na = $&n250"
echo "track_err_db_10 = $&e10"
echo "track_err_db_31 = $&e31"
echo "track_err_db_250 = $&e250"
.endc
.end
