// Pointer logic reset test
`timescale 1ns/1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  delay = 4'd5;
  logic [15:0] write_row;
  logic [15:0] read_row;
  logic        valid;

  delay_control dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .delay     (delay),
    .write_row (write_row),
    .read_row  (read_row),
    .valid     (valid)
  );

  int unknowns = 0;
  int samples = 0;
  int phase_unknowns = 0;
  int phase_samples = 0;

  // Clock ring: CKL rises 5 ns into every 20 ns frame and is high for 1.25 ns
  bit ring_on = 1'b0;

  always begin
    #5.0;
    if (ring_on) begin
      clk = 1'b1;
      #1.25 clk = 1'b0;
      #13.75;
    end else
      #15.0;
  end

  function automatic int count_unknown(input logic [32:0] bits);
    int count = 0;
    for (int index = 0; index < 33; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample();
    int count;
    count = count_unknown({valid, read_row, write_row});
    samples++;
    phase_samples++;
    unknowns += count;
    phase_unknowns += count;
    if (count > 0 && unknowns == count)
      $display("  first unknown at %0.3f ns: valid %b read_row %b write_row %b", $realtime, valid, read_row, write_row);
  endtask

  task automatic begin_phase(input string name);
    phase_unknowns = 0;
    phase_samples = 0;
    $display("%s", name);
  endtask

  task automatic end_phase();
    $display("  %0d samples, %0d unknown output bits", phase_samples, phase_unknowns);
  endtask

  // Sample every nanosecond while in reset
  task automatic sample_for(input int nanoseconds);
    repeat (nanoseconds) begin
      #1.0;
      sample();
    end
  endtask

  // Sample once in every frame, 10 ns after the edge
  task automatic sample_frames(input int count);
    repeat (count) begin
      to_frame_offset(15.0);
      sample();
    end
  endtask

  task automatic to_frame_offset(input real offset);
    real now_offset;
    now_offset = $realtime - 20.0 * $floor($realtime / 20.0);
    if (offset > now_offset)
      #(offset - now_offset);
    else
      #(20.0 - now_offset + offset);
  endtask

  // Restart the ring at the next frame, as the clock generator does after reset
  task automatic start_ring();
    to_frame_offset(19.0);
    ring_on = 1'b1;
  endtask

  initial begin
    // Assert reset from time zero, with a nonblocking write so that the flops see the edge
    rst_n <= 1'b0;

    begin_phase("power-up: reset from time zero, clock stopped");
    sample_for(60);
    end_phase();

    begin_phase("release with the clock stopped, then 40 frames");
    to_frame_offset(3.7);
    rst_n = 1'b1;
    sample_for(40);
    start_ring();
    sample_frames(40);
    end_phase();

    begin_phase("reset while CKL is high, ring stopped, then 40 frames");
    to_frame_offset(5.6);
    rst_n = 1'b0;
    ring_on = 1'b0;
    clk = 1'b0;
    sample_for(50);
    delay = 4'd15;
    to_frame_offset(12.0);
    rst_n = 1'b1;
    start_ring();
    sample_frames(40);
    end_phase();

    begin_phase("reset with the clock running through it, then 40 frames");
    delay = 4'd0;
    to_frame_offset(11.0);
    rst_n = 1'b0;
    sample_for(60);
    to_frame_offset(16.0);
    rst_n = 1'b1;
    sample_frames(40);
    end_phase();

    $display("summary: %0d samples, %0d unknown output bits", samples, unknowns);
    $finish;
  end

endmodule
