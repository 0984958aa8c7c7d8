PUMLA channel startup: whole channel with a 1 mVpk tone after supply ramps of 10 us and 10 ms from 0 V
.include circuit/pumla_channel.spice
VFAST vfast 0 pwl(0 0 10u {vdd})
VSLOW vslow 0 pwl(0 0 10m {vdd})

VSRC src 0 sin(0 1m 1k)
RS1 src vin1 10k
X1 vfast 0 vin1 o1 vcm1 at1 0 0 0 0 0 0 0 pumla_channel
CL1 o1 0 1p
CA1 at1 0 2p
RS2 src vin2 10k
X2 vslow 0 vin2 o2 vcm2 at2 0 0 0 0 0 0 0 pumla_channel
CL2 o2 0 1p
CA2 at2 0 2p

.control
save v(o1) v(o2) v(vcm1) v(vcm2) v(x1.xcore.pre) v(x2.xcore.pre) v(vfast)
tran 10u 60m 0 10u
wrdata settle_fast.txt v(o1)
wrdata settle_slow.txt v(o2)

* PRE FALL
let half = v(vfast)[length(time) - 1] / 2
meas tran pre_fall_fast when v(x1.xcore.pre) = $&half fall=1
meas tran pre_fall_slow when v(x2.xcore.pre) = $&half fall=1

* VOUT DC AFTER PRE
* The last 1 ms window (one tone cycle) whose mean of VOUT - VCM lies outside 40 mV ends the DC settling.
let tstop = time[length(time) - 1]
let offset_fast = v(o1) - v(vcm1)
let offset_slow = v(o2) - v(vcm2)
let last_fast = pre_fall_fast
let t = pre_fall_fast
while t + 1m <= tstop
  let t1 = t + 1m
  meas tran window avg offset_fast from=$&t to=$&t1
  if abs(window) > 40m
    let last_fast = t1
  end
  let t = t1
end
let last_slow = pre_fall_slow
let t = pre_fall_slow
while t + 1m <= tstop
  let t1 = t + 1m
  meas tran window avg offset_slow from=$&t to=$&t1
  if abs(window) > 40m
    let last_slow = t1
  end
  let t = t1
end

* END LEVEL
let tail = tstop - 10m
meas tran pp_fast pp v(o1) from=$&tail to=$&tstop
meas tran pp_slow pp v(o2) from=$&tail to=$&tstop
meas tran dc_fast avg offset_fast from=$&tail to=$&tstop
meas tran dc_slow avg offset_slow from=$&tail to=$&tstop

let pre_fall_fast_ms = pre_fall_fast * 1e3
let pre_fall_slow_ms = pre_fall_slow * 1e3
let dc_settle_fast_ms = (last_fast - pre_fall_fast) * 1e3
let dc_settle_slow_ms = (last_slow - pre_fall_slow) * 1e3
let end_fast_mvpk = pp_fast * 500
let end_slow_mvpk = pp_slow * 500
let end_offset_fast_mv = dc_fast * 1e3
let end_offset_slow_mv = dc_slow * 1e3
echo "pre_fall_fast_ms = $&pre_fall_fast_ms"
echo "pre_fall_slow_ms = $&pre_fall_slow_ms"
echo "vout_dc_settle_fast_ms = $&dc_settle_fast_ms"
echo "vout_dc_settle_slow_ms = $&dc_settle_slow_ms"
echo "vout_end_fast_mvpk = $&end_fast_mvpk"
echo "vout_end_slow_mvpk = $&end_slow_mvpk"
echo "vout_end_offset_fast_mv = $&end_offset_fast_mv"
echo "vout_end_offset_slow_mv = $&end_offset_slow_mv"
.endc
.end
