test mux forced weights, steering and leakage
* Phases of 1 ms: normal, test with no weight, then weights 1, 2, 4, 8. Edges are 1 us.
.param t1=1m
VDD vdd 0 {vdd}
IBM vdd ibm 30n
IGC vdd igc 100n
Vmeas igv igvd 0
XD igvd igvd 0 0 sg13_lv_nmos w=8u l=2u
VTE ten 0 pwl(0 0 1m 0 1.001m {vdd})
VG0 g0 0 pwl(0 0 2m 0 2.001m {vdd} 3m {vdd} 3.001m 0)
VG1 g1 0 pwl(0 0 3m 0 3.001m {vdd} 4m {vdd} 4.001m 0)
VG2 g2 0 pwl(0 0 4m 0 4.001m {vdd} 5m {vdd} 5.001m 0)
VG3 g3 0 pwl(0 0 5m 0 5.001m {vdd})
VA0 a0 0 0
VA1 a1 0 0
VOUT vout 0 0.5
VVB vb 0 0.6
XM vdd 0 ten g0 g1 g2 g3 a0 a1 igc igv ibm vout iedm vb atest test_mux
IED iedm 0 5n
CAT atest 0 2p

* SECOND MUX INTO THE VGA'S IG STACK
* The single diode above lets IGV fall well below DUMPF at ff_hot, the worst case for the off
* switches. This copy ends in the VGA's own two-diode stack, the load the channel presents.
IBS vdd ibms 30n
IGS vdd igcs 100n
Vstack igvs igvsd 0
XSK1 igvsd igvsd igms 0 sg13_lv_nmos w=4u l=4u
XSK2 igvsd igvsd igms 0 sg13_lv_nmos w=4u l=4u
XSG1 igms igms 0 0 sg13_lv_nmos w=4u l=8u
XSG2 igms igms 0 0 sg13_lv_nmos w=4u l=8u
XMS vdd 0 ten g0 g1 g2 g3 a0 a1 igcs igvs ibms vout iedms vb atests test_mux
IEDS iedms 0 5n
CATS atests 0 2p
.tran 5u 6m
.control
run
meas tran inorm avg i(Vmeas) from=0.5m to=0.95m
meas tran ileak avg i(Vmeas) from=1.5m to=1.95m
meas tran i1 avg i(Vmeas) from=2.5m to=2.95m
meas tran i2 avg i(Vmeas) from=3.5m to=3.95m
meas tran i4 avg i(Vmeas) from=4.5m to=4.95m
meas tran i8 avg i(Vmeas) from=5.5m to=5.95m
meas tran snorm avg i(Vstack) from=0.5m to=0.95m
meas tran sleak avg i(Vstack) from=1.5m to=1.95m
meas tran s1 avg i(Vstack) from=2.5m to=2.95m
meas tran s2 avg i(Vstack) from=3.5m to=3.95m
meas tran s4 avg i(Vstack) from=4.5m to=4.95m
meas tran s8 avg i(Vstack) from=5.5m to=5.95m
let normal_na = inorm*1e9
let leak_na = ileak*1e9
let unit_na = i1*1e9
let step6 = 20*log10(i2/i1)
let step12 = 20*log10(i4/i1)
let step18 = 20*log10(i8/i1)
echo "normal_na = $&normal_na"
echo "leak_na = $&leak_na"
echo "unit_na = $&unit_na"
echo "step6_db = $&step6"
echo "step12_db = $&step12"
echo "step18_db = $&step18"
let stack_normal_na = snorm*1e9
let stack_leak_na = sleak*1e9
let stack_unit_na = s1*1e9
let stack_step6 = 20*log10(s2/s1)
let stack_step12 = 20*log10(s4/s1)
let stack_step18 = 20*log10(s8/s1)
echo "stack_normal_na = $&stack_normal_na"
echo "stack_leak_na = $&stack_leak_na"
echo "stack_unit_na = $&stack_unit_na"
echo "stack_step6_db = $&stack_step6"
echo "stack_step12_db = $&stack_step12"
echo "stack_step18_db = $&stack_step18"
.endc
.end
