PUMLA model extraction: controller law, clamp and lag, fed by the bias block
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
XB vdd 0 pre vcm iref2 iagc iedref ibv ibs ibr ibp ibc ibm bias

* OTHER BIAS OUTPUTS INTO DIODES
XL0 iref2 iref2 0 0 sg13_lv_nmos w=2u l=8u
XL1 ibv ibv 0 0 sg13_lv_nmos w=2u l=8u
XL2 ibs ibs 0 0 sg13_lv_nmos w=2u l=8u
XL3 ibr ibr 0 0 sg13_lv_nmos w=2u l=8u
XL4 ibp ibp 0 0 sg13_lv_nmos w=2u l=8u
XL5 ibm ibm 0 0 sg13_lv_nmos w=2u l=8u

* REFERENCES INTO THE CONTROLLER THROUGH AMMETERS
VMA iagc iagc_c 0
VME iedref iedref_c 0

* iED is drawn from the log diode as the detector's NMOS output draws it; its step sets the lag.
IIED ied 0 dc 10n pwl(0 10n 0.2m 10n 0.201m 11n)
XC vdd 0 ied iedref_c iagc_c ibc ig vb vb ys ys rys rys pc pc iagc_c controller

* I_G INTO A COPY OF THE VGA'S IG STACK
VMG ig igs 0
XK1 igs igs igm 0 sg13_lv_nmos w=4u l=4u
XK2 igs igs igm 0 sg13_lv_nmos w=4u l=4u
XD1 igm igm 0 0 sg13_lv_nmos w=4u l=8u
XD2 igm igm 0 0 sg13_lv_nmos w=4u l=8u

.control
set noaskquit
op
let iagcref = -i(vma)
let iedref = -i(vme)
let iedref_na = iedref * 1e9
let iagcref_na = iagcref * 1e9
echo "iedref_na = $&iedref_na"
echo "iagcref_na = $&iagcref_na"
set iedref = $&iedref
set iagcref = $&iagcref

* LAW: iED from 0.4 to 1.4 times IEDRef, 41 points, the span that 2 to 50 mVpk at the input drive; below
* 0.35 times IEDRef the law bends into the clamp
let start = 0.4 * $iedref
let stop = 1.4 * $iedref
let stepsize = (stop - start) / 40
set start = $&start
set stepsize = $&stepsize
dc iied $start $&stop $stepsize
let x = ln(($start + $stepsize * vector(41)) / $iedref)
let y = ln(i(vmg) / $iagcref)
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx) * (y - my)) / mean((x - mx) * (x - mx))
let alpha = -slope
let fit_error_db = vecmax(20 * abs(y - my - slope * (x - mx)) / ln(10))
* K is the fit's value at iED = IEDRef, in units of IAGCRef
let k = exp(my - slope * mx)
echo "alpha = $&alpha"
echo "k = $&k"
echo "law_fit_error_db = $&fit_error_db"

* CLAMP WITH THE DETECTOR NEARLY SILENT
alter iied dc = 0.3n
op
let clamp_units = i(vmg) / $iagcref
echo "clamp_units = $&clamp_units"

* LAG: a 10 % step of iED from 10 nA; tau_t is the 63 % time of log(I_G)
alter iied dc = 10n
tran 1u 1.2m 0 1u
let lg = ln(i(vmg))
meas tran l0 avg lg from=0.15m to=0.2m
meas tran l1 avg lg from=1.1m to=1.2m
let l63 = l0 + 0.632 * (l1 - l0)
meas tran t63 when lg=l63 cross=1 from=0.2m
let tau_t_ms = (t63 - 0.2005m) * 1e3
echo "tau_t_ms = $&tau_t_ms"
.endc
.end
