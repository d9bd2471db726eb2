// bp_trim and the macro's real-number model (model/bp_model.sv) wired together, for the
// benches: tb/bp_trim_tb.sv, tb/bp_trim_reset.sv and tb/bp_trim_run.sv. The DUT takes no
// parameter override, so a synthesised netlist of bp_trim (kit cells) drops in for
// rtl/bp_trim.sv (WIN = 256, RESET_CODE = 512). The ring's table is bed.rm.f_mhz[code]: the
// model's own (from +bp_params=FILE) or one a bench sets. The model's MUTE is the logic's.

`timescale 1ns/1fs

module bp_trim_bed #(
  parameter real D0_NS = 1.5          // ring model start latency, ns
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic [11:0] target,
  input  logic        trig,
  output logic        ring_clk,
  output logic [9:0]  code,       // {CS[4:0], D[4:0]}
  output logic        ring,
  output logic        mute,
  output logic        busy,
  output logic        done,
  output logic        range_err,
  output real         port
);
  bp_trim dut (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .target(target),
    .ring_clk(ring_clk), .code(code), .ring(ring), .mute(mute), .busy(busy),
    .done(done), .range_err(range_err));

  bp_model #(.D0_NS(D0_NS)) rm (
    .code(code), .trig(trig), .en(en), .ring(ring), .mute(mute), .ring_clk(ring_clk), .port(port));
endmodule
