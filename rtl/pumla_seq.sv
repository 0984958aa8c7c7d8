// Test-mode sequencer that steps the channel's forced gain through 1, 2, 4 and 8 on a serial frame.
module pumla_seq (
  input  logic       RST_N,
  input  logic       SCK,
  input  logic       CSB,
  input  logic       SDI,
  output logic       DONE,
  output logic       TEST_EN,
  output logic [3:0] GSEL,
  output logic [1:0] ASEL
);

  localparam logic [1:0] OP_STOP  = 2'b00;
  localparam logic [1:0] OP_START = 2'b01;

  // RESET RELEASE
  // Asserted at once, released on the second rising SCK after RST_N rises.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge SCK or negedge RST_N) begin
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // FRAME INPUT
  // The frame is taken on the first rising SCK with CSB high after its last bit, so the tester
  // owes one such edge after every frame. The bit count saturates above 16 so that a long frame
  // is never mistaken for a good one.
  logic [15:0] frame;
  logic [4:0]  bit_count;
  logic        frame_end;

  always_ff @(posedge SCK or negedge reset_n) begin
    if (!reset_n) begin
      frame     <= '0;
      bit_count <= '0;
    end else if (!CSB) begin
      frame     <= {frame[14:0], SDI};
      bit_count <= (bit_count == 5'd17) ? bit_count : bit_count + 5'd1;
    end else begin
      bit_count <= '0;
    end
  end

  assign frame_end = CSB && (bit_count == 5'd16);

  wire [1:0]  frame_op    = frame[15:14];
  wire [1:0]  frame_asel  = frame[13:12];
  wire [11:0] frame_dwell = frame[11:0];

  // SEQUENCE
  logic        running;
  logic [1:0]  step;
  logic [11:0] dwell;
  logic [17:0] count;

  always_ff @(posedge SCK or negedge reset_n) begin
    if (!reset_n) begin
      running <= 1'b0;
      step    <= '0;
      dwell   <= '0;
      count   <= '0;
      DONE    <= 1'b0;
      TEST_EN <= 1'b0;
      GSEL    <= '0;
      ASEL    <= '0;
    end else if (frame_end && frame_op == OP_STOP) begin
      running <= 1'b0;
      DONE    <= 1'b0;
      TEST_EN <= 1'b0;
      GSEL    <= '0;
      ASEL    <= '0;
    end else if (frame_end && frame_op == OP_START && !running && frame_dwell != 0) begin
      running <= 1'b1;
      step    <= '0;
      dwell   <= frame_dwell;
      count   <= {frame_dwell, 6'd0} - 18'd1;
      DONE    <= 1'b0;
      TEST_EN <= 1'b1;
      GSEL    <= 4'b0001;
      ASEL    <= frame_asel;
    end else begin
      if (frame_end)
        DONE <= 1'b0;

      if (running) begin
        if (count != 0) begin
          count <= count - 18'd1;
        end else if (step != 2'd3) begin
          step  <= step + 2'd1;
          count <= {dwell, 6'd0} - 18'd1;
          GSEL  <= {GSEL[2:0], 1'b0};
        end else begin
          running <= 1'b0;
          DONE    <= 1'b1;
          TEST_EN <= 1'b0;
          GSEL    <= '0;
          ASEL    <= '0;
        end
      end
    end
  end

endmodule
