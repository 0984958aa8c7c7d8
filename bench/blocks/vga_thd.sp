VGA distortion at 100 mVpk, 1 kHz from 10 kOhm, one unit of I_G

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
IIG vdd ig 30n
IREF2 vdd iref2 60n
IBV vdd ibv 30n
IBS vdd ibs 30n
VSRC src 0 dc 0 sin(0 0.1 1k)
RSRC src vin 10k

* GM1 ALONE, OUTPUT HELD AT VCM
XA vdd 0 vin nhold nhold vcm ig iref2 ibv pre nsrv gcda gpda vga
VHOLD nhold 0 0.5
VSRV nsrv 0 0.3

* CLOSED LOOP WITH SERVO
IIG2 vdd ig2 30n
IREF22 vdd iref22 60n
IBV2 vdd ibv2 30n
XV vdd 0 vin vout vout vcm ig2 iref22 ibv2 pre isrv gcd gpd vga
XS vdd 0 vout vout vcm isrv ibs pre gcd gpd servo
CL vout 0 1p

* OPERATING POINT AID (open at audio frequencies, see vga_gain)
RAID vout naid 10Meg
LAID naid vcm 1T

.control
tran 1u 15m 5m
linearize i(vhold) v(vout)
let w = 2*pi*1k*time
let xi = i(vhold) - mean(i(vhold))
let xv = v(vout) - mean(v(vout))
let hi = vector(6)
let hv = vector(6)
let k = 1
while k < 6
  let hi[k] = 2*sqrt(mean(xi*cos(k*w))^2 + mean(xi*sin(k*w))^2)
  let hv[k] = 2*sqrt(mean(xv*cos(k*w))^2 + mean(xv*sin(k*w))^2)
  let k = k + 1
end
let hd3_gm1 = db(hi[3]/hi[1])
let thd_gm1 = db(sqrt(hi[2]^2 + hi[3]^2 + hi[4]^2 + hi[5]^2)/hi[1])
let hd3_loop = db(hv[3]/hv[1])
let thd_loop = db(sqrt(hv[2]^2 + hv[3]^2 + hv[4]^2 + hv[5]^2)/hv[1])
let out_pk_mv = 1000 * hv[1]
echo gm1_hd3_dbc = $&hd3_gm1
echo gm1_thd_dbc = $&thd_gm1
echo loop_hd3_dbc = $&hd3_loop
echo loop_thd_dbc = $&thd_loop
echo loop_out_mvpk = $&out_pk_mv
.endc
.end
