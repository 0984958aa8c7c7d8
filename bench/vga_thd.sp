VGA core distortion at 100 mVpk, 1 kHz from 10 kOhm, at the settled gain for that input

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
.param ig_set = 27n
IIG vdd ig {ig_set}
IREF2 vdd iref2 60n
IBV vdd ibv 30n
VSRV isrv 0 0.3
VSRC src 0 dc 0 sin(0 0.1 1k)
RSRC src vin 10k

XV vdd 0 vin vout vout vcm ig iref2 ibv pre isrv gcd gpd vga

* LOAD
* The rectifier input is its 0.43 pF coupling capacitor in series with 1.9 pF to VSS.
CL vout 0 1p
CRECT vout 0 350f

* GAIN SEARCH
* The channel settles at 100 mVpk to about 86 mVpk out (0.9 of one gain unit at tt). I_G starts
* at 0.9 of the 30 nA unit and is scaled three times by the output error, because the gain per nA
* of I_G moves by a factor of three over the corners. Every run starts from reset, because at
* ss_cold the operating point comes from the transient fallback and would otherwise depend on the
* run before.
.control
set target = 0.086
set ig_now = 27e-9
set pass = 0
while $pass < 3
  alterparam ig_set = $ig_now
  reset
  tran 1u 25m 15m 2u
  linearize v(vout)
  let w = 2*pi*1k*time
  let x = v(vout) - mean(v(vout))
  let h1 = 2*sqrt(mean(x*cos(w))^2 + mean(x*sin(w))^2)
  let ig_next = $ig_now * $target / h1
  set ig_now = $&ig_next
  let pass_next = $pass + 1
  set pass = $&pass_next
end
alterparam ig_set = $ig_now
reset
tran 1u 25m 15m 2u
linearize v(vout)
let w = 2*pi*1k*time
let x = v(vout) - mean(v(vout))
let h = vector(6)
let k = 1
while k < 6
  let h[k] = 2*sqrt(mean(x*cos(k*w))^2 + mean(x*sin(k*w))^2)
  let k = k + 1
end
let thd = db(sqrt(h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2)/h[1])
let hd3 = db(h[3]/h[1])
let out_mvpk = 1000 * h[1]
let vout_dc = mean(v(vout))
let ig_na = $ig_now * 1e9
echo thd_dbc = $&thd
echo hd3_dbc = $&hd3
echo out_mvpk = $&out_mvpk
echo vout_dc = $&vout_dc
echo ig_na = $&ig_na
.endc
.end
