* Loop break: a 1 TH choke carries the bias from out to fb, and a 1 TF capacitor injects the test
* signal at fb.
.subckt loop_break out fb inj
LB out fb 1T
CB fb inj 1T
.ends loop_break

* Bias block with diode loads on the outputs that the controller does not take
.subckt loop_bias vdd iagc iedref ibc
XB vdd 0 pre vcm iref2 iagc iedref ibv ibs ibr ibp ibc ibm bias
XL1 iref2 iref2 0 0 sg13_lv_nmos w=2u l=8u
XL2 ibv ibv 0 0 sg13_lv_nmos w=2u l=8u
XL3 ibs ibs 0 0 sg13_lv_nmos w=2u l=8u
XL4 ibr ibr 0 0 sg13_lv_nmos w=2u l=8u
XL5 ibp ibp 0 0 sg13_lv_nmos w=2u l=8u
XL6 ibm ibm 0 0 sg13_lv_nmos w=2u l=8u
.ends loop_bias
