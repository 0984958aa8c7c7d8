# Block bench load below the dumps at ff_hot

The mux_steps bench ends IGV in one 8/2 um NMOS diode. At ff_hot that diode holds IGV at only 22 mV
in the 1x state, while the idle weights hold DUMPF at 95 mV, so each off switch XSF1 to XSF3 leaks
into IGV. The bench then gave 17.82 dB from 1x to 8x at ff_hot and 1.29 nA with no weight selected,
and the channel's ff_hot shortfall was first put down to this leakage. In the channel the VGA's
two-diode IG stack holds IGV at 104 mV in the 1x state, level with DUMPF (107 mV), and the forced
currents reach 18.00 dB from 1x to 8x, 0.06 dB under 20 log 8 (attempts record for gain_step_18db).

Fix: the bench keeps its single diode as the worst case and drives a second test mux into a copy
of the VGA's IG stack (XMGK over XMG). That copy gives 17.99 dB from 1x to 8x at ff_hot and 18.05 dB
at tt and ss_cold (`signoff sim signoff/pumla.toml mux_steps --corner CORNER`, schematic).
