PUMLA law: settled output against input from 1 to 100 mVpk at 1 kHz
.include circuit/pumla_channel.spice
.include bench/fixture.spice
.param amp=1m
* The tone fades in over 10 ms from the operating point at the clamp. Switched on at full level
* it drives VOUT rail to rail for the first milliseconds, which no settled figure needs.
BSRC src 0 v = amp * min(time / 10m, 1) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
* Each level starts from the operating point with no tone, where the gain sits at its clamp.
foreach mv 1 2 5 10 20 50 100
  let level = $mv * 1e-3
  alterparam amp = $&level
  reset
  tran 10u 30m 0 10u
  wrdata law_{$mv}.txt v(vout)
  destroy all
end
.endc
.end
