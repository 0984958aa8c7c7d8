// Reset test: every output must be known while RST_N is low and after its release, whatever the other pins hold.
`timescale 1us / 1ns

module seq_reset_tb;

  logic       RST_N, SCK, CSB, SDI;
  logic       DONE, TEST_EN;
  logic [3:0] GSEL;
  logic [1:0] ASEL;
  integer     unknown = 0;

  pumla_seq sequencer (.*);

  task automatic count_unknown(input string when);
    logic [7:0] outputs;
    outputs = {DONE, TEST_EN, GSEL, ASEL};
    for (int k = 0; k < 8; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknown += 1;
        $display("unknown output bit %0d %s: %b", k, when, outputs[k]);
      end
  endtask

  initial begin
    // power-up: every input unknown, then reset asserted with the clock unknown
    RST_N = 1'bx;
    SCK = 1'bx;
    CSB = 1'bx;
    SDI = 1'bx;
    #10 RST_N = 1'b0;
    #10 count_unknown("with RST_N low and the other pins unknown");

    // clock running in reset with the frame pins still unknown
    SCK = 1'b0;
    repeat (4) begin
      #25 SCK = 1'b1;
      #25 SCK = 1'b0;
    end
    count_unknown("with SCK running in reset");

    // release, then the two owed edges with CSB high
    CSB = 1'b1;
    SDI = 1'b0;
    #10 RST_N = 1'b1;
    count_unknown("right after release");
    repeat (2) begin
      #25 SCK = 1'b1;
      #25 SCK = 1'b0;
    end
    count_unknown("after the owed edges");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
