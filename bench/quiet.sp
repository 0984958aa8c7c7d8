PUMLA quiet: the closed channel with no input, from its operating point, where the gain sits at its clamp
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* No tone and no kick. A loop that is not stable leaves the operating point by itself, so the ripple
* of I_G over the last 0.5 ms of 3 ms shows it. The time step is held at 0.2 us for oscillations up
* to a few hundred kHz.
VSRC src 0 0
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
op
let ig_op_na = @n.xdut.xcore.xctl.xme.nsg13_lv_pmos[ids] * 1e9
echo "ig_op_na = $&ig_op_na"
save @n.xdut.xcore.xctl.xme.nsg13_lv_pmos[ids] v(vout)
tran 0.2u 3m 0 0.2u
let ig = @n.xdut.xcore.xctl.xme.nsg13_lv_pmos[ids]
meas tran ig_max max ig from=2.5m to=3m
meas tran ig_min min ig from=2.5m to=3m
meas tran ig_mean avg ig from=2.5m to=3m
meas tran vout_max max v(vout) from=2.5m to=3m
meas tran vout_min min v(vout) from=2.5m to=3m
let ig_ripple_pct = 100 * (ig_max - ig_min) / ig_mean
let ig_mean_na = ig_mean * 1e9
let vout_ripple_mv = (vout_max - vout_min) * 1e3
echo "ig_ripple_pct = $&ig_ripple_pct"
echo "ig_mean_na = $&ig_mean_na"
echo "vout_ripple_mv = $&vout_ripple_mv"
.endc
.end
