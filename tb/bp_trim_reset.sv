// Reset test of bp_trim in Icarus: every input known from time 0, only the flops' power-up
// state unknown. rst_n falls (en high, then en low), outputs are checked in reset, after its
// release, and through one trim around the ring model (tb/bp_trim_bed.sv; linear table, 600
// to 60 MHz over codes 0..1023) and an en-low abort. Prints `unknown_outputs = N`: outputs
// with an X or Z bit at any check (0 to 6), then `wrong_reset_values = N` (outputs in reset
// other than code 512 and all flags low) and `checks = N`. Bounded by a count of REFCLK cycles.

`timescale 1ns/1fs

module bp_trim_reset;
  localparam real T_REF = 31.25;

  logic        clk = 1'b0, rst_n = 1'b1, en = 1'b1, start = 1'b0;
  logic [11:0] target = 12'd900;
  wire         ring_clk, ring, mute, busy, done, range_err;
  wire  [9:0]  code;

  bp_trim_bed bed (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .target(target), .trig(1'b0),
    .ring_clk(ring_clk), .code(code), .ring(ring), .mute(mute), .busy(busy),
    .done(done), .range_err(range_err), .port());

  always #(T_REF / 2) clk = ~clk;

  localparam int NOUT = 6;
  string names[NOUT] = '{"code", "ring", "mute", "busy", "done", "range_err"};
  bit    bad[NOUT];
  int    checks = 0, wrong = 0;

  function automatic bit unknown(input logic [9:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic look(input string when);
    bit u[NOUT];
    u[0] = unknown(code);
    u[1] = unknown({9'd0, ring});
    u[2] = unknown({9'd0, mute});
    u[3] = unknown({9'd0, busy});
    u[4] = unknown({9'd0, done});
    u[5] = unknown({9'd0, range_err});
    for (int i = 0; i < NOUT; i++) begin
      checks++;
      if (u[i]) begin
        if (!bad[i]) $display("unknown %s at %s (%0.3f ns)", names[i], when, $realtime);
        bad[i] = 1'b1;
      end
    end
  endtask

  task automatic values(input string when);
    if (code !== 10'd512)     begin wrong++; $display("%s: code = %b", when, code); end
    if (ring !== 1'b0)        begin wrong++; $display("%s: ring = %b", when, ring); end
    if (mute !== 1'b0)        begin wrong++; $display("%s: mute = %b", when, mute); end
    if (busy !== 1'b0)        begin wrong++; $display("%s: busy = %b", when, busy); end
    if (done !== 1'b0)        begin wrong++; $display("%s: done = %b", when, done); end
    if (range_err !== 1'b0)   begin wrong++; $display("%s: range_err = %b", when, range_err); end
  endtask

  task automatic report();
    int n;
    n = 0;
    for (int i = 0; i < NOUT; i++) n += bad[i];
    $display("code = %0d ring = %b mute = %b busy = %b done = %b range_err = %b",
             code, ring, mute, busy, done, range_err);
    $display("unknown_outputs = %0d", n);
    $display("wrong_reset_values = %0d", wrong);
    $display("checks = %0d", checks);
    $finish;
  endtask

  initial begin
    for (int i = 0; i < 1024; i++) bed.rm.f_mhz[i] = 600.0 - 540.0 * i / 1023.0;
    #10 rst_n = 1'b0;                         // power-up reset, en high
    repeat (3) @(posedge clk);
    #1 look("reset, en high");
    values("reset, en high");
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1 look("reset, en low");
    values("reset, en low");
    #3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 look("after reset, en low");
    en = 1'b1;
    repeat (10) @(posedge clk);
    #1 look("after reset, en high");
    values("after reset, en high");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int n = 0; n < 4000 && !(busy === 1'b0 && done === 1'b1); n++) begin
      @(negedge clk);
      look("trim");
    end
    if (!(done === 1'b1 && busy === 1'b0)) begin
      $display("the trim did not end within 4000 cycles");
      bad[3] = 1'b1;
    end
    repeat (5) @(posedge clk);
    #1 look("after trim");
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (400) @(posedge clk);
    #3 en = 1'b0;
    #1 look("abort by en");
    repeat (5) @(posedge clk);
    en = 1'b1;
    repeat (5) @(posedge clk);
    #1 look("after abort");
    report();
  end

  initial begin
    #(10000 * T_REF);
    $display("bound of 10000 REFCLK cycles reached");
    for (int i = 0; i < NOUT; i++) bad[i] = 1'b1;
    report();
  end
endmodule
