PUMLA overload: a 100 mVpk tone switched on at once while the channel sits at the clamp gain
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* No tone before 5 ms, so the operating point and the first cycles hold the clamp gain. The tone
* starts at a zero crossing and drives VOUT rail to rail until the attack acts.
BSRC src 0 v = (time < 5m ? 0 : 0.1) * sin(6.283185307e3 * time)
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
save v(vout)
tran 10u 150m 0 10u
wrdata overload.txt v(vout)
.endc
.end
