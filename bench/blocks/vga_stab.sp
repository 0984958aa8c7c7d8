VGA loop gains: Gm2 feedback broken at VFB, servo broken at VSNS

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
IIG vdd ig 30n
IREF2 vdd iref2 60n
IBV vdd ibv 30n
IBS vdd ibs 30n
RSRC vin 0 10k

XV vdd 0 vin vout vfb vcm ig iref2 ibv pre isrv gcd gpd vga
XS vdd 0 vout vsns vcm isrv ibs pre gcd gpd servo
CL vout 0 1p

* LOOP BREAKS
* DC is closed through 1 TH, the test signal enters through 1 TF. CREP stands in for the
* VFB input capacitance (1 pF in series with 5.1 pF) that VOUT loses when VFB is driven.
LFB vout vfb 1T
CFB vfb ninj 1T
VINJ ninj 0 dc 0 ac 0
CREP vout 0 0.84p
LSN vout vsns 1T
CSN vsns nins 1T
VINS nins 0 dc 0 ac 0

* OPERATING POINT AID (see vga_gain)
RAID vout naid 10Meg
LAID naid vcm 1T

.control
set units = degrees

* Gm2 loop at one unit
alter VINJ ac = 1
ac dec 20 10 10Meg
let t = -v(vout)/v(vfb)
let tm = mag(t)
let ph = 180 + cph(t)
meas ac vga_pm_deg find ph when tm=1 fall=1
meas ac vga_ugf_hz when tm=1 fall=1
echo vga_ugf_hz = $&vga_ugf_hz
echo vga_pm_deg = $&vga_pm_deg
alter VINJ ac = 0

* servo loop at one unit and at the clamp, Gm2 loop closed again
alter LFB = 1e-9
alter CFB = 1e-24
alter CREP = 1e-24
alter VINS ac = 1
foreach ig_now 30e-9 1.92e-6
  alter IIG dc = $ig_now
  op
  let off = 1000 * abs(v(vout) - v(vcm))
  if $ig_now = 30e-9
    echo vout_off_mv_1x = $&off
  else
    echo vout_off_mv_clamp = $&off
  end
  ac dec 20 1m 100k
  let t = -v(vout)/v(vsns)
  let tm = mag(t)
  let ph = 180 + cph(t)
  meas ac pm find ph when tm=1 fall=1
  meas ac f_ugf when tm=1 fall=1
  if $ig_now = 30e-9
    echo servo_pm_deg_1x = $&pm
    echo servo_ugf_hz_1x = $&f_ugf
  else
    echo servo_pm_deg_clamp = $&pm
    echo servo_ugf_hz_clamp = $&f_ugf
  end
end
.endc
.end
