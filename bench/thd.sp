PUMLA thd: 100 mVpk at 1 kHz, settled
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* The tone fades in over 10 ms, as in the law bench. Switched on at full level it drives VOUT rail
* to rail at the clamp gain, and the channel then recovers at the release rate for longer than
* the record. At ss_cold the envelope takes about 100 ms to settle after the fade-in. The post
* reads the last 10 cycles and fails unless the 10 before agree within 0.1 dB.
BSRC src 0 v = 100m * min(time / 10m, 1) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
tran 5u 150m 129m 5u
wrdata thd.txt v(vout)
.endc
.end
