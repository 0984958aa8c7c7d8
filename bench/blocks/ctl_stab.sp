controller G2 loop at vB: phase margin and tau_t

VDD vdd 0 {vdd}

* LOOP BROKEN AT VBFB: 1 TH CLOSES IT AT DC, 1 TF INJECTS AT AC
IIED ied 0 10n
IREF iedref 0 10n
IAGC iagcref 0 30n
IBC vdd ibctl 30n
XDUT vdd 0 ied iedref iagcref ibctl ig vb vbfb ys ys rys rys pc pc iagcref controller
LBRK vb vbfb 1T
CINJ vbfb inj 1T
VINJ inj 0 dc 0 ac 1
VIG ig igd 0
XMD igd igd 0 0 sg13_lv_nmos w=20u l=2u

* CLOSED LOOP FOR THE STEP
IIED2 ied2 0 pwl(0 10n 1m 10n 1.001m 10.5n)
IREF2 iedref2 0 10n
IAGC2 iagcref2 0 30n
IBC2 vdd ibctl2 30n
XDUT2 vdd 0 ied2 iedref2 iagcref2 ibctl2 ig2 vb2 vb2 ys2 ys2 rys2 rys2 pc2 pc2 iagcref2 controller
VIG2 ig2 igd2 0
XMD2 igd2 igd2 0 0 sg13_lv_nmos w=20u l=2u

.control
set noaskquit
let pmv = vector(3)
let fcv = vector(3)
let lev = vector(3)
let lev[0] = 3e-9
let lev[1] = 10e-9
let lev[2] = 30e-9
let k = 0
while k < 3
  let x = lev[k]
  alter iied dc = $&x
  ac dec 40 1 10meg
  let h = v(vb) / v(vbfb)
  let mag = abs(h)
  let ph = cph(h) * 180 / pi
  meas ac fc when mag = 1 fall = 1
  let fcv[k] = fc
  meas ac pm find ph at = fc
  let pmv[k] = pm
  let iedn = x * 1e9
  echo "controller_pm_deg_ied_$&iedn = $&pm"
  echo "crossover_hz_ied_$&iedn = $&fc"
  let k = k + 1
end
let controller_pm_deg = vecmin(pmv)
echo "controller_pm_deg = $&controller_pm_deg"

tran 2u 3m
meas tran v0 find v(vb2) at = 0.99m
meas tran vf find v(vb2) at = 3m
let vt = v0 + 0.632 * (vf - v0)
meas tran t63 when v(vb2) = vt cross = 1 from = 1m
let tau_t_ms = (t63 - 1.0005e-3) * 1e3
echo "tau_t_ms = $&tau_t_ms"
let dvb_mv = (vf - v0) * 1e3
echo "vb_step_mv = $&dvb_mv"
.endc
.end
