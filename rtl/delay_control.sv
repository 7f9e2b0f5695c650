// Delay line pointer logic
`timescale 1ns/100ps

module delay_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  delay,
  output logic [15:0] write_row,
  output logic [15:0] read_row,
  output logic        valid
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] pointer;
  logic [4:0] frames;
  logic [3:0] next_pointer;
  logic [4:0] next_frames;
  logic       next_valid;

  // Release reset through two flops on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Compute the next pointer, saturating frame count and valid flag
  assign next_pointer = pointer + 4'd1;
  assign next_frames  = (frames == 5'd16) ? frames : frames + 5'd1;
  assign next_valid   = next_frames > {1'b0, delay};

  // Register every output so that rows change once, right after the edge.
  // The pointer resets to 15, so the first edge after release writes row 0.
  // Every write row is selected in reset, while the clock generator holds the
  // buffers on, so that every cell starts at the bus level.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pointer   <= 4'd15;
      frames    <= 5'd0;
      write_row <= 16'hffff;
      read_row  <= 16'd0;
      valid     <= 1'b0;
    end else begin
      pointer   <= next_pointer;
      frames    <= next_frames;
      write_row <= 16'd1 << next_pointer;
      read_row  <= next_valid ? 16'd1 << (next_pointer - delay) : 16'd0;
      valid     <= next_valid;
    end

endmodule
