PUMLA controller loops: the two gate drivers, the clamp and the reference loop, opened one at a time
* The controller alone, fed by the real bias block. Each loop is opened at its own port pair by a
* 1 TH choke that carries the bias and a 1 TF capacitor that injects the test signal, between the
* nets lo (the loop's output) and lf (where it feeds back). The others stay closed, so each loop
* gain is the one the circuit sees. iED is a multiple of the bias block's IEDREF: 0 is the clamp
* with no input, 0.4, 1 and 3 lie near the 1 mVpk point, near the 100 mVpk point and in overload.
* The clamp loop is open below the clamp, so it is run at the clamp alone. Each sweep is written
* as loop_<name>_<iED in % of IEDREF>.txt for the post's margins.
.param brk=1 ied_ratio=0
.include bench/loop_fixture.spice
VDD vdd 0 {vdd}
VINJ inj 0 dc 0 ac 1

VMR iedref iedref_b 0
BIED ied 0 i = {ied_ratio} * i(VMR)
XG ig ig 0 0 sg13_lv_nmos w=8u l=2u
XBR lo lf inj loop_break

.if (brk == 1)
* EXP GATE DRIVER, OPENED AT THE GATE OF XMQ2
XB vdd iagc iedref_b ibc loop_bias
XC vdd 0 ied iedref iagc ibc ig vb vb lo lf rys rys pc pc iagc controller
.elseif (brk == 2)
* REFERENCE GATE DRIVER, OPENED AT THE GATE OF XMRQ2
XB vdd iagc iedref_b ibc loop_bias
XC vdd 0 ied iedref iagc ibc ig vb vb ys ys lo lf pc pc iagc controller
.elseif (brk == 3)
* CLAMP LOOP, OPENED AT THE GATE OF XMEC
XB vdd iagc iedref_b ibc loop_bias
XC vdd 0 ied iedref iagc ibc ig vb vb ys ys rys rys lo lf iagc controller
.else
* REFERENCE LOOP, OPENED WHERE IAGCREF ENTERS THE REPLICA CHAIN
XB vdd lo iedref_b ibc loop_bias
XC vdd 0 ied iedref lo ibc ig vb vb ys ys rys rys pc pc lf controller
.endif

.control
let k = 0
foreach name exp_driver ref_driver clamp reference
  let k = k + 1
  alterparam brk = $&k
  if k = 3
    set states = ( 0 )
  else
    set states = ( 0 40 100 300 )
  end
  foreach state $states
    let ratio = $state / 100
    alterparam ied_ratio = $&ratio
    reset
    ac dec 40 10 10Meg
    let loop_db = db(-v(lo) / v(lf))
    let loop_deg = 180 / pi * cph(-v(lo) / v(lf))
    set file = loop_{$name}_{$state}.txt
    wrdata $file loop_db loop_deg
  end
end
.endc
.end
