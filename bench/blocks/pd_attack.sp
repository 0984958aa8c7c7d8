peak detector: attack and release on tone steps at VOUT

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)

* bias currents follow UT/R like the reference
BIBR vdd ibr I = 30n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
BIBP vdd ibp I = 30n * (temper + 273.15) / 300.15 * 260 / rsh_rppd

* tone steps at zero crossings: 31.6 mVpk, up to 100 mVpk at 40 ms, down to 31.6 mVpk at 60 ms
VAMP amp 0 pwl(0 0 3m 0 3.001m 0.0316 40m 0.0316 40.001m 0.1 60m 0.1 60.001m 0.0316)
BOUT vout 0 V = 0.5 + v(amp) * sin(6.283185307e3 * time)

XR vdd 0 vout vcm irect ibr pre rectifier
XP vdd 0 irect ied iedmon ibp pre peak_detector
VIED vied 0 0.8
VM1 vied ied 0
VMON vmon 0 0.6
VM2 vmon iedmon 0

* the release needs 190 ms of record to reach 0.7 at tau_r = 530 ms
.tran 5u 250m
.save v(xp.vc) i(vm1) i(vm2) v(irect)

.control
run
let ied = i(vm1)
let lied = ln(abs(i(vm1)) + 1e-15)
meas tran i31 avg ied from=35m to=40m
meas tran i100 avg ied from=55m to=60m
meas tran imax max ied from=57m to=59m
meas tran imin min ied from=57m to=59m
meas tran l31 avg lied from=35m to=40m
meas tran l100 avg lied from=55m to=60m
meas tran mon100 avg i(vm2) from=55m to=60m
let l63 = l31 + 0.632 * (l100 - l31)
meas tran t63 when lied=l63 cross=1 from=40m
let i63 = i31 + 0.632 * (i100 - i31)
meas tran tl63 when ied=i63 cross=1 from=40m
let ia = 0.9 * i100
let ib = 0.7 * i100
meas tran tra when ied=ia cross=1 from=60m
meas tran trb when ied=ib cross=1 from=60m
let tau_a = (t63 - 40m) * 1e3
let tau_a_lin = (tl63 - 40m) * 1e3
let tau_r = (trb - tra) / ln(0.9 / 0.7) * 1e3
let ied31 = i31 * 1e9
let ied100 = i100 * 1e9
let ripple = 100 * (imax - imin) / i100
let monerr = 100 * (mon100 / i100 - 1)
echo "ied_31_na = $&ied31"
echo "ied_100_na = $&ied100"
echo "tau_a_ms = $&tau_a"
echo "tau_a_lin_ms = $&tau_a_lin"
echo "tau_r_ms = $&tau_r"
echo "ripple_pct = $&ripple"
echo "mon_error_pct = $&monerr"
.endc
.end
