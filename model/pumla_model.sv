// Real-number timed model of the PUMLA channel, one update per time step.
`timescale 1us / 1ns

module pumla_model #(
  parameter real DT_US       = 1.0,      // time step
  parameter real VCM         = 0.5,      // output common mode, V
  parameter real F_COUPLE_HZ = 10.0,     // input coupling corner
  parameter real GAIN_UNIT   = 0.96,     // VGA gain per unit of I_G
  parameter real F_VGA_HZ    = 15.0e3,   // VGA output pole
  parameter real G_ED        = 107.0e-9, // rectifier transconductance, A/V
  parameter real I_IDLE      = 0.67e-9,  // rectifier output at zero signal, A
  parameter real TAU_A_MS    = 3.7,      // detector attack
  parameter real TAU_R_MS    = 110.0,    // detector release
  parameter real ALPHA       = 2.97,     // power-law exponent
  parameter real K           = 1.0,      // I_G / IAGCRef at iED = IEDRef
  parameter real I_EDREF     = 10.0e-9,  // A
  parameter real CLAMP_UNITS = 61.7,     // I_G clamp in units of IAGCRef
  parameter real TAU_T_MS    = 0.15      // controller lag
) (
  input  real        vin,      // input tone about 0 V
  input  logic       test_en,
  input  logic [3:0] gsel,
  output real        vout,
  output real        ied,      // detector output, A
  output real        units     // I_G in units of IAGCRef
);

  localparam real PI = 3.141592653589793;
  localparam real DT = DT_US * 1.0e-6;

  real vin_hp, vin_last;   // input after the coupling corner
  real vout_ac;            // VGA output about VCM
  real irect;              // full-wave rectified current
  real units_loop;         // controller output with its lag
  real units_target;

  initial begin
    vin_hp     = 0.0;
    vin_last   = 0.0;
    vout_ac    = 0.0;
    ied        = I_IDLE;
    units_loop = CLAMP_UNITS;
    units      = CLAMP_UNITS;
    vout       = VCM;
  end

  function automatic real forced_units(input logic [3:0] select);
    forced_units = (select[0] ? 1.0 : 0.0) + (select[1] ? 2.0 : 0.0)
                 + (select[2] ? 4.0 : 0.0) + (select[3] ? 8.0 : 0.0);
  endfunction

  always #(DT_US) begin
    // INPUT COUPLING
    vin_hp   = vin_hp + (vin - vin_last) - vin_hp * 2.0 * PI * F_COUPLE_HZ * DT;
    vin_last = vin;

    // VGA
    units   = test_en ? forced_units(gsel) : units_loop;
    vout_ac = vout_ac + (GAIN_UNIT * units * vin_hp - vout_ac) * 2.0 * PI * F_VGA_HZ * DT;
    vout    = VCM + vout_ac;

    // RECTIFIER
    irect = G_ED * ((vout_ac < 0.0) ? -vout_ac : vout_ac) + I_IDLE;

    // PEAK DETECTOR
    if (irect > ied)
      ied = ied + (irect - ied) * DT / (TAU_A_MS * 1.0e-3);
    else
      ied = ied - ied * DT / (TAU_R_MS * 1.0e-3);

    // POWER-LAW CONTROLLER
    units_target = K * ((I_EDREF / ied) ** ALPHA);
    if (units_target > CLAMP_UNITS)
      units_target = CLAMP_UNITS;
    units_loop = units_loop + (units_target - units_loop) * DT / (TAU_T_MS * 1.0e-3);
  end

endmodule
