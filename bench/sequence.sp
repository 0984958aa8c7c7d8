PUMLA sequence: the RTL sequencer in Icarus steps the transistor channel through its forced gains
.include circuit/pumla_channel.spice
VDD vdd 0 {vdd}
VSRC src 0 sin(0 5m 1k)
RS src vin 10k
XDUT vdd 0 vin vout vcm atest ten g0 g1 g2 g3 a0 a1 pumla_channel
CL vout 0 1p
CAT atest 0 2p

* SEQUENCER AND TESTER IN ICARUS
* The vvp file is compiled into the run folder by the control block before the transient.
.model tester d_cosim simulation="ivlng" sim_args=["seq_tester.vvp"]
.model todigital adc_bridge(in_low=0.3 in_high=0.6)
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=1u t_fall=1u)
VRUN run 0 0

* SOLVER GRID
* Every SCK edge falls on a multiple of 25 us, and a pin that it moves ramps over the next 1 us.
* These unconnected sources put time points on each grid line and inside it, so no analog step
* straddles a Verilog event: a step rejected back across one stops d_cosim with a time reversal.
* Thinner grids failed that way (sequence-grid). RST_N falls at 1 us, and the SCK grid starts just
* before RST_N rises at 20 ms, because until then nothing in Icarus moves.
VRST grid_rst 0 pwl(0 0 1u 1 2u 1)
RRST grid_rst 0 1k
VGRID grid 0 pulse(0 1 19.9m 1u 1u 11.5u 25u)
RGRID grid 0 1k
* Its corners and the Verilog event times differ by rounding alone, so they are merged.
.option minbreak=1n
ARUN [run] [run_d] todigital
ASEQ [run_d] [done_d ten_d g3_d g2_d g1_d g0_d a1_d a0_d] tester
AOUT [done_d ten_d g3_d g2_d g1_d g0_d a1_d a0_d] [done_s ten_s g3_s g2_s g1_s g0_s a1_s a0_s] toanalog

* PIN DRIVERS, 1 KOHM AND 0.1 PF EACH
RDONE done_s done 1k
CDONE done 0 0.1p
RTEN ten_s ten 1k
CTEN ten 0 0.1p
RG3 g3_s g3 1k
CG3 g3 0 0.1p
RG2 g2_s g2 1k
CG2 g2 0 0.1p
RG1 g1_s g1 1k
CG1 g1 0 0.1p
RG0 g0_s g0 1k
CG0 g0 0 0.1p
RA1 a1_s a1 1k
CA1 a1 0 0.1p
RA0 a0_s a0 1k
CA0 a0 0 0.1p

.control
shell iverilog -g2012 -o seq_tester.vvp $ROOT/rtl/pumla_seq.sv $ROOT/bench/seq/seq_tester.sv
tran 5u 74m 0 5u
wrdata sequence.txt v(vout) v(g0) v(g1) v(g2) v(g3) v(done)
.endc
.end
