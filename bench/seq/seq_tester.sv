// Tester and sequencer for the ngspice sequence bench: reset, one start frame, then SCK until DONE.
`timescale 1us / 1ns

module seq_tester (
  input  logic       run,      // unused; d_cosim wants an input
  output logic [7:0] pins      // DONE, TEST_EN, GSEL[3:0], ASEL[1:0]
);

  localparam real SCK_US = 50.0;   // 20 kHz
  localparam logic [15:0] START = {2'b01, 2'b00, 12'd4};  // D = 4

  logic RST_N;
  logic SCK = 1'b0;
  logic CSB = 1'b1;
  logic SDI = 1'b0;
  logic DONE, TEST_EN;
  logic [3:0] GSEL;
  logic [1:0] ASEL;

  pumla_seq sequencer (.*);

  assign pins = {DONE, TEST_EN, GSEL, ASEL};

  task automatic edges(input integer count);
    repeat (count) begin
      #(SCK_US / 2) SCK = 1'b1;
      #(SCK_US / 2) SCK = 1'b0;
    end
  endtask

  // RST_N falls from unknown, as at power-up, and the channel settles at its clamp gain for 20 ms
  // before the frame.
  initial begin
    #1 RST_N = 1'b0;
    #19999 RST_N = 1'b1;
    edges(2);
    CSB = 1'b0;
    for (int k = 15; k >= 0; k--) begin
      SDI = START[k];
      edges(1);
    end
    CSB = 1'b1;
    SDI = 1'b0;

    // The edge that raises DONE is the last event, because a Verilog event ahead of a step that
    // ngspice then rejects stops the co-simulation.
    edges(4 * 64 * 4);
    #(SCK_US / 2) SCK = 1'b1;
  end

endmodule
