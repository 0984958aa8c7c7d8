// Self-checking bench: the sequencer drives the channel model, and the steps are read at its output.
`timescale 1us / 1ns

module seq_sim_tb;

  localparam real SCK_US  = 50.0;   // 20 kHz
  localparam real TONE_V  = 5.0e-3;
  localparam real PI      = 3.141592653589793;

  logic       RST_N, SCK, CSB, SDI;
  logic       DONE, TEST_EN;
  logic [3:0] GSEL;
  logic [1:0] ASEL;
  real        vin, vout, ied, units;
  integer     failures = 0;

  pumla_seq sequencer (.*);
  pumla_model channel (.vin(vin), .test_en(TEST_EN), .gsel(GSEL), .vout(vout), .ied(ied), .units(units));

  // TONE
  initial vin = 0.0;
  always #1 vin = TONE_V * $sin(2.0 * PI * 1.0e3 * $realtime * 1.0e-6);

  // AMPLITUDE AT 1 KHZ
  real sum_cos, sum_sin;
  integer samples;
  logic measuring = 0;

  always #1 if (measuring) begin
    sum_cos += (vout - 0.5) * $cos(2.0 * PI * 1.0e3 * $realtime * 1.0e-6);
    sum_sin += (vout - 0.5) * $sin(2.0 * PI * 1.0e3 * $realtime * 1.0e-6);
    samples += 1;
  end

  function automatic real amplitude();
    amplitude = 2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / samples;
  endfunction

  // TESTER ACTIONS
  // Data and CSB change while SCK is low; the sequencer samples on the rising edge.
  task automatic edges(input integer count);
    repeat (count) begin
      #(SCK_US / 2) SCK = 1'b1;
      #(SCK_US / 2) SCK = 1'b0;
    end
  endtask

  task automatic frame(input logic [16:0] bits, input integer length);
    CSB = 1'b0;
    for (int k = length - 1; k >= 0; k--) begin
      SDI = bits[k];
      edges(1);
    end
    CSB = 1'b1;
    SDI = 1'b0;
    edges(1);  // owed edge that takes the frame
  endtask

  function automatic logic [15:0] word(input logic [1:0] op, input logic [1:0] asel, input logic [11:0] dwell);
    word = {op, asel, dwell};
  endfunction

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures += 1;
      $display("FAIL at %0t us: %s (TEST_EN %b GSEL %b ASEL %b DONE %b)", $time, what, TEST_EN, GSEL, ASEL, DONE);
    end
  endtask

  task automatic idle_outputs(input string when);
    check(TEST_EN === 1'b0 && GSEL === 4'b0000 && ASEL === 2'b00, {"outputs cleared ", when});
  endtask

  // SEQUENCE WITH STEP MEASUREMENT
  task automatic whole_sequence(input logic [1:0] asel, input integer dwell);
    real level[0:3];
    logic [3:0] expected;
    frame({1'b0, word(2'b01, asel, dwell)}, 16);
    expected = 4'b0001;
    for (int step = 0; step < 4; step++) begin
      check(TEST_EN === 1'b1 && ASEL === asel && GSEL === expected && DONE === 1'b0,
            $sformatf("step %0d outputs at its start", step));
      edges(32 * dwell);
      sum_cos = 0.0;
      sum_sin = 0.0;
      samples = 0;
      // six whole tone periods inside the second half of the step (D of 4 or more)
      fork
        edges(32 * dwell - 1);
        begin
          measuring = 1;
          #6000 measuring = 0;
        end
      join
      level[step] = amplitude();
      check(GSEL === expected, $sformatf("step %0d held for 64 D - 1 edges", step));
      edges(1);
      expected = expected << 1;
    end
    check(DONE === 1'b1, "DONE after 4 x 64 D edges");
    idle_outputs("with DONE");
    for (int step = 1; step < 4; step++) begin
      real step_db = 20.0 * $log10(level[step] / level[0]);
      $display("step_%0d_db = %.3f", 6 * step, step_db);
      check(step_db > 6.0 * step - 0.5 && step_db < 6.0 * step + 0.5,
            $sformatf("model output step %0d within 0.5 dB of %0d dB", step, 6 * step));
    end
  endtask

  initial begin
    RST_N = 1'b0;
    SCK = 1'b0;
    CSB = 1'b1;
    SDI = 1'b0;

    // RESET
    #100 idle_outputs("in reset");
    check(DONE === 1'b0, "DONE low in reset");
    #49900 RST_N = 1'b1;
    edges(2);  // owed after reset release

    // WHOLE SEQUENCE, THEN SCK STOPPED
    whole_sequence(2'b10, 4);
    #20000 check(DONE === 1'b1, "DONE held with SCK stopped");

    // START WITH D = 0 IS IGNORED, BUT CLEARS DONE
    frame({1'b0, word(2'b01, 2'b01, 12'd0)}, 16);
    idle_outputs("after a start with D = 0");
    check(DONE === 1'b0, "DONE cleared by the next frame");

    // FRAMES OF 15 AND 17 BITS ARE IGNORED
    frame({1'b0, word(2'b01, 2'b01, 12'd2)} >> 1, 15);
    idle_outputs("after a 15-bit frame");
    frame({word(2'b01, 2'b01, 12'd2), 1'b1}, 17);
    idle_outputs("after a 17-bit frame");

    // START DURING A RUN IS IGNORED
    frame({1'b0, word(2'b01, 2'b01, 12'd2)}, 16);
    edges(40);
    frame({1'b0, word(2'b01, 2'b11, 12'd1)}, 16);
    check(ASEL === 2'b01 && GSEL === 4'b0001, "second start ignored");
    edges(128 - 40 - 17 - 1);
    check(GSEL === 4'b0001, "first step still held at 64 D - 1 edges");
    edges(1);
    check(GSEL === 4'b0010, "second step on the first start's timing");
    edges(3 * 128);
    check(DONE === 1'b1, "first start's run completes");
    idle_outputs("after the run");

    // STOP MID-RUN WITH D = 0, THEN ONLY THE OWED EDGE
    frame({1'b0, word(2'b01, 2'b10, 12'd3)}, 16);
    edges(200);
    check(TEST_EN === 1'b1 && GSEL === 4'b0010, "run under way before the stop");
    frame({1'b0, word(2'b00, 2'b00, 12'd0)}, 16);
    idle_outputs("at the stop frame's owed edge");
    check(DONE === 1'b0, "no DONE after a stop");
    #20000 idle_outputs("with SCK stopped after the stop");

    // RESET DURING A RUN
    frame({1'b0, word(2'b01, 2'b11, 12'd1)}, 16);
    edges(10);
    RST_N = 1'b0;
    #1 idle_outputs("at once when RST_N falls");
    #1000 RST_N = 1'b1;
    edges(2);
    idle_outputs("after reset release");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
