// One trim of bp_trim around the macro's model (tb/bp_trim_bed.sv), for benches/trim_search.py.
// The ring: +curve=FILE, 1024 lines `code f_ring_mhz` (codes 0..1023, each once), or
// +bp_params=FILE, the model's own parameters (model/bp_model.sv). +target=N (0..4095).
// +port=FILE (with +bp_params): after the trim, TRIG rises at 300 ns after the trim's end and
// falls 100 ns later, and the model's PORT is written to FILE as `time_s volt` lines, every
// 2 ps from 20 ns before to 60 ns after each edge.
// REFCLK 32 MHz, WIN 256. Prints `window K code C` as each window starts, then `code = N`,
// `count = N` (the count read at the chosen code, last window at that code), `range_err =
// 0|1`, `windows = N` and `window K code C count N` for each window visited. Ends with $fatal
// on a bad table, a trim that does not end within 4000 REFCLK cycles, or an unknown output.

`timescale 1ns/1fs

module bp_trim_run;
  localparam real T_REF = 31.25;

  logic        clk = 1'b0, rst_n = 1'b1, en = 1'b1, start = 1'b0;
  logic [11:0] target = '0;
  logic        trig = 1'b0;
  real         port;
  wire         ring_clk, ring, mute, busy, done, range_err;
  wire  [9:0]  code;

  bp_trim_bed bed (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .target(target), .trig(trig),
    .ring_clk(ring_clk), .code(code), .ring(ring), .mute(mute), .busy(busy),
    .done(done), .range_err(range_err), .port(port));

  always #(T_REF / 2) clk = ~clk;

  // windows: code at RING rise, count read (taken at the next rise or at the end)
  int nwin = 0;
  int w_code[0:31], w_read[0:31];
  always @(posedge ring) begin
    if (nwin > 0 && nwin <= 32) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
    if (nwin < 32) w_code[nwin] = code;
    $display("window %0d code %0d", nwin, code);
    nwin++;
  end

  initial begin
    string fname, pname;
    int    pfd;
    int    fd, r, c, t, n, cnt;
    real   f;
    bit    seen[0:1023];
    if (!$value$plusargs("target=%d", t)) $fatal(1, "no +target=N");
    if (t < 0 || t > 4095) $fatal(1, "target %0d outside 0..4095", t);
    if ($value$plusargs("curve=%s", fname)) begin
      fd = $fopen(fname, "r");
      if (fd == 0) $fatal(1, "cannot open %s", fname);
      n = 0;
      while (!$feof(fd)) begin
        r = $fscanf(fd, "%d %f\n", c, f);
        if (r != 2) begin
          if ($feof(fd)) break;
          $fatal(1, "garbled line %0d in %s", n + 1, fname);
        end
        if (c < 0 || c > 1023 || seen[c] || !(f > 0.0)) $fatal(1, "bad entry %0d %f", c, f);
        seen[c] = 1'b1;
        bed.rm.f_mhz[c] = f;
        n++;
      end
      $fclose(fd);
      if (n != 1024) $fatal(1, "%0d codes in %s, wants 1024", n, fname);
    end else if (!$value$plusargs("bp_params=%s", fname)) begin
      $fatal(1, "no +curve=FILE and no +bp_params=FILE");
    end

    #10 rst_n = 1'b0;
    #50 rst_n = 1'b1;
    target = t[11:0];
    repeat (4) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (!(done === 1'b1 && busy === 1'b0) && n < 4000) begin
      @(posedge clk);
      if ((^{code, ring, mute, busy, done, range_err}) === 1'bx) $fatal(1, "unknown output");
      n++;
    end
    if (!(done === 1'b1 && busy === 1'b0)) $fatal(1, "the trim did not end within 4000 cycles");
    #1;
    if (nwin > 0 && nwin <= 32) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
    cnt = -1;
    for (int i = 0; i < nwin && i < 32; i++) if (w_code[i] == code) cnt = w_read[i];
    if ((^{code, range_err}) === 1'bx) $fatal(1, "unknown output");
    if (cnt < 0) $fatal(1, "no window at the chosen code %0d", code);
    $display("code = %0d", code);
    $display("count = %0d", cnt);
    $display("range_err = %0d", range_err);
    $display("windows = %0d", nwin);
    for (int i = 0; i < nwin && i < 32; i++)
      $display("window %0d code %0d count %0d", i, w_code[i], w_read[i]);
    if ($value$plusargs("port=%s", pname)) begin
      if (!bed.rm.have_params) $fatal(1, "+port needs +bp_params");
      pfd = $fopen(pname, "w");
      if (pfd == 0) $fatal(1, "cannot open %s", pname);
      $display("f_ring_mhz = %.4f", bed.rm.f_mhz[code]);
      $display("tau_ns = %.5f", bed.rm.tau_ns[code]);
      $display("t_rise_s = %.6e", ($realtime + 300.0) * 1e-9);
      $display("t_fall_s = %.6e", ($realtime + 400.0) * 1e-9);
      // PORT sampled every 2 ps from 20 ns before each edge to 60 ns after it, half a model
      // step after the model's own steps
      fork
        begin #300 trig = 1'b1; #100 trig = 1'b0; end
        for (int w = 0; w < 2; w++) begin
          #(w == 0 ? 280.001 : 20.0);
          for (int i = 0; i < 40000; i++) begin
            $fwrite(pfd, "%.6e %.6e\n", $realtime * 1e-9, port);
            #0.002;
          end
        end
      join
      $fclose(pfd);
    end
    $finish;
  end
endmodule
