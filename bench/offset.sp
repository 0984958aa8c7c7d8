PUMLA offset: settled output DC against VCM at the forced 1x and 8x states and at the clamp
.include circuit/pumla_channel.spice
.include bench/fixture.spice
* The operating point is the state reached once every coupling capacitor has settled,
* which a transient cannot reach at the sub-hertz coupling corners. Each state gets its own.
.param ten=0 g0=0 g3=0
VSRC src 0 0
VTE ten 0 {ten * vdd}
VG0 gsel0 0 {g0 * vdd}
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 {g3 * vdd}
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
foreach state 1 8 0
  alterparam ten = 1
  alterparam g0 = 0
  alterparam g3 = 0
  if $state = 1
    alterparam g0 = 1
  end
  if $state = 8
    alterparam g3 = 1
  end
  if $state = 0
    alterparam ten = 0
  end
  reset
  op
  let offset = (v(vout) - v(vcm)) * 1e3
  echo "vout_offset_mv = $&offset"
end
.endc
.end
