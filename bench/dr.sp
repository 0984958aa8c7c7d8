PUMLA dr: largest input at -40 dBc THD over the integrated input noise
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* The tone fades in over 10 ms and steps to 200 and 400 mVpk at 120 and 150 ms, on zero crossings.
* Each level is read over the last 10 cycles before the next step, and the post fails unless the
* two halves of that window agree within 0.1 dB.
VSRC src src2 dc 0 ac 1
BSRC src2 0 v = (100m * min(time / 10m, 1) + 100m * (time > 120m) + 200m * (time > 150m)) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
* Noise first, at the clamp gain that the operating point with no tone gives.
noise v(vout) VSRC dec 20 100 8k
setplot noise2
let vn = inoise_total
wrdata dr_noise.txt vn
tran 5u 180m 99m 5u
wrdata dr.txt v(vout)
.endc
.end
