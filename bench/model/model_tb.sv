// Tone bench around the real-number model: writes VOUT in ngspice's wrdata form (time, value per line),
// so the measurement code reads the model's records and the transistors' alike.
//
// Plusargs (all optional):
//   +out=FILE        record file (default model.txt)
//   +amp_mv=A        tone amplitude at the input, mVpk (default 10)
//   +fade_ms=F       the tone fades in linearly over F ms (default 10; 0 starts it at full level)
//   +step_ms=S       at S ms the amplitude becomes +amp2_mv (default: no step)
//   +amp2_mv=B       amplitude after the step, mVpk (0 stops the tone)
//   +stop_ms=T       record length (default 30)
//   +sample_us=P     record one point every P us (default 10)
//   +ied=FILE        also write iED in A to FILE
// Model parameters are set when compiling, with iverilog -P model_tb.NAME=value.
`timescale 1us / 1ns

module model_tb;
  parameter real VDD         = 1.2;
  parameter real VCM         = 0.5;
  parameter real F_COUPLE_HZ = 76.0;
  parameter real GAIN_U1     = 0.961;
  parameter real GAIN_U4     = 0.949;
  parameter real GAIN_U16    = 0.926;
  parameter real GAIN_U64    = 0.681;
  parameter real F_VGA_HZ    = 9.07e3;
  parameter real FORCED_UNIT = 1.005;
  parameter real G_ED        = 115.0e-9;
  parameter real I_IDLE      = 0.67e-9;
  parameter real G_PD        = 1.112;
  parameter real TAU_A_MS    = 2.94;
  parameter real TAU_R_MS    = 189.0;
  parameter real ALPHA       = 3.01;
  parameter real K           = 1.003;
  parameter real I_EDREF     = 10.25e-9;
  parameter real CLAMP_UNITS = 61.2;
  parameter real TAU_T_MS    = 0.147;

  localparam real PI = 3.141592653589793;

  real vin, vout, ied, units;
  real amp_mv, amp2_mv, fade_ms, step_ms, stop_ms, sample_us, level;
  string out, ied_out;
  integer fout, fied;

  pumla_model #(
    .VDD(VDD), .VCM(VCM), .F_COUPLE_HZ(F_COUPLE_HZ),
    .GAIN_U1(GAIN_U1), .GAIN_U4(GAIN_U4), .GAIN_U16(GAIN_U16), .GAIN_U64(GAIN_U64),
    .F_VGA_HZ(F_VGA_HZ), .FORCED_UNIT(FORCED_UNIT), .G_ED(G_ED), .I_IDLE(I_IDLE), .G_PD(G_PD),
    .TAU_A_MS(TAU_A_MS), .TAU_R_MS(TAU_R_MS), .ALPHA(ALPHA), .K(K), .I_EDREF(I_EDREF),
    .CLAMP_UNITS(CLAMP_UNITS), .TAU_T_MS(TAU_T_MS)
  ) channel (.vin(vin), .test_en(1'b0), .gsel(4'b0000), .vout(vout), .ied(ied), .units(units));

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "model.txt";
    if (!$value$plusargs("amp_mv=%f", amp_mv)) amp_mv = 10.0;
    if (!$value$plusargs("fade_ms=%f", fade_ms)) fade_ms = 10.0;
    if (!$value$plusargs("step_ms=%f", step_ms)) step_ms = -1.0;
    if (!$value$plusargs("amp2_mv=%f", amp2_mv)) amp2_mv = amp_mv;
    if (!$value$plusargs("stop_ms=%f", stop_ms)) stop_ms = 30.0;
    if (!$value$plusargs("sample_us=%f", sample_us)) sample_us = 10.0;
    fout = $fopen(out, "w");
    if (fout == 0) begin
      $display("model_tb: cannot open %s", out);
      $finish(1);
    end
    fied = 0;
    if ($value$plusargs("ied=%s", ied_out)) fied = $fopen(ied_out, "w");
    vin = 0.0;
    #(stop_ms * 1.0e3 + 0.5);
    $fclose(fout);
    if (fied != 0) $fclose(fied);
    $finish;
  end

  // TONE: sine from t = 0, faded in, stepped at step_ms
  always #1 begin
    level = (step_ms >= 0.0 && $realtime >= step_ms * 1.0e3) ? amp2_mv : amp_mv;
    if (fade_ms > 0.0 && $realtime < fade_ms * 1.0e3) level = level * $realtime / (fade_ms * 1.0e3);
    vin = 1.0e-3 * level * $sin(2.0 * PI * 1.0e3 * $realtime * 1.0e-6);
  end

  // RECORD
  always #(sample_us) begin
    $fdisplay(fout, "%.9e %.9e", $realtime * 1.0e-6, vout);
    if (fied != 0) $fdisplay(fied, "%.9e %.9e", $realtime * 1.0e-6, ied);
  end
endmodule
