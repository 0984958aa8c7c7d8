VGA input-referred noise at the clamp gain, 100 Hz to 8 kHz

VDD vdd 0 {vdd}
VCM vcm 0 0.5
VPRE pre 0 0
IIG vdd ig 1.92u
IREF2 vdd iref2 60n
IBV vdd ibv 30n
IBS vdd ibs 30n
VSRC src 0 dc 0 ac 1
RSRC src vin 10k

XV vdd 0 vin vout vout vcm ig iref2 ibv pre isrv gcd gpd vga
XS vdd 0 vout vout vcm isrv ibs pre gcd gpd servo
CL vout 0 1p

* OPERATING POINT AID (see vga_gain)
RAID vout naid 10Meg
LAID naid vcm 1T

.control
op
let off = 1000 * abs(v(vout) - v(vcm))
echo vout_off_mv = $&off
noise v(vout) VSRC dec 50 100 8k
setplot noise2
let vn = 1e6 * inoise_total
echo vn_in_uvrms = $&vn
let vo = 1e6 * onoise_total
echo vn_out_uvrms = $&vo
.endc
.end
