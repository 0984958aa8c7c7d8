THD step rect: bias block, VGA core, servo, rectifier and peak detector with the loop open, I_G searched for 86 mVpk

VDD vdd 0 {vdd}
.param ig_set = 27n
IIG vdd ig {ig_set}
VSRC src 0 dc 0 sin(0 0.1 1k)
RSRC src vin 10k

XB vdd 0 pre vcm iref2 iagcref iedref ibv ibs ibr ibp ibc ibm bias
XV vdd 0 vin vout vout vcm ig iref2 ibv pre isrv gcd gpd vga
XS vdd 0 vout vout vcm isrv ibs pre gcd gpd servo
XR vdd 0 vout vcm irect ibr pre rectifier
XP vdd 0 irect ied iedmon ibp pre peak_detector

* LOAD
CL vout 0 1p

* GAIN SEARCH
* I_G starts at 0.9 of the 30 nA unit and is scaled three times by the output error, as on the
* core bench, so every step holds the output near 86 mVpk. Every run starts from reset.
.control
set target = 0.086
set ig_now = 27e-9
set pass = 0
while $pass < 3
  alterparam ig_set = $ig_now
  reset
  tran 5u 25m 15m 5u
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
tran 5u 40m 28m 5u
let ig_na = $ig_now * 1e9
echo ig_na = $&ig_na

* HARMONICS
* The last ten cycles (30 to 40 ms), as the thd bench's post reads them.
linearize v(vout)
let vo = v(vout)[400,2399]
let tw = time[400,2399]
let w = 2*pi*1k*tw
let x = vo - mean(vo)
let h = vector(10)
let k = 1
while k < 10
  let h[k] = 2*sqrt(mean(x*cos(k*w))^2 + mean(x*sin(k*w))^2)
  let k = k + 1
end
let thd = db(sqrt(h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2 + h[6]^2 + h[7]^2 + h[8]^2 + h[9]^2)/h[1])
let hd2 = db(h[2]/h[1])
let hd3 = db(h[3]/h[1])
let out_mvpk = 1000 * h[1]
let vout_dc = mean(vo)
echo thd_dbc = $&thd
echo hd2_dbc = $&hd2
echo hd3_dbc = $&hd3
echo out_mvpk = $&out_mvpk
echo vout_dc = $&vout_dc
.endc
.end
