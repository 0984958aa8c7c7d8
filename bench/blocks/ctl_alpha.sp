controller gain law: I_G against iED

VDD vdd 0 {vdd}
IIED ied 0 10n
IREF iedref 0 10n
IAGC iagcref 0 30n
IBC vdd ibctl 30n
XDUT vdd 0 ied iedref iagcref ibctl ig vb vb ys ys rys rys pc pc iagcref controller

* I_G INTO A DIODE LIKE THE VGA TAIL INPUT
VIG ig igd 0
XMD igd igd 0 0 sg13_lv_nmos w=20u l=2u

.control
set noaskquit
dc IIED 1n 30n 0.25n
let ig = i(vig)
let ied = 1e-9 + 0.25e-9 * vector(117)
* points 1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30 nA on the 0.25 nA grid
let idx = vector(13)
let idx[0] = 0
let idx[1] = 4
let idx[2] = 8
let idx[3] = 12
let idx[4] = 16
let idx[5] = 20
let idx[6] = 28
let idx[7] = 36
let idx[8] = 44
let idx[9] = 56
let idx[10] = 76
let idx[11] = 96
let idx[12] = 116
let lx = vector(11)
let ly = vector(11)
let k = 0
while k < 13
  let j = idx[k]
  let iedk = ied[j] * 1e9
  let igk = ig[j] * 1e9
  echo "ig_na_ied_$&iedk = $&igk"
  if k > 1
    let lx[k - 2] = ln(ied[j])
    let ly[k - 2] = ln(ig[j])
  end
  let k = k + 1
end

* LEAST-SQUARES SLOPE OVER 3 TO 30 NA
let mx = mean(lx)
let my = mean(ly)
let slope = mean((lx - mx) * (ly - my)) / mean((lx - mx) * (lx - mx))
let alpha = -slope
let dev_db = 20 * abs(ly - my - slope * (lx - mx)) / ln(10)
let law_dev_db = vecmax(dev_db)
let k_gain = ig[36] / 30e-9
echo "alpha = $&alpha"
echo "law_dev_db = $&law_dev_db"
echo "k_gain = $&k_gain"

* CLAMP WITH THE DETECTOR NEARLY SILENT
alter iied dc = 0.3n
op
let clamp_units = i(vig) / 30e-9
echo "vb_clamp = $&v(vb)"
echo "vg_clamp = $&v(xdut.vg)"
echo "pc_clamp = $&v(pc)"
echo "clamp_units = $&clamp_units"
.endc
.end
