THD step channel: the whole channel, I_G set by its own loop
.include circuit/pumla_channel.spice
.include bench/fixture.spice
VSRC src 0 sin(0 100m 1k)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
tran 5u 40m 28m 5u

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
