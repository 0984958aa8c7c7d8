PUMLA model extraction: rectifier transconductance and idle current, detector gain, attack and release
* The rectifier and peak detector are fed by the bias block and driven at VOUT by a 50 mVpk tone, the middle
* of the channel's output range at 2 to 50 mVpk in. The tone starts from a zero crossing at 4 ms and stops at 34 ms.
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
XB vdd 0 pre vcm iref2 iagc iedref ibv ibs ibr ibp ibc ibm bias

* OTHER BIAS OUTPUTS INTO DIODES
XL0 iref2 iref2 0 0 sg13_lv_nmos w=2u l=8u
XL1 ibv ibv 0 0 sg13_lv_nmos w=2u l=8u
XL2 ibs ibs 0 0 sg13_lv_nmos w=2u l=8u
XL3 ibc ibc 0 0 sg13_lv_nmos w=2u l=8u
XL4 ibm ibm 0 0 sg13_lv_nmos w=2u l=8u
XL5 iagc iagc vdd vdd sg13_lv_pmos w=2u l=8u
XL6 iedref iedref vdd vdd sg13_lv_pmos w=2u l=8u

BOUT vout 0 v = v(vcm) + (time > 4m) * (time < 34m) * 50m * sin(6.283185307e3 * time)
XR vdd 0 vout vcm irect ibr pre rectifier
VMR irect_d irect 0
XP vdd 0 irect_d ied iedmon ibp pre peak_detector

* iED is read in a PMOS diode like the controller's log diode; the copy goes to a diode as in the mux.
VM ied_d ied 0
XD ied_d ied_d vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XDM iedmon iedmon vdd vdd sg13_lv_pmos w=1u l=4u

.control
set noaskquit
tran 10u 60m 0 10u
let irect = i(vmr)
let ied = i(vm)
let lied = ln(ied)

* RECTIFIER: idle current before the tone, peak of the rectified tone at the age the channel is read
meas tran idle avg irect from=2m to=4m
meas tran peak50 max irect from=24m to=30m
let idle_na = idle * 1e9
let peak50_na = peak50 * 1e9
echo "idle_na = $&idle_na"
echo "peak50_na = $&peak50_na"

* DETECTOR: iED before the tone and 20 to 26 ms after its start, as the channel's level is read 20 ms after its fade-in
meas tran ied0 avg ied from=2m to=4m
meas tran ied50 avg ied from=24m to=30m
meas tran l0 avg lied from=2m to=4m
meas tran l1 avg lied from=24m to=30m
let l63 = l0 + 0.632 * (l1 - l0)
meas tran ta63 when lied=l63 cross=1 from=4m
let ied0_na = ied0 * 1e9
let ied50_na = ied50 * 1e9
let t63_ms = (ta63 - 4m) * 1e3
echo "ied0_na = $&ied0_na"
echo "ied50_na = $&ied50_na"
echo "attack_t63_ms = $&t63_ms"

* RELEASE: slope of ln(iED) 2 to 24 ms after the tone stops
meas tran lr0 avg lied from=36m to=38m
meas tran lr1 avg lied from=56m to=58m
let tau_r_ms = 20 / (lr0 - lr1)
echo "tau_r_ms = $&tau_r_ms"
.endc
.end
