// Self-checking bench of bp_trim around the macro's model (tb/bp_trim_bed.sv: rtl/bp_trim.sv and
// model/bp_model.sv, its ring table set by this bench).
//
// Codes 0..1023 ({CS[4:0], D[4:0]}). Curves (ring frequency per code, MHz): linear, 600 to 60;
// S-shaped, 520 to 80; 32 coarse bands of 32 codes with an S-shaped fine curve each, falling
// 10 % over D, the fastest of band k+1 at q(k) times that of band k, q falling from 0.955 to
// 0.910 over k = 0..30: every band's slowest code is slower than the next band's fastest, the
// overlap 55 % of a band's span at the fast end and 10 % at the slow end, 640 to 65.8 MHz; the
// banded curve with small non-monotonic steps at the fine MSB and the band edges; a fast curve,
// 1500 to 700, whose counts saturate the 12-bit counter. Targets inside, near both ends and the
// middle (codes 0, 512, 1023), at band boundaries (all 31 on the banded curves) and outside
// the range.
//
// Reference: ring_clk is divided by two in bp_trim's first flop and the counter counts the
// divided clock. redge[code] = f * WIN * T_REF - f * D0 + 2 is the number of ring_clk rising
// edges a window gives (RING high WIN cycles plus two ring edges of stop retiming, first edge
// D0 + half a period after RING rises); the bench counts them itself, within 1/2 (+1/2) of
// redge. The count is ceil(edges / 2), so cref[code] = redge / 2 + 1/4 (saturated at 4095)
// and the DUT's count lies within 1/2 of it. ref_search runs the search on cref and
// gives the expected code where every decision clears the count noise by REF_MARGIN; targets
// are nudged until they do (over 1024 codes adjacent counts lie about 2 apart or less, so many
// targets find no such nudge: those are checked against the reference within the count's noise,
// and the bench prints how many trims were of each kind). Each trim is also replayed on the counts the bench counted
// itself: trial sequence, decisions, neighbour rule (ties keep the found code), range flag.
// Checks of R1 (RING falls on a ring_clk rising edge), R6 (the count read is the window's
// edge count, after the ring stopped), R7 (en low mid-window, start while busy, reset mid-
// trim, REFCLK stopped, broken ring, start with en low), mute, the held code, clock gating
// while idle and unknown outputs run throughout.
// Ends with `failures = N` and `checks = N`; the run is bounded by a count of REFCLK half
// periods.

`timescale 1ns/1fs

module bp_trim_tb;
  localparam int     WIN        = 256;
  localparam real    T_REF      = 31.25;       // ns, 32 MHz
  localparam real    D0         = 1.5;         // ring model start latency, ns
  localparam real    REF_MARGIN = 1.5;         // counts
  localparam longint MAX_TICKS  = 8_000_000;   // REFCLK half periods (125 ms)
  localparam int     TRIM_BOUND = 4000;        // REFCLK cycles a trim may take
  localparam logic [9:0] RESET_CODE = 10'd512;
  localparam int     NC         = 1024;        // codes
  localparam int     NB         = 10;          // code bits

  // Power-up: inputs known, flops unknown; rst_n then falls (a real edge, not a time-0 one).
  logic        clk = 1'b0, rst_n = 1'b1, en = 1'b1, start = 1'b0;
  logic [11:0] target = '0;
  wire         ring_clk, ring, mute, busy, done, range_err;
  wire  [9:0]  code;

  bp_trim_bed #(.D0_NS(D0)) bed (
    .clk(clk), .rst_n(rst_n), .en(en), .start(start), .target(target), .trig(1'b0),
    .ring_clk(ring_clk), .code(code), .ring(ring), .mute(mute), .busy(busy),
    .done(done), .range_err(range_err), .port());

  // ---------------- bookkeeping ----------------
  int failures = 0, checks = 0;
  int x_ticks = 0, hold_viol = 0, idle_edges = 0, r1_viol = 0, mute_viol = 0;
  int trims = 0, trim_cycles_max = 0, n_exact = 0, n_near = 0;
  real dev_max = 0.0;
  task automatic check(input bit ok, input string msg);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 60) $display("FAIL %0.3f ns: %s", $realtime, msg);
    end
  endtask

  bit finished_bench = 1'b0;
  task automatic finish_bench();
    if (!finished_bench) begin
      finished_bench = 1'b1;
      check(x_ticks == 0, $sformatf("outputs unknown at %0d samples", x_ticks));
      check(hold_viol == 0, $sformatf("held code changed outside completion %0d times", hold_viol));
      check(idle_edges == 0, $sformatf("%0d gated-clock or ring edges while idle", idle_edges));
      check(r1_viol == 0, $sformatf("%0d RING falls not on a ring_clk rising edge", r1_viol));
      check(mute_viol == 0, $sformatf("%0d mute violations", mute_viol));
      $display("trims = %0d (reference exact %0d, within noise %0d)", trims, n_exact, n_near);
      $display("trim_cycles_max = %0d", trim_cycles_max);
      $display("count_dev_max = %0.3f", dev_max);
      $display("failures = %0d", failures);
      $display("checks = %0d", checks);
      $finish;
    end
  endtask

  // REFCLK: a free generator counts half periods (the bound); clk_run = 0 stops REFCLK.
  bit     clk_run = 1'b1;
  longint ticks   = 0;
  always begin
    #(T_REF / 2);
    ticks++;
    if (clk_run) clk = ~clk;
    if (ticks > MAX_TICKS) begin
      check(1'b0, "bench bound of REFCLK half periods reached");
      finish_bench();
    end
  end

  // ---------------- monitors ----------------
  // Samples between clock edges: unknown outputs, held code (changes only at completion).
  bit         mon_on   = 1'b0;
  logic [9:0] held_ref = RESET_CODE;
  initial begin
    #5.0;
    forever begin
      if (mon_on) begin
        if ((^{code, ring, mute, busy, done, range_err}) === 1'bx) begin
          x_ticks++;
          if (x_ticks <= 5) $display("X %0.3f ns: code=%b ring=%b mute=%b busy=%b done=%b range_err=%b",
                                     $realtime, code, ring, mute, busy, done, range_err);
        end
        if (rst_n === 1'b1 && busy === 1'b0 && code !== held_ref) begin
          hold_viol++;
          if (hold_viol <= 5) $display("HOLD %0.3f ns: code %0d, held %0d", $realtime, code, held_ref);
        end
      end
      #(T_REF / 2);
    end
  end
  always @(negedge busy) begin
    #1;
    if (done === 1'b1) held_ref = code;
  end
  always @(negedge rst_n) held_ref = RESET_CODE;

  // Windows: trial code at RING rise, ring_clk rising edges counted by the bench, count read.
  localparam int NW = 32;
  int  nwin = 0;
  int  w_code [0:NW-1];
  int  w_edges[0:NW-1];
  int  w_read [0:NW-1];
  real t_ring_rise, t_ring_fall = -1.0e9, t_last_rck = -1.0e9;
  bit  async_stop_ok = 1'b0;     // cases that stop RING on purpose without ring_clk
  always @(posedge ring) begin
    t_ring_rise = $realtime;
    if (nwin > 0 && nwin <= NW) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
    if (nwin < NW) begin
      w_code[nwin]  = code;
      w_edges[nwin] = 0;
    end
    nwin++;
    if (mute !== 1'b1) begin
      mute_viol++; $display("MUTE %0.3f ns: RING rises with mute low", $realtime);
    end
  end
  always @(posedge ring_clk) begin
    t_last_rck = $realtime;
    if (nwin > 0 && nwin <= NW) w_edges[nwin-1]++;
  end
  always @(negedge ring) begin
    t_ring_fall = $realtime;
    if (!async_stop_ok && en === 1'b1 && rst_n === 1'b1) begin
      if (!(ring_clk === 1'b1 && ($realtime - t_last_rck) < 0.25 * bed.rm.hp)) begin
        r1_viol++;
        $display("R1 %0.3f ns: RING fell with ring_clk=%b, %0.3f ns after its rise",
                 $realtime, ring_clk, $realtime - t_last_rck);
      end
    end
  end
  always @(negedge mute) begin
    if (en === 1'b1 && rst_n === 1'b1 && !async_stop_ok) begin
      if (ring !== 1'b0 || ($realtime - t_ring_fall) < 2.0 * T_REF) begin
        mute_viol++;
        $display("MUTE %0.3f ns: mute fell %0.3f ns after RING fell (ring=%b)",
                 $realtime, $realtime - t_ring_fall, ring);
      end
    end
  end

  // Idle: no gated-clock edge and no ring edge.
  bit idle_watch = 1'b0;
  always @(posedge bed.dut.gclk) if (idle_watch) idle_edges++;
  always @(posedge ring_clk) if (idle_watch) idle_edges++;

  // ---------------- curves and reference ----------------
  real cref[0:NC-1], redge[0:NC-1];

  function automatic real s_curve(input real x);   // 0..1, S-shaped
    return ($tanh(3.0 * (x - 0.5)) / $tanh(1.5) + 1.0) / 2.0;
  endfunction

  task automatic set_curve(input int cv);
    real f, c;
    real fast[0:31];
    int  b, d;
    // band k+1's fastest at q(k) x band k's; a band's slowest at 0.9 x its fastest, so the
    // overlap is (q(k) - 0.9) / 0.1 of a band's span: 55 % at k = 0, 10 % at k = 30
    fast[0] = 640.0;
    for (int k = 1; k < 32; k++) fast[k] = (0.955 - 0.045 * (k - 1) / 30.0) * fast[k-1];
    for (int i = 0; i < NC; i++) begin
      b = i >> 5; d = i & 31;
      case (cv)
        0: f = 600.0 - 540.0 * i / 1023.0;                                   // linear
        1: f = 300.0 - 220.0 * $tanh((i - 512.0) / 240.0) / $tanh(512.0 / 240.0); // S-shaped
        2: f = fast[b] * (1.0 - 0.10 * s_curve(d / 31.0));                    // overlapping bands
        3: begin                                                             // bands, steps
             f = fast[b] * (1.0 - 0.10 * s_curve(d / 31.0));
             if (d >= 16) f = f * 1.0025;     // fine MSB step against the slope
             if (d == 31) f = f * 1.0015;     // band edge: faster than D = 30
             if (d == 0 && b > 0) f = f * 0.9985;  // band start: slower than D = 1
           end
        default: f = 1500.0 - 800.0 * i / 1023.0;                           // saturates
      endcase
      bed.rm.f_mhz[i] = f;
      redge[i] = f * 1.0e-3 * (WIN * T_REF - D0) + 2.0;
      c = redge[i] / 2.0 + 0.25;
      cref[i] = (c > 4095.0) ? 4095.0 : c;
    end
  endtask

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // The search on cref; margin: how far the nearest decision is from flipping.
  task automatic ref_search(input int tgt, output int rcode, output bit rerr, output real margin);
    int  acc, trial, nb;
    real c, cf, cn, tt;
    tt = tgt + 0.5;           // an integer count decides "> tgt" at tgt + 1/2
    acc = 0; margin = 1.0e9;
    for (int i = 0; i < NB; i++) begin
      trial = acc | (1 << (NB - 1 - i));
      c = cref[trial];
      if (c < 4095.0 && absr(c - tt) < margin) margin = absr(c - tt);   // 4095: exact
      if (c > tt) acc = trial;
    end
    cf = cref[acc];
    if (cf < 4095.0 && absr(cf - tt) < margin) margin = absr(cf - tt);
    if (cf > tt && acc == NC - 1) begin rcode = NC - 1; rerr = 1'b1; return; end
    if (cf < tt && acc == 0)   begin rcode = 0;   rerr = 1'b1; return; end
    nb = (cf > tt) ? acc + 1 : acc - 1;
    cn = cref[nb];
    if (absr(absr(cn - tgt) - absr(cf - tgt)) < margin) margin = absr(absr(cn - tgt) - absr(cf - tgt));
    rcode = (absr(cn - tgt) < absr(cf - tgt)) ? nb : acc;
    rerr  = 1'b0;
  endtask

  // Nudge a target (by step) until every decision of the reference is clear of noise; where
  // none is (a flat stretch of the curve, adjacent counts closer than the noise), the target
  // of largest margin.
  function automatic int pick_target(input int t0, input int step);
    int rc, best; bit re; real m, mbest;
    best = t0; mbest = -1.0;
    for (int k = 0; k < 40; k++) begin
      if (t0 + k * step < 0 || t0 + k * step > 4095) break;
      ref_search(t0 + k * step, rc, re, m);
      if (m >= REF_MARGIN) return t0 + k * step;
      if (m > mbest) begin mbest = m; best = t0 + k * step; end
    end
    return best;
  endfunction

  // Replay of the search on the counts read, as bp_trim must have made it.
  int  rp_tie = 0;
  task automatic replay(input int tgt, output int rcode, output bit rerr, output bit ok,
                        output string why);
    int acc, trial, nb, df, dn;
    ok = 1'b1; why = ""; rcode = -1; rerr = 1'b0; rp_tie = 0;
    acc = 0;
    for (int i = 0; i < NB; i++) begin
      trial = acc | (1 << (NB - 1 - i));
      if (nwin <= i) begin ok = 0; why = $sformatf("only %0d windows", nwin); return; end
      if (w_code[i] != trial) begin
        ok = 0; why = $sformatf("window %0d at code %0d, search wants %0d", i, w_code[i], trial); return;
      end
      if (w_read[i] > tgt) acc = trial;
    end
    if (nwin < NB + 1 || w_code[NB] != acc) begin
      ok = 0; why = $sformatf("found-code window: %0d windows, code %0d, wants %0d", nwin, w_code[NB], acc);
      return;
    end
    if ((w_read[NB] > tgt && acc == NC - 1) || (w_read[NB] <= tgt && acc == 0)) begin
      rcode = acc; rerr = 1'b1;
      if (nwin != NB + 1) begin ok = 0; why = $sformatf("%0d windows at an end code, wants %0d", nwin, NB + 1); end
      return;
    end
    nb = (w_read[NB] > tgt) ? acc + 1 : acc - 1;
    if (nwin != NB + 2 || w_code[NB + 1] != nb) begin
      ok = 0; why = $sformatf("neighbour window: %0d windows, code %0d, wants %0d", nwin, w_code[NB + 1], nb);
      return;
    end
    df = (w_read[NB] > tgt) ? w_read[NB] - tgt : tgt - w_read[NB];
    dn = (w_read[NB + 1] > tgt) ? w_read[NB + 1] - tgt : tgt - w_read[NB + 1];
    rp_tie = (df == dn);
    rcode = (dn < df) ? nb : acc;
    rerr  = 1'b0;
  endtask

  // ---------------- trim driver ----------------
  // Starts a trim (a one-cycle start pulse) and waits for its end; returns 0 on time-out.
  task automatic run_trim(input int tgt, output bit ended);
    int n;
    idle_watch = 1'b0;
    target = tgt[11:0];
    nwin = 0;
    @(negedge clk);
    start = 1'b1;
    #1;
    check(mute === 1'b1, "mute rises with the start edge");
    @(negedge clk);
    start = 1'b0;
    n = 0;
    while (busy !== 1'b1 && n < 8) begin @(posedge clk); n++; end
    check(busy === 1'b1, "busy within 8 cycles of start");
    n = 0;
    while (busy !== 1'b0 && n < TRIM_BOUND) begin @(posedge clk); n++; end
    ended = (busy === 1'b0);
    check(ended, $sformatf("trim to %0d ends within %0d cycles", tgt, TRIM_BOUND));
    if (n > trim_cycles_max) trim_cycles_max = n;
    trims++;
    #1;
    if (nwin > 0 && nwin <= NW) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
  endtask

  // After a completed trim: outputs, R6 counts, window length, replay, reference, idle.
  task automatic verify(input int tgt, input bit use_ref, input string name, input bit win_len = 1'b1);
    int rc, pc; bit re, pe, ok; real m; string why;
    check(done === 1'b1 && busy === 1'b0 && ring === 1'b0 && mute === 1'b0,
          $sformatf("%s: done=%b busy=%b ring=%b mute=%b after the trim", name, done, busy, ring, mute));
    for (int i = 0; i < nwin && i < NW; i++) begin
      // the divided count: ceil(edges / 2), saturated
      check(w_read[i] == (((w_edges[i] + 1) / 2 > 4095) ? 4095 : (w_edges[i] + 1) / 2) && w_read[i] != 0,
            $sformatf("%s: window %0d read %0d, ring gave %0d edges", name, i, w_read[i], w_edges[i]));
      if (win_len) begin
        check(absr(w_edges[i] - redge[w_code[i]]) <= 1.0,
              $sformatf("%s: window %0d at code %0d gave %0d ring edges, expected %0.2f", name, i,
                        w_code[i], w_edges[i], redge[w_code[i]]));
        if (cref[w_code[i]] < 4095.0 && absr(w_read[i] - cref[w_code[i]]) > dev_max)
          dev_max = absr(w_read[i] - cref[w_code[i]]);
        check(cref[w_code[i]] >= 4095.0 ? w_read[i] == 4095 : absr(w_read[i] - cref[w_code[i]]) <= 0.75,
              $sformatf("%s: window %0d at code %0d counted %0d, expected %0.2f", name, i, w_code[i],
                        w_read[i], cref[w_code[i]]));
      end
    end
    replay(tgt, rc, re, ok, why);
    check(ok, $sformatf("%s: search sequence: %s", name, why));
    check(code === rc[9:0] && range_err === re,
          $sformatf("%s: code %0d range_err %b, replay gives %0d %b", name, code, range_err, rc, re));
    if (use_ref) begin
      ref_search(tgt, pc, pe, m);
      if (m >= REF_MARGIN) begin                 // exact
        n_exact++;
        check(code === pc[9:0] && range_err === pe,
              $sformatf("%s: target %0d: code %0d range_err %b, reference %0d %b", name, tgt, code,
                        range_err, pc, pe));
      end else begin                             // within the count noise of the reference
        n_near++;
        check(absr(cref[code] - tgt) <= absr(cref[pc] - tgt) + 1.0 &&
              (range_err === pe || absr(cref[pc] - tgt) <= 1.0),
              $sformatf("%s: target %0d (margin %0.2f): code %0d (%0.2f) range_err %b, reference %0d (%0.2f) %b",
                        name, tgt, m, code, cref[code], range_err, pc, cref[pc], pe));
      end
    end
    // clock gated once idle
    repeat (3) @(posedge clk);
    idle_watch = 1'b1;
  endtask

  task automatic trim_and_verify(input int tgt, input string name);
    bit ended;
    run_trim(tgt, ended);
    if (ended) verify(tgt, 1'b1, name);
  endtask

  // LCG for targets (fixed seed)
  int unsigned lcg = 32'd20240611;
  function automatic int unsigned rnd();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  // ---------------- cases ----------------
  initial begin
    int  t, lo, hi, rc, pc; bit re, pe, ended; real m;
    int  old_code, n, t_b;
    string nm;

    // power-up: reset falls, then en
    #2 rst_n = 1'b0;
    #5 en = 1'b0;
    repeat (4) @(posedge clk);
    check(code === RESET_CODE && ring === 1'b0 && mute === 1'b0 && busy === 1'b0 &&
          done === 1'b0 && range_err === 1'b0, "outputs in reset");
    mon_on = 1'b1;
    #3 rst_n = 1'b1;
    #20 en = 1'b1;
    idle_watch = 1'b1;
    repeat (16) @(posedge clk);
    check(idle_edges == 0, "no gated-clock edge while idle after reset");

    // ---- curves x targets ----
    for (int cv = 0; cv < 5; cv++) begin
      set_curve(cv);
      lo = $rtoi($ceil(cref[NC - 1]));
      hi = $rtoi($floor(cref[0]));
      if (cv < 4) trim_and_verify(hi + 25, $sformatf("curve %0d above code 0", cv));
      else        trim_and_verify(4095, $sformatf("curve %0d target 4095", cv));
      trim_and_verify(lo - 25, $sformatf("curve %0d below code 1023", cv));
      trim_and_verify(pick_target(hi - 2, -1), $sformatf("curve %0d near code 0", cv));
      trim_and_verify(pick_target(lo + 2, 1), $sformatf("curve %0d near code 1023", cv));
      for (int k = 0; k < 5; k++) begin
        t = lo + 10 + (rnd() % (hi - lo - 20));
        trim_and_verify(pick_target(t, 1), $sformatf("curve %0d target %0d", cv, k));
      end
      if (cv == 0) begin
        trim_and_verify(0, "curve 0 target 0");
        trim_and_verify(4095, "curve 0 target 4095");
      end
    end

    // ---- targets at codes near 0, 512 and 1023, at band boundaries, and the range ends ----
    // Each target is a code's own reference count (nudged clear of the count noise); the found
    // code is checked against the reference search (through trim_and_verify) and must lie
    // within half a local step of the target. Curves: linear, banded, banded with steps.
    begin : code_targets
      int cl[$];
      int cvs[3];
      real st;
      cvs = '{0, 2, 3};
      foreach (cvs[j]) begin
        set_curve(cvs[j]);
        // near the ends and the middle; band boundaries: all 31 on the banded curves, every
        // fourth on the linear one (it has no bands)
        cl = '{1, 2, 3, 510, 511, 512, 513, 514, 1020, 1021, 1022};
        for (int bb = 1; bb < 32; bb++)
          if (cvs[j] != 0 || bb % 4 == 0) begin cl.push_back(32 * bb - 1); cl.push_back(32 * bb); end
        foreach (cl[i]) begin
          // nudged away from the nearer end: at 2 counts a code, a target nudged up from code 1
          // passes code 0's count and leaves the range
          t = pick_target($rtoi(cref[cl[i]] + 0.5), (cl[i] < NC / 4) ? -1 : 1);
          trim_and_verify(t, $sformatf("curve %0d at code %0d", cvs[j], cl[i]));
          st = 0.0;
          if (code > 0)   st = absr(cref[code] - cref[code - 1]);
          if (code < NC - 1 && absr(cref[code] - cref[code + 1]) > st) st = absr(cref[code] - cref[code + 1]);
          check(absr(cref[code] - t) <= st / 2.0 + 1.0 && range_err === 1'b0,
                $sformatf("curve %0d at code %0d: target %0d, code %0d (%0.2f), step %0.2f, range_err %b",
                          cvs[j], cl[i], t, code, cref[code], st, range_err));
        end
        // range ends: just inside and just outside at code 0 and at code 1023
        lo = $rtoi($ceil(cref[NC - 1]));
        hi = $rtoi($floor(cref[0]));
        t = pick_target(hi - 1, -1);
        trim_and_verify(t, $sformatf("curve %0d just inside code 0", cvs[j]));
        check(absr(cref[code] - t) <= absr(cref[0] - t) + 1.0 && range_err === 1'b0,
              $sformatf("curve %0d just inside code 0 (target %0d): code %0d range_err %b", cvs[j], t, code, range_err));
        t = pick_target(hi + 1, 1);
        trim_and_verify(t, $sformatf("curve %0d just outside code 0", cvs[j]));
        check(code === 10'd0 && range_err === 1'b1,
              $sformatf("curve %0d just outside code 0 (target %0d): code %0d range_err %b", cvs[j], t, code, range_err));
        t = pick_target(lo + 1, 1);
        trim_and_verify(t, $sformatf("curve %0d just inside code 1023", cvs[j]));
        check(absr(cref[code] - t) <= absr(cref[NC - 1] - t) + 1.0 && range_err === 1'b0,
              $sformatf("curve %0d just inside code 1023 (target %0d): code %0d range_err %b", cvs[j], t, code, range_err));
        t = pick_target(lo - 2, -1);
        trim_and_verify(t, $sformatf("curve %0d just outside code 1023", cvs[j]));
        check(code === 10'd1023 && range_err === 1'b1,
              $sformatf("curve %0d just outside code 1023 (target %0d): code %0d range_err %b", cvs[j], t, code, range_err));
      end
    end

    // ---- neighbour tie: target halfway between the two counts compared ----
    set_curve(0);
    begin : tie_case
      int nf, nn, k;
      bit tied;
      tied = 1'b0;
      for (k = 0; k < 12 && !tied; k++) begin
        t = pick_target(500 + 61 * k, 1);
        run_trim(t, ended);
        if (!ended || nwin != NB + 2) continue;
        nf = w_read[NB]; nn = w_read[NB + 1];
        if (((nf + nn) % 2) != 0) continue;
        run_trim((nf + nn) / 2, ended);
        if (!ended) continue;
        verify((nf + nn) / 2, 1'b0, "tie");
        tied = (rp_tie != 0);
        if (tied) check(code === w_code[NB][9:0], "tie keeps the found code");
      end
      check(tied, "a neighbour tie was exercised");
    end

    // ---- R6: the count is read after the ring stopped, and is the window's count ----
    set_curve(0);
    t = pick_target(900, 1);
    run_trim(t, ended);
    check(ended && nwin >= NB + 1 && w_read[0] > 500, "R6: first window's count read, not 0");
    if (ended) verify(t, 1'b1, "R6");

    // ---- R7 / second review: en low mid-window, then wake without a trim ----
    set_curve(0);
    t = pick_target(1000, 1);
    trim_and_verify(t, "before abort");
    old_code = code;
    t_b = pick_target(700, 1);
    ref_search(t_b, pc, pe, m);
    check(pc != old_code, "abort case: the new target gives another code");
    idle_watch = 1'b0;
    target = t_b[11:0]; nwin = 0;
    @(negedge clk) start = 1'b1; @(negedge clk) start = 1'b0;
    wait (nwin == 3);
    repeat (100) @(posedge clk);
    #7.3;
    check(ring === 1'b1, "abort case: RING high mid-window");
    async_stop_ok = 1'b1;
    en = 1'b0;
    #0.01;
    check(ring === 1'b0 && busy === 1'b0 && done === 1'b0 && mute === 1'b0,
          $sformatf("en low: ring=%b busy=%b done=%b mute=%b at once", ring, busy, done, mute));
    check(code === old_code[9:0], "en low: the held code is back on code");
    #30;
    check(ring_clk === 1'b0, "en low: the ring has stopped");
    idle_watch = 1'b1;                               // power-down: nothing toggles
    repeat (64) @(posedge clk);
    en = 1'b1;                                       // wake, no trim
    repeat (100) @(posedge clk);
    check(ring === 1'b0 && mute === 1'b0 && busy === 1'b0 && done === 1'b0 &&
          code === old_code[9:0], "wake after abort: RING 0, MUTE 0, old code held");
    check(idle_edges == 0, "abort, power-down and wake: no gated-clock or ring edge");
    async_stop_ok = 1'b0;
    trim_and_verify(t_b, "after abort");

    // ---- start with en low is ignored ----
    en = 1'b0;
    #40 start = 1'b1; #40 start = 1'b0;
    #3;
    check(mute === 1'b0 && busy === 1'b0, "start with en low: no mute, no busy");
    repeat (8) @(posedge clk);
    en = 1'b1;
    repeat (16) @(posedge clk);
    check(busy === 1'b0 && mute === 1'b0 && ring === 1'b0, "start with en low: not caught");
    check(idle_edges == 0, "start with en low: no clock");

    // ---- start while busy is ignored; target sampled at start ----
    t = pick_target(1200, 1);
    idle_watch = 1'b0;
    target = t[11:0]; nwin = 0;
    @(negedge clk) start = 1'b1; @(negedge clk) start = 1'b0;
    wait (nwin == 2);
    repeat (50) @(posedge clk);
    #3 target = 12'd600; start = 1'b1; #20 start = 1'b0;
    wait (nwin == 5);
    #3 start = 1'b1; #100 start = 1'b0;
    n = 0;
    while (busy !== 1'b0 && n < TRIM_BOUND) begin @(posedge clk); n++; end
    #1 if (nwin > 0 && nwin <= NW) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
    check(busy === 1'b0, "start while busy: the trim ends");
    verify(t, 1'b1, "start while busy");
    repeat (300) @(posedge clk);
    check(busy === 1'b0 && idle_edges == 0, "start while busy: no second trim");

    // ---- reset mid-trim ----
    t = pick_target(800, 1);
    idle_watch = 1'b0;
    target = t[11:0]; nwin = 0;
    @(negedge clk) start = 1'b1; @(negedge clk) start = 1'b0;
    wait (nwin == 2);
    repeat (77) @(posedge clk);
    #11.1;
    async_stop_ok = 1'b1;
    rst_n = 1'b0;
    #0.01;
    check(ring === 1'b0 && busy === 1'b0 && done === 1'b0 && mute === 1'b0 &&
          range_err === 1'b0 && code === RESET_CODE, "reset mid-trim: outputs reset at once");
    repeat (5) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check(ring === 1'b0 && busy === 1'b0 && code === RESET_CODE, "after reset: idle, reset code");
    async_stop_ok = 1'b0;
    trim_and_verify(t, "after reset mid-trim");

    // ---- REFCLK stops mid-window, then resumes: the trim ends, nothing unknown ----
    t = pick_target(1000, 1);
    idle_watch = 1'b0;
    target = t[11:0]; nwin = 0;
    @(negedge clk) start = 1'b1; @(negedge clk) start = 1'b0;
    wait (nwin == 3);
    repeat (40) @(posedge clk);
    clk_run = 1'b0;
    #5000;
    check(ring === 1'b1 && busy === 1'b1, "REFCLK stopped: trim held");
    clk_run = 1'b1;
    n = 0;
    while (busy !== 1'b0 && n < TRIM_BOUND) begin @(posedge clk); n++; end
    #1 if (nwin > 0 && nwin <= NW) w_read[nwin-1] = bed.dut.u_core.cnt_rd;
    check(busy === 1'b0 && done === 1'b1 && ring === 1'b0, "REFCLK resumed: the trim ends");
    verify(t, 1'b0, "REFCLK stop and resume", 1'b0);
    trim_and_verify(t, "after REFCLK stop and resume");

    // ---- REFCLK stops mid-window, then en falls: RING falls with no clock ----
    old_code = code;
    idle_watch = 1'b0;
    target = t[11:0]; nwin = 0;
    @(negedge clk) start = 1'b1; @(negedge clk) start = 1'b0;
    wait (nwin == 2);
    repeat (60) @(posedge clk);
    clk_run = 1'b0;
    #1000;
    async_stop_ok = 1'b1;
    en = 1'b0;
    #0.01;
    check(ring === 1'b0 && busy === 1'b0 && mute === 1'b0 && code === old_code[9:0],
          "REFCLK stopped, en low: RING, busy, mute low at once, held code");
    #50;
    #1000;
    check(ring_clk === 1'b0 && bed.rm.running == 0, "REFCLK stopped, en low: ring stopped");
    clk_run = 1'b1;
    idle_watch = 1'b1;
    repeat (20) @(posedge clk);
    en = 1'b1;
    repeat (20) @(posedge clk);
    check(idle_edges == 0 && ring === 1'b0 && mute === 1'b0, "REFCLK back, en back: idle");
    async_stop_ok = 1'b0;
    trim_and_verify(t, "after REFCLK stop and en low");

    // ---- broken ring: no ring_clk; the stop times out ----
    old_code = code;
    bed.rm.broken = 1'b1;
    async_stop_ok = 1'b1;
    idle_watch = 1'b0;
    t = pick_target(700, 1);
    run_trim(t, ended);
    check(ended && done === 1'b1 && range_err === 1'b1 && code === old_code[9:0] &&
          ring === 1'b0 && mute === 1'b0, $sformatf(
          "broken ring: done=%b range_err=%b code=%0d (held %0d) ring=%b", done, range_err, code,
          old_code, ring));
    check(nwin == 1 && ($realtime - t_ring_rise) < (WIN + 8 + 4 + 8) * T_REF &&
          (t_ring_fall - t_ring_rise) <= (WIN + 8 + 3) * T_REF,
          $sformatf("broken ring: RING high %0.1f ns", t_ring_fall - t_ring_rise));
    repeat (3) @(posedge clk);
    bed.rm.broken = 1'b0;
    async_stop_ok = 1'b0;
    trim_and_verify(t, "after broken ring");
    check(range_err === 1'b0, "range_err cleared by a good trim");

    finish_bench();
  end
endmodule
