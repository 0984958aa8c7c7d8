PUMLA noise split: output noise by device at the clamp gain, 100 Hz to 8 kHz, loop held
.include circuit/pumla_channel.spice
.include bench/fixture.spice
VSRC src 0 dc 0 ac 1
VTE ten 0 0
VG0 gsel0 0 0
VG1 gsel1 0 0
VG2 gsel2 0 0
VG3 gsel3 0 0
VA0 asel0 0 0
VA1 asel1 0 0
CAT atest 0 2p
.control
* CLAMP GAIN
ac lin 1 1k 1k
let gain_db = db(v(vout) / v(vin))
echo "clamp_gain_db = $&gain_db"

* DEVICE SUMMARY
* The last argument asks for the per-device integrated noise. tools/noise_table.py reads contrib.txt.
noise v(vout) VSRC dec 20 100 8k 1
setplot noise2
let vn_in_uvrms = inoise_total * 1e6
let vn_out_uvrms = onoise_total * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_out_uvrms = $&vn_out_uvrms"
print all > contrib.txt
.endc
.end
