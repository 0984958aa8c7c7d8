PUMLA release: detector release after a 100 to 31.6 mVpk step at VOUT, rectifier and peak detector fed by the bias block
* The detector alone is simulated because the release needs half a second of record.
* VOUT is driven about VCM as the loop-open channel at the 1x state would drive it.
VDD vdd 0 {vdd}
XB vdd 0 pre vcm iref2 iagc iedref ibv ibs ibr ibp ibc ibm bias
XL0 iref2 iref2 0 0 sg13_lv_nmos w=2u l=8u
XL1 ibv ibv 0 0 sg13_lv_nmos w=2u l=8u
XL2 ibs ibs 0 0 sg13_lv_nmos w=2u l=8u
XL3 ibc ibc 0 0 sg13_lv_nmos w=2u l=8u
XL4 ibm ibm 0 0 sg13_lv_nmos w=2u l=8u
XL5 iagc iagc vdd vdd sg13_lv_pmos w=2u l=8u
XL6 iedref iedref vdd vdd sg13_lv_pmos w=2u l=8u
BOUT vout 0 v = v(vcm) + (time < 30m ? 100m : 31.623m) * sin(6.283185307e3 * time)
XR vdd 0 vout vcm irect ibr pre rectifier
XP vdd 0 irect ied iedmon ibp pre peak_detector
* iED is read in a PMOS diode like the controller's log diode; the copy goes to a diode as in the mux.
VM ied_d ied 0
XD ied_d ied_d vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XDM iedmon iedmon vdd vdd sg13_lv_pmos w=1u l=4u
.control
tran 20u 530m 0 20u
let ied = i(VM)
meas tran ied_high avg ied from=20m to=30m
meas tran ied_low avg ied from=510m to=530m
let threshold = ied_high - 0.632 * (ied_high - ied_low)
meas tran t63 when ied = threshold fall=1 from=30m
let tau_r_ms = (t63 - 30m) * 1e3
let ied_high_na = ied_high * 1e9
let ied_low_na = ied_low * 1e9
echo "tau_r_ms = $&tau_r_ms"
echo "ied_100mv_na = $&ied_high_na"
echo "ied_31mv_na = $&ied_low_na"
.endc
.end
