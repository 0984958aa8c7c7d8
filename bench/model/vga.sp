PUMLA model extraction: VGA gain against I_G, its output pole and input coupling corner, fed by the bias block
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
XB vdd 0 pre vcm iref2 iagc iedref ibv ibs ibr ibp ibc ibm bias

* IAGCREF INTO A DIODE THROUGH AN AMMETER, OTHER UNUSED OUTPUTS INTO DIODES
VMA iagc iagc_d 0
XL5 iagc_d iagc_d vdd vdd sg13_lv_pmos w=2u l=8u
XL6 iedref iedref vdd vdd sg13_lv_pmos w=2u l=8u
XL3 ibc ibc 0 0 sg13_lv_nmos w=2u l=8u
XL4 ibp ibp 0 0 sg13_lv_nmos w=2u l=8u

* SIGNAL PATH AS IN THE CHANNEL
* I_G is sourced into the mux's controller input as the exp device sources it; VOUT carries the
* rectifier's coupling and 1 pF.
VSRC src 0 dc 0 ac 1
RS src vin 10k
XV vdd 0 vin vout vout vcm igv iref2 ibv pre isrv gcd gpd vga
XS vdd 0 vout vout vcm isrv ibs pre gcd gpd servo
XR vdd 0 vout vcm irect ibr pre rectifier
XRL irect irect vdd vdd sg13_lv_pmos w=1u l=2u
CL vout 0 1p
IIG vdd igc 30n
VMG igm igv 0
XM vdd 0 ten gs0 0 0 0 0 0 igc igm ibm vout iedmon vcm atest test_mux
XMON iedmon iedmon vdd vdd sg13_lv_pmos w=1u l=4u
CAT atest 0 2p
VTE ten 0 0
VGS gs0 0 0

.control
set noaskquit
op
let iagcref = -i(vma)
set iagcref = $&iagcref
let iagcref_na = iagcref * 1e9
echo "iagcref_na = $&iagcref_na"

* FORCED 1X UNIT THROUGH THE MUX
alter vte dc = $&v(vdd)
alter vgs dc = $&v(vdd)
op
let forced_unit = i(vmg) / $iagcref
echo "forced_unit = $&forced_unit"
alter vte dc = 0
alter vgs dc = 0

* GAIN AT 1 KHZ FROM ONE UNIT TO THE CLAMP
foreach n 1 4 16 64
  let ig_now = $n * $iagcref
  alter iig dc = $&ig_now
  op
  let vout_off_mv = (v(vout) - v(vcm)) * 1e3
  echo "vout_offset_mv_$n = $&vout_off_mv"
  if $n = 1
    ac dec 20 0.5 1meg
    let mag = abs(v(vout))
    meas ac gain_1k find mag at=1k
    let edge = gain_1k / sqrt(2)
    meas ac f_low when mag=edge rise=1
    meas ac f_high when mag=edge fall=1
    echo "f_couple_hz = $&f_low"
    echo "f_vga_hz = $&f_high"
  else
    ac lin 1 1k 1k
    let gain_1k = abs(v(vout))
  end
  echo "gain_1k_$n = $&gain_1k"
  destroy
end
.endc
.end
