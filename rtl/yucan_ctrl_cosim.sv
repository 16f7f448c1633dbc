// One-vector wrapper of yucan_ctrl for an XSPICE d_cosim instance.
// Ticks of 100 ps, longer than any analog step: ngspice can step back after the logic has advanced, and the
// Icarus shim reports a time reversal once that exceeds one tick, which the benches take as a failed run.
`timescale 100ps / 100ps

// d_cosim gives the first node of each vector to the most significant bit, so each list below runs from the
// top bit down.
module yucan_ctrl_cosim (
  input  logic [5:0] pins_in,  // clk, rst_n, band_request, code_request[1:0], qen_request
  output logic [3:0] pins_out  // band, code[1:0], qen
);

  yucan_ctrl control (
    .clk(pins_in[5]),
    .rst_n(pins_in[4]),
    .band_request(pins_in[3]),
    .code_request(pins_in[2:1]),
    .qen_request(pins_in[0]),
    .band(pins_out[3]),
    .code(pins_out[2:1]),
    .qen(pins_out[0])
  );

endmodule
