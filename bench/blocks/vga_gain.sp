VGA gain against I_G, with servo, 1 kHz from 10 kOhm

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
IIG vdd ig 30n
IREF2 vdd iref2 60n
IBV vdd ibv 30n
IBS vdd ibs 30n
VSRC src 0 dc 0 ac 1
RSRC src vin 10k

XV vdd 0 vin vout vout vcm ig iref2 ibv pre isrv gcd gpd vga
XS vdd 0 vout vout vcm isrv ibs pre gcd gpd servo
CL vout 0 1p

* OPERATING POINT AID
* The servo loop has a DC gain near 1e9 and Newton does not find it at ss_cold. A 10 MOhm path to
* VCM behind 1 TH helps the operating point and is open at every frequency the benches use.
RAID vout naid 10Meg
LAID naid vcm 1T

* OUTPUT FORCING FOR THE HEADROOM CHECK
RFRC vout nfrc 1e15
VFRC nfrc 0 0.5

.control
set units = degrees
set bad = 0
foreach n 1 2 4 8 16 32 64
  let ig_now = 30e-9 * $n
  alter IIG dc = $&ig_now

  * an operating point that ngspice only reached by its transient fallback shows as VOUT off VCM
  op
  let off = abs(v(vout) - v(vcm))
  if off > 0.05
    let nbad = $bad + 1
    set bad = $&nbad
  end
  ac lin 1 1k 1k
  let g = db(v(vout)/v(src))
  echo gain_db_$n = $&g
  if $n = 1
    set g_one = $&g
  else
    let e = g - $g_one - 20*log10($n)
    echo err_db_$n = $&e
  end
end

echo bad_op_points = $bad
alter IIG dc = 30e-9
op
let vo = v(vout)
echo vout_dc = $&vo

* headroom: VOUT forced to VCM -+ 0.25 V at 8 units and at the clamp
alter RFRC = 1
set margin = 1
foreach ig_now 240e-9 1.92e-6
  alter IIG dc = $ig_now
  foreach vf 0.25 0.75
    alter VFRC dc = $vf
    op
    let vd = vector(12)
    let vd[0] = v(vdd) - v(xv.r1)
    let vd[1] = v(xv.r1) - v(vout)
    let vd[2] = v(vout) - v(xv.f3)
    let vd[3] = v(xv.f3)
    let vd[4] = v(vdd) - v(xv.r3)
    let vd[5] = v(xv.r3) - v(vout)
    let vd[6] = v(vout) - v(xv.h3)
    let vd[7] = v(xv.h3)
    let vd[8] = v(vdd) - v(xs.o1)
    let vd[9] = v(xs.o1) - v(vout)
    let vd[10] = v(vout) - v(xs.e3)
    let vd[11] = v(xs.e3)
    let m = minimum(vd)
    if m < $margin
      set margin = $&m
    end
  end
end
let vds_min_mv = 1000 * $margin
echo vds_min_mv = $&vds_min_mv
.endc
.end
