VGA feedback transconductor Gm2 against its input

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
IIG vdd ig 30n
IREF2 vdd iref2 60n
IBV vdd ibv 30n
VSRC vin 0 0
VHOLD vout 0 0.5
VSRV isrv 0 0.3
VFB vfb 0 dc 0.5 ac 1 sin(0.5 0.23 1k)

XV vdd 0 vin vout vfb vcm ig iref2 ibv pre isrv gcd gpd vga

.control
* small signal at 1 kHz
ac lin 1 1k 1k
let gm_ss = mag(i(vhold))/1
let gm2_ns = 1e9 * gm_ss
echo gm2_ns = $&gm2_ns
set gm_ref = $&gm_ss

* large signal: fundamental of the output current at 230 mV peak, 10 cycles after 5 settling cycles
tran 2u 15m 5m
linearize i(vhold)
let w = 2*pi*1k*time
let x = i(vhold) - mean(i(vhold))
let h1 = 2*sqrt(mean(x*cos(w))^2 + mean(x*sin(w))^2)
let h3 = 2*sqrt(mean(x*cos(3*w))^2 + mean(x*sin(3*w))^2)
let dev = 100*(h1/0.23/$gm_ref - 1)
let hd3 = db(h3/h1)
echo gm2_dev_230mv_pct = $&dev
echo gm2_hd3_230mv_dbc = $&hd3
.endc
.end
