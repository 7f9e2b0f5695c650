// Pointer logic for d_cosim
`timescale 1ns/100ps

// The 100 ps precision is the bridge's tick. ngspice can reject an analog step after the
// logic has advanced, and the bridge accepts such a step back only within one tick.

// Keep one input vector, because the bridge takes ports in order and each vector MSB first.
// VALID has a port of its own, because the Icarus bridge hangs on an output wider than 32 bits.
module delay_control_cosim (
  input  logic [5:0]  din,
  output logic [31:0] dout,
  output logic        valid
);

  delay_control core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .delay     (din[5:2]),
    .write_row (dout[15:0]),
    .read_row  (dout[31:16]),
    .valid     (valid)
  );

endmodule
