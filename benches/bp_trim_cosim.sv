// bp_trim_cosim: rtl/bp_trim.sv behind one input and one output vector, for ngspice's d_cosim
// (Icarus, simulation="ivlng") in the sleep bench's case B. d_cosim's ports map in order onto
// the vectors' bits from the left, so both are declared [0:N-1]: SPICE's k-th port is bit k.
//   d_in:  clk rst_n en start target[0..11] ring_clk
//   d_out: code[0..9] ring mute busy done range_err
`timescale 1ns/1ps

module bp_trim_cosim (
  input  logic [0:16] d_in,
  output logic [0:14] d_out
);
  logic [11:0] target;
  logic [9:0]  code;
  for (genvar k = 0; k < 12; k++) begin : g_t
    assign target[k] = d_in[4 + k];
  end
  for (genvar k = 0; k < 10; k++) begin : g_c
    assign d_out[k] = code[k];
  end

  bp_trim u_trim (
    .clk(d_in[0]), .rst_n(d_in[1]), .en(d_in[2]), .start(d_in[3]), .target(target),
    .ring_clk(d_in[16]), .code(code), .ring(d_out[10]), .mute(d_out[11]), .busy(d_out[12]),
    .done(d_out[13]), .range_err(d_out[14]));
endmodule
