PUMLA stability: loop gains of Gm2 at VOUT, the offset servo and the controller's G2
.include circuit/pumla_channel.spice
.include bench/loop_fixture.spice
* Each loop is opened at its own port by a 1 TH choke that carries the bias and a 1 TF capacitor
* that injects the test signal. The deck holds one circuit at a time (loop = 1, 2 or 3), so each
* state gets an operating point of its own circuit: the clamp with no tone and the forced 1x state
* for the VGA and servo loops, and for the controller iED of 0.4, 1 and 3 times IEDREF (near
* the 1 mVpk point, near the 100 mVpk point and overload).
.param loop=1 ten=0 g0=0 ied_ratio=1
VDD vdd 0 {vdd}
VTE ten 0 {ten * vdd}
VG0 g0 0 {g0 * vdd}
VOFF off 0 0
VSIG sig 0 dc 0 ac 1

.if (loop == 1)
* VGA FEEDBACK LOOP
RS 0 vin 10k
X1 vdd 0 vin o f o vb vb vcm at ten g0 off off off off off pumla_core
XB o f sig loop_break
CL o 0 1p
CA at 0 2p
.elseif (loop == 2)
* SERVO LOOP
RS 0 vin 10k
X1 vdd 0 vin o o f vb vb vcm at ten g0 off off off off off pumla_core
XB o f sig loop_break
CL o 0 1p
CA at 0 2p
.else
* CONTROLLER LOOP
* The controller alone, fed by the real bias block.
XB vdd iagc iedref ibc loop_bias
* iED is a multiple of a second bias block's IEDREF, so the states sit at the same place in the
* law at every corner. 3 nA fixed was past the clamp at ff_hot, where IEDREF is 14 nA.
XB2 vdd ia2 ie2 ib2c loop_bias
XM6 ib2c ib2c 0 0 sg13_lv_nmos w=2u l=8u
XM8 ia2 ia2 vdd vdd sg13_lv_pmos w=2u l=8u
XRD ie2 ie2 vdd vdd sg13_lv_pmos w=2u l=8u
XRM rn ie2 vdd vdd sg13_lv_pmos w={ied_ratio * 2u} l=8u
XRN rn rn 0 0 sg13_lv_nmos w=2u l=8u
XRO ied rn 0 0 sg13_lv_nmos w=2u l=8u
XC vdd 0 ied iedref iagc ibc ig o f ys ys rys rys pc pc iagc controller
XG ig ig 0 0 sg13_lv_nmos w=8u l=2u
XBR o f sig loop_break
.endif

.control
foreach circuit 1 2 3
  alterparam loop = $circuit
  if $circuit = 3
    set runs = ( 0.4 1 3 )
  else
    set runs = ( 0 1 )
  end

  * The servo crosses at 0.76 Hz at ss_cold, the other loops above 500 Hz. Swept from 0.01 Hz, the
  * VGA loop and later the servo loop at forced 1x at ss_cold had no usable AC solution (the gain
  * jumped between 0 and 280 dB from point to point), so each sweep starts at least a decade below
  * its lowest crossover.
  if $circuit = 2
    set fstart = 0.1
  else
    set fstart = 1
  end
  foreach run $runs
    if $circuit = 3
      alterparam ied_ratio = $run
    else
      alterparam ten = $run
      alterparam g0 = $run
    end
    reset
    ac dec 20 $fstart 100Meg
    let loop_db = db(-v(o) / v(f))
    let loop_deg = 180 / pi * cph(-v(o) / v(f))
    meas ac fu when loop_db = 0 fall = 1
    meas ac phase find loop_deg at = fu
    let pm = 180 + phase
    if $circuit = 1
      echo "vga_pm_deg = $&pm"
    end
    if $circuit = 2
      echo "servo_pm_deg = $&pm"
    end
    if $circuit = 3
      echo "controller_pm_deg = $&pm"
    end
  end
end
.endc
.end
