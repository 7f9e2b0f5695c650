// Pointer logic testbench
`timescale 1ns/1ps

module delay_control_tb;

  localparam int SEED = 7;
  localparam int MAX_FRAMES = 1 << 16;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  delay = 4'd0;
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

  int seed = SEED;
  int failures = 0;
  int checks = 0;
  int case_failures = 0;
  int case_checks = 0;

  // Clock ring: CKL rises 5 ns into every 20 ns frame and is high for 1.25 ns.
  // It is held while RSTN is low, unless ring_free models a ring left running.
  bit ring_on = 1'b0;
  bit ring_free = 1'b0;

  always begin
    #5.0;
    if (ring_on && (rst_n === 1'b1 || ring_free)) begin
      clk = 1'b1;
      #1.25 clk = 1'b0;
      #13.75;
    end else
      #15.0;
  end

  // Stop the ring at once when reset is asserted
  always @(negedge rst_n)
    if (!ring_free) begin
      ring_on = 1'b0;
      clk = 1'b0;
    end

  // Reference model: two edges to leave reset, then one frame per edge
  int          sync_edges;
  int          frame;
  int          model_pointer;
  int          model_delay;
  logic [15:0] history [MAX_FRAMES];
  logic [15:0] store [16];

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync_edges = 0;
      frame = 0;
      model_pointer = 0;
      model_delay = 0;
    end else if (sync_edges < 2)
      sync_edges++;
    else begin
      frame++;
      model_pointer = (frame - 1) % 16;
      model_delay = delay;
    end

  function automatic int decode(input logic [15:0] row);
    int index = -1;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (row[bit_index] === 1'b1) begin
        if (index >= 0)
          return -1;
        index = bit_index;
      end else if (row[bit_index] !== 1'b0)
        return -1;
    return index;
  endfunction

  task automatic fail(input string message);
    failures++;
    case_failures++;
    if (failures <= 20)
      $display("  FAIL at %0.3f ns, frame %0d: %s", $realtime, frame, message);
  endtask

  task automatic expect_equal(input string name, input logic [15:0] got, input logic [15:0] want);
    checks++;
    case_checks++;
    if (got !== want)
      fail($sformatf("%s is %h, expected %h", name, got, want));
  endtask

  // Check 10 ns after every edge, inside the window in which the row latches sample
  always begin
    #15.0;
    check_frame();
    #5.0;
  end

  task automatic check_frame();
    logic        want_valid;
    logic [15:0] want_write;
    logic [15:0] want_read;
    logic [15:0] data;
    int          write_index;
    int          read_index;

    if (rst_n !== 1'b1 || frame == 0) begin
      expect_equal("write_row", write_row, 16'hffff);
      expect_equal("read_row", read_row, 16'd0);
      expect_equal("valid", {15'd0, valid}, 16'd0);
      return;
    end

    want_valid = frame > model_delay;
    want_write = 16'd1 << model_pointer;
    want_read = want_valid ? 16'd1 << ((model_pointer - model_delay + 16) % 16) : 16'd0;
    expect_equal("write_row", write_row, want_write);
    expect_equal("read_row", read_row, want_read);
    expect_equal("valid", {15'd0, valid}, {15'd0, want_valid});

    // Write this frame's sample into the row that the logic selects
    write_index = decode(write_row);
    data = $random(seed);
    history[frame % MAX_FRAMES] = data;
    checks++;
    case_checks++;
    if (write_index < 0) begin
      fail($sformatf("write_row %h is not one-hot", write_row));
      return;
    end
    store[write_index] = data;

    // Read the selected row; its sample must be the one written code - 1 frames ago,
    // so that it leaves the line code frames after it was taken
    if (valid !== 1'b1) begin
      checks++;
      case_checks++;
      if (read_row !== 16'd0)
        fail($sformatf("read_row %h while valid is low", read_row));
      return;
    end
    read_index = decode(read_row);
    checks++;
    case_checks++;
    if (read_index < 0)
      fail($sformatf("read_row %h is not one-hot", read_row));
    else if (frame - model_delay < 1)
      fail($sformatf("row %0d read before it was written since reset", read_index));
    else if (store[read_index] !== history[(frame - model_delay) % MAX_FRAMES])
      fail($sformatf("row %0d gave the sample of another frame at code %0d", read_index, model_delay + 1));
  endtask

  // Outputs may move only within 5 ns of an edge, or on reset, because the row latches
  // sample them from 10 ns into the frame to 1.25 ns into the next
  realtime last_edge = -100.0;
  always @(posedge clk) last_edge = $realtime;
  always @(write_row or read_row or valid)
    if (rst_n === 1'b1 && $realtime > 0 && $realtime > last_edge + 5.0) begin
      checks++;
      fail("output changed more than 5 ns after the clock edge");
    end

  // Stimulus helpers
  task automatic wait_frames(input int count);
    repeat (count) #20.0;
  endtask

  task automatic to_frame_offset(input real offset);
    real now_offset;
    now_offset = $realtime - 20.0 * $floor($realtime / 20.0);
    if (offset > now_offset)
      #(offset - now_offset);
    else
      #(20.0 - now_offset + offset);
  endtask

  // Pick an offset in the frame at least 1 ns from the check at 15 ns and 2 ns from the edge at 5 ns
  function automatic real random_offset();
    real offset;
    offset = 7.0 + ($unsigned($random(seed)) % 1400) / 100.0;
    if (offset >= 14.0)
      offset = offset + 2.0;
    return offset >= 20.0 ? offset - 20.0 : offset;
  endfunction

  function automatic int random_code();
    return 1 + $unsigned($random(seed)) % 16;
  endfunction

  task automatic set_code(input int code);
    to_frame_offset(random_offset());
    delay = code - 1;
  endtask

  task automatic assert_reset();
    to_frame_offset(random_offset());
    rst_n = 1'b0;
  endtask

  task automatic release_reset(input int idle_frames);
    to_frame_offset(random_offset());
    rst_n = 1'b1;
    wait_frames(idle_frames);
    to_frame_offset(19.0);
    ring_on = 1'b1;
  endtask

  task automatic begin_case(input string name);
    case_failures = 0;
    case_checks = 0;
    $display("%s", name);
  endtask

  task automatic end_case();
    $display("  %0d checks, %0d failed", case_checks, case_failures);
  endtask

  // Reset with the clock stopped, wait for VALID at the given code
  task automatic restart_at(input int code, input int frames);
    assert_reset();
    wait_frames(2);
    delay = code - 1;
    release_reset(1 + $unsigned($random(seed)) % 3);
    wait_frames(frames);
  endtask

  initial begin
    int code;
    int changes;

    // Assert reset from time zero, with a nonblocking write so that the flops see the edge
    rst_n <= 1'b0;

    begin_case("case 1: power-up at code 1, clock stopped in reset");
    wait_frames(3);
    release_reset(2);
    wait_frames(40);
    end_case();

    begin_case("case 2: every code from reset, VALID after code frames");
    for (code = 1; code <= 16; code++)
      restart_at(code, 40);
    end_case();

    begin_case("case 3: code sweep up and down without reset");
    for (code = 1; code <= 16; code++) begin
      set_code(code);
      wait_frames(20);
    end
    for (code = 16; code >= 1; code--) begin
      set_code(code);
      wait_frames(20);
    end
    end_case();

    begin_case("case 4: random codes held for 1 to 40 frames");
    for (changes = 0; changes < 150; changes++) begin
      set_code(random_code());
      wait_frames(1 + $unsigned($random(seed)) % 40);
    end
    end_case();

    begin_case("case 5: codes changing within every frame");
    for (changes = 0; changes < 300; changes++)
      set_code(random_code());
    end_case();

    begin_case("case 6: reset mid-run at random times, ring stopped");
    for (changes = 0; changes < 24; changes++) begin
      set_code(random_code());
      wait_frames($unsigned($random(seed)) % 30);
      assert_reset();
      if (changes % 2)
        set_code(random_code());
      wait_frames(1 + $unsigned($random(seed)) % 3);
      release_reset($unsigned($random(seed)) % 3);
      wait_frames(1 + $unsigned($random(seed)) % 24);
    end
    end_case();

    begin_case("case 7: reset with the clock left running");
    ring_free = 1'b1;
    for (changes = 0; changes < 12; changes++) begin
      set_code(random_code());
      wait_frames(20);
      assert_reset();
      wait_frames(1 + $unsigned($random(seed)) % 4);
      to_frame_offset(random_offset());
      rst_n = 1'b1;
      wait_frames(20);
    end
    ring_free = 1'b0;
    end_case();

    $display("summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
