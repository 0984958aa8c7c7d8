// Real-number timed model of the PUMLA channel, one update per time step DT_US.
//
//   input coupling   vin_hp  = vin high-passed at F_COUPLE_HZ
//   VGA              aV      = units * g(units),  vout = VCM + aV * vin_hp through a pole at F_VGA_HZ
//                    g(units) is the gain per unit of I_G, taken at 1, 4, 16 and 64 units and
//                    interpolated in log2(units); it falls at the clamp as the Gm1 doublet leaves weak inversion
//   rectifier        irect   = sqrt((G_ED * (vout - VCM))^2 + I_IDLE^2)
//   peak detector    iED     rises towards G_PD * irect with TAU_A_MS and falls towards zero with TAU_R_MS
//   controller       units   = min(K * (I_EDREF / iED)^ALPHA, CLAMP_UNITS), lagged by TAU_T_MS
//   test mode        units   = FORCED_UNIT * (GSEL weights 1, 2, 4, 8) when TEST_EN is high
//
// The defaults are the typical corner's figures printed by the model bench (bench/model/run.py) on the
// schematic cells with the extracted VGA core; the bench overrides every one of them at the corner in hand.
`timescale 1us / 1ns

module pumla_model #(
  parameter real DT_US       = 1.0,       // time step
  parameter real VDD         = 1.2,       // supply, V; VOUT stays within the rails
  parameter real VCM         = 0.5,       // output common mode, V
  parameter real F_COUPLE_HZ = 76.0,      // input coupling corner
  parameter real GAIN_U1     = 0.961,     // VGA gain per unit of I_G at 1 unit
  parameter real GAIN_U4     = 0.949,     // ... at 4 units
  parameter real GAIN_U16    = 0.926,     // ... at 16 units
  parameter real GAIN_U64    = 0.681,     // ... at 64 units, near the clamp
  parameter real F_VGA_HZ    = 9.07e3,    // VGA output pole
  parameter real FORCED_UNIT = 1.005,     // I_G of the GSEL0 weight in units of IAGCRef
  parameter real G_ED        = 115.0e-9,  // rectifier transconductance, A/V
  parameter real I_IDLE      = 0.67e-9,   // rectifier output at zero signal, A
  parameter real G_PD        = 1.112,      // detector output per unit of rectified current
  parameter real TAU_A_MS    = 2.94,      // detector attack
  parameter real TAU_R_MS    = 189.0,     // detector release
  parameter real ALPHA       = 3.01,      // power-law exponent
  parameter real K           = 1.003,     // I_G / IAGCRef at iED = IEDRef
  parameter real I_EDREF     = 10.25e-9,  // A
  parameter real CLAMP_UNITS = 61.2,      // I_G clamp in units of IAGCRef
  parameter real TAU_T_MS    = 0.147      // controller lag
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
    ied        = G_PD * I_IDLE;
    units_loop = CLAMP_UNITS;
    units      = CLAMP_UNITS;
    vout       = VCM;
  end

  function automatic real forced_units(input logic [3:0] select);
    forced_units = FORCED_UNIT * ((select[0] ? 1.0 : 0.0) + (select[1] ? 2.0 : 0.0)
                                + (select[2] ? 4.0 : 0.0) + (select[3] ? 8.0 : 0.0));
  endfunction

  // Gain per unit of I_G, linear in log2(units) between the four measured points, flat beyond them.
  function automatic real gain_per_unit(input real u);
    real x;
    x = $ln((u < 1.0) ? 1.0 : (u > 64.0) ? 64.0 : u) / $ln(4.0);   // 0, 1, 2, 3 at 1, 4, 16, 64 units
    if (x < 1.0)      gain_per_unit = GAIN_U1  + (GAIN_U4  - GAIN_U1)  * x;
    else if (x < 2.0) gain_per_unit = GAIN_U4  + (GAIN_U16 - GAIN_U4)  * (x - 1.0);
    else              gain_per_unit = GAIN_U16 + (GAIN_U64 - GAIN_U16) * (x - 2.0);
  endfunction

  always #(DT_US) begin
    // INPUT COUPLING
    vin_hp   = vin_hp + (vin - vin_last) - vin_hp * 2.0 * PI * F_COUPLE_HZ * DT;
    vin_last = vin;

    // VGA
    units   = test_en ? forced_units(gsel) : units_loop;
    vout_ac = vout_ac + (units * gain_per_unit(units) * vin_hp - vout_ac) * 2.0 * PI * F_VGA_HZ * DT;
    if (vout_ac > VDD - VCM) vout_ac = VDD - VCM;
    if (vout_ac < -VCM)      vout_ac = -VCM;
    vout    = VCM + vout_ac;

    // RECTIFIER
    irect = $sqrt((G_ED * vout_ac) ** 2 + I_IDLE ** 2);

    // PEAK DETECTOR
    if (G_PD * irect > ied)
      ied = ied + (G_PD * irect - ied) * DT / (TAU_A_MS * 1.0e-3);
    else
      ied = ied - ied * DT / (TAU_R_MS * 1.0e-3);

    // POWER-LAW CONTROLLER
    units_target = K * ((I_EDREF / ied) ** ALPHA);
    if (units_target > CLAMP_UNITS)
      units_target = CLAMP_UNITS;
    units_loop = units_loop + (units_target - units_loop) * DT / (TAU_T_MS * 1.0e-3);
  end

endmodule
