PUMLA step: +10 dB input steps from 2, 6 and 20 mVpk at a zero crossing
.include circuit/pumla_channel.spice
.include bench/fixture.spice
.param a1=2m
* The tone fades in over 10 ms from the operating point at the clamp. The step lands at 30 ms, a
* whole number of periods, so at a zero crossing of the tone.
BSRC src 0 v = (time < 30m ? a1 * min(time / 10m, 1) : 3.1623 * a1) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
foreach mv 2 6 20
  let amp = $mv * 1e-3
  alterparam a1 = $&amp
  reset
  tran 10u 65m 20m 10u
  wrdata step_{$mv}.txt v(vout)
  destroy all
end
.endc
.end
