PUMLA law: settled output against input from 1 to 100 mVpk at 1 kHz
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* One staircase from 1 to 100 mVpk. The tone fades in to 1 mVpk over 20 ms from the operating point
* at the clamp and then rises to each next level on a zero crossing every 25 ms. Rising steps
* settle at the attack rate, while a level started from the clamp or from above settles at the
* release rate, which at ss_cold took longer than 100 ms. The post reads the last 10 cycles of each
* level and fails unless their two halves agree within 0.1 dB.
BSRC src 0 v = (1m * min(time / 20m, 1) + 1m * (time > 60m) + 3m * (time > 85m) + 5m * (time > 110m) + 10m * (time > 135m) + 30m * (time > 160m) + 50m * (time > 185m)) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
tran 10u 210m 0 10u
wrdata law.txt v(vout)
.endc
.end
