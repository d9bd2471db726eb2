// bp_trim: ring-count trim of the bospulse code {CS[4:0], D[4:0]}.
//
// code[9:0] = {CS[4:0], D[4:0]}: 32 coarse bands (CS, CS4 the MSB) of 32 fine steps (D). Code 0
// is the fastest ring, 1023 the slowest, 512 the middle (CS = 10000, D = 0).
// Each step: clear the ring-side flops and the 12-bit saturating counter (2 REFCLK cycles,
// ring stopped), RING high for WIN REFCLK cycles, stop request retimed into the ring_clk
// domain so that RING falls on a rising edge of the undivided ring_clk (tap 5 high, so the
// line's loopback input ~C4 is 0, the level TRIG is held at: no runt, no injected edge), hold
// 4 cycles, read the count (the ring has stopped), compare with the target. The count is
// higher when the ring is faster.
// Search: MSB first over the 10 bits (bit kept when count > target: more delay), then the
// found code and its neighbour on the other side of the target are measured and the nearer
// count wins (a tie keeps the found code). 10 bit trials and the found code (11 steps), then
// the neighbour (1 step): 11 + 1 = 12 steps of about 266 cycles (2 clear, 256 ring, the stop's
// handshake, 4 hold, 1 compare), about 3192 cycles: about 100 us at 32 MHz.
// The coarse trials all have D = 0, so the search keeps the slowest band whose fastest code
// still counts above the target, then searches D inside that band. Where the bands overlap
// (every band's slowest code slower than the next band's fastest) and D is monotonic within a
// band, the target then lies inside that band's span, and the found code and its neighbour
// bracket it one fine step apart.
//
// Ring clock, divider and count: the ring's fastest frequency (code 0 at ff_cold, 731.4 MHz on
// the extracted core) is taken as 770 MHz, and is timed at 847 MHz (+10 %)
// in flow/bp_trim.sdc. The first ring_clk flop is a toggle flop (u_rdiv, the kit's
// sg13g2_dfrbp_1 with Q_N into D, cleared like the other ring-side flops); the counter counts
// rising edges of its output rdiv, half the ring frequency. The two stop flops stay on the
// undivided ring_clk, so RING still falls on a ring_clk rising edge. With R the number of
// ring_clk rising edges while RING is high, the count is ceil(R / 2): rdiv rises on the 1st,
// 3rd, 5th ... edge.
//   R = f_ring x (WIN x T_REF - t0) + 2 (+/- 1/2)
// where t0 is the start latency (RING rising to the first edge entering the line; the first
// rise at tap 5 follows half a period later) and the 2 are the stop retiming's edges: stop_s1
// takes the request on the first ring_clk rise after it, stop_s2 on the second, and RING falls
// there. So
//   count = f_ring x WIN / f_REFCLK / 2 + 1 (+ 1/4 on average from the ceiling, - f_ring x
//   t0 / 2, about 0.1 at 130 MHz with t0 = 1.5 ns), within +/- 1/2 count;
// the stop retiming's count offset is +1 count of the divided clock, and
//   TARGET = f_ring* x WIN / f_REFCLK / 2 + 1 (437.5, so 438, at f_ring* = 109.132 MHz, the
//   extracted core's).
// Counter width: a window of WIN = 256 cycles at 32 MHz is 8 us; at 847 MHz the count is
// 847 MHz / 2 x 8 us + 1 = 3389, within 12 bits (4095 is reached at about 1024 MHz), so the
// counter and the target stay 12 bits and the counter saturates only on a ring faster than that.
//
// Clocks and resets
//  * Two supply domains (design review R9: in power-down only the held code may leak). The
//    always-on part, on VDD, is this module: REFCLK gated by EN (clk_e), the power-good
//    synchroniser, the start catcher, the clock gate, the held code and range_err, the code
//    mux, and an isolation AND (the kit's sg13g2_and2_1, pg_ok on the first input) on every
//    signal that leaves the core. The core, bp_trim_core below, runs on VDDC, which a header
//    switch (spice/bp_trim_logic.spice) connects to VDD while EN is high; with EN low the core
//    is unpowered and its outputs are undefined, so the isolation holds RING, MUTE, busy,
//    done and the core's requests low. Only SPICE has the two supplies; in RTL the core is
//    simply held in its clear while pg_ok is low.
//  * clk_e = REFCLK & EN (the kit's sg13g2_and2_1): with EN low no clock reaches any flop.
//    pg_ok rises on the second clk_e edge after EN (at least one REFCLK period, 31 ns, for
//    VDDC to come up) and falls with EN or rst_n at once, asynchronously. The core's clear is
//    rst_n & pg_ok, held through VDDC's ramp.
//  * clk (the core's and the held code's) is clk_e through the kit's clock gate sg13g2_lgcp_1;
//    the gate is enabled by req | busy. req is a one-flop catcher clocked by start itself, on
//    VDD, so a start of any width from the microcontroller is caught while the clock is gated
//    and before pg_ok; it then passes a two-flop synchroniser on the gated clock in the core.
//    No flop toggles while idle. A late GATE may give one short gated pulse; while idle every
//    flop but the first synchroniser stage has D == Q, so such a pulse changes nothing.
//  * rst_n and en are both asynchronous clears of the search state; en low stops the
//    ring at once (RING, busy, done, mute low through the isolation; the core cleared and
//    unpowered) because with en low no ring_clk edge will come. The held code and range_err
//    are cleared by rst_n only. Both clears are released while the gated clock is stopped
//    (busy and req are cleared with them); the first gated edge after a release follows a
//    start edge and finds the idle state, where every flop but the first synchroniser stage
//    has D equal to its cleared value.
//  * The ring_clk-domain flops (stop flops, toggle flop, counter) are cleared asynchronously
//    by the REFCLK-domain clear flop, only while the ring is stopped.
//  * A stop not acknowledged from the ring_clk domain within 8 REFCLK cycles (ring_clk
//    absent: a broken ring) forces RING low, waits the 4 hold cycles with mute high, and ends
//    the trim with done = 1, range_err = 1 and the held code unchanged.
//
// code drives CS/D: the trial code while busy, else the held code. The held code changes only
// when a search completes. range_err: the last trim ended at an end code because the target
// lies outside what codes 0..1023 reach (count at code 0 <= target, or count at code 1023 >
// target; code = that end code), or its ring did not stop.
// mute = req | mute_q: high from the start edge until the trim ends, which is at least 5
// REFCLK cycles after the last RING fall (hold 4 cycles, compare).

`timescale 1ns/1ps

module bp_trim #(
  parameter int         WIN        = 256,     // REFCLK cycles a ring window (count ~ 520 at 130 MHz)
  parameter logic [9:0] RESET_CODE = 10'd512  // CS = 10000 (band 16), D = 0: the middle code after reset
) (
  input  logic        clk,        // REFCLK, 32 MHz
  input  logic        rst_n,      // asynchronous, active low
  input  logic        en,         // macro enable; low aborts a trim at once and unpowers the core
  input  logic        start,      // rising edge starts a trim (ignored while busy or en low)
  input  logic [11:0] target,     // wanted count, f_ring* x WIN / f_REFCLK / 2 + 1; sampled at start
  input  logic        ring_clk,   // tap 5 of the line (true polarity, C4 buffered), up to 770 MHz
  output logic [9:0]  code,       // {CS[4:0], D[4:0]}
  output logic        ring,       // ring mode of the line
  output logic        mute,       // output devices off
  output logic        busy,
  output logic        done,
  output logic        range_err
);

  // ---------------- always-on domain (VDD) ----------------
  logic clk_e;                                   // REFCLK, only while en is high
  sg13g2_and2_1 u_clk_en (.X(clk_e), .A(clk), .B(en));

  wire aon_clr_n = rst_n & en;
  logic pg_s1, pg_ok;                            // power good: the core's supply is up
  always_ff @(posedge clk_e or negedge aon_clr_n)
    if (!aon_clr_n) {pg_ok, pg_s1} <= 2'b00;
    else            {pg_ok, pg_s1} <= {pg_s1, 1'b1};

  // the core's outputs as it drives them (undefined while unpowered) and isolated
  logic       c_ring, c_mute, c_busy, c_done, c_fin, c_fin_err;
  logic [9:0] c_trial, c_fin_code;
  logic       ring_i, mute_i, busy_i, done_i, fin_i, fin_err_i;
  logic [9:0] trial_i, fin_code_i;
  sg13g2_and2_1 u_iso_ring    (.X(ring_i),    .A(pg_ok), .B(c_ring));
  sg13g2_and2_1 u_iso_mute    (.X(mute_i),    .A(pg_ok), .B(c_mute));
  sg13g2_and2_1 u_iso_busy    (.X(busy_i),    .A(pg_ok), .B(c_busy));
  sg13g2_and2_1 u_iso_done    (.X(done_i),    .A(pg_ok), .B(c_done));
  sg13g2_and2_1 u_iso_fin     (.X(fin_i),     .A(pg_ok), .B(c_fin));
  sg13g2_and2_1 u_iso_fin_err (.X(fin_err_i), .A(pg_ok), .B(c_fin_err));
  for (genvar k = 0; k < 10; k++) begin : g_iso
    sg13g2_and2_1 u_iso_trial (.X(trial_i[k]),    .A(pg_ok), .B(c_trial[k]));
    sg13g2_and2_1 u_iso_fcode (.X(fin_code_i[k]), .A(pg_ok), .B(c_fin_code[k]));
  end

  // start catcher, clocked by start; cleared by reset, en low, or busy (start ignored while busy)
  logic req;
  wire  req_clr_n = aon_clr_n & ~busy_i;
  always_ff @(posedge start or negedge req_clr_n)
    if (!req_clr_n) req <= 1'b0;
    else            req <= 1'b1;

  logic gclk;
  sg13g2_lgcp_1 u_cg (.GCLK(gclk), .CLK(clk_e), .GATE(req | busy_i));

  // held code and range_err: written only when a search completes
  logic [9:0] code_q;
  logic       rerr_q;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      code_q <= RESET_CODE;
      rerr_q <= 1'b0;
    end else if (fin_i) begin
      code_q <= fin_code_i;
      rerr_q <= fin_err_i;
    end

  bp_trim_core #(.WIN(WIN)) u_core (
    .clk(gclk), .arst_n(rst_n & pg_ok), .req(req), .target(target), .ring_clk(ring_clk),
    .code_q(code_q), .ring(c_ring), .mute_q(c_mute), .busy(c_busy), .done(c_done),
    .trial(c_trial), .fin(c_fin), .fin_err(c_fin_err), .fin_code(c_fin_code));

  assign code      = busy_i ? trial_i : code_q;
  assign ring      = ring_i;
  assign busy      = busy_i;
  assign done      = done_i;
  assign mute      = mute_i | req;
  assign range_err = rerr_q;

endmodule


// The search, on the switched supply VDDC (unpowered while en is low): the req synchroniser,
// the ring_clk domain, the phases and the compare. Its outputs pass the isolation above.
module bp_trim_core #(
  parameter int WIN = 256
) (
  input  logic        clk,        // the gated REFCLK
  input  logic        arst_n,     // rst_n & pg_ok
  input  logic        req,        // the start catcher
  input  logic [11:0] target,
  input  logic        ring_clk,
  input  logic [9:0]  code_q,     // the held code (kept when a ring does not stop)
  output logic        ring,
  output logic        mute_q,
  output logic        busy,
  output logic        done,
  output logic [9:0]  trial,
  output logic        fin,        // a search completes: write fin_code and fin_err
  output logic        fin_err,
  output logic [9:0]  fin_code
);

  localparam int CW = (WIN > 8) ? $clog2(WIN) : 3;  // phase cycle counter width

  typedef enum logic [2:0] {IDLE, CLEAR, RUN, STOP, HOLD, CMP} phase_t;
  typedef enum logic [1:0] {S_BITS, S_FOUND, S_NEIGH} stage_t;

  logic busy_q;
  logic req_s1, req_s2;                          // req into the gated REFCLK domain
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {req_s2, req_s1} <= 2'b00;
    else         {req_s2, req_s1} <= {req_s1, req};

  // ---------------- ring_clk domain: divider, counter and stop retiming ----------------
  logic        clr_q, go, stop_req;
  logic        stop_s1, stop_s2;
  logic        rdiv, rdiv_n;
  logic [11:0] cnt;
  wire rclr_n = arst_n & ~clr_q;                // async clear: the ring is stopped then

  // Toggle flop, the first flop on ring_clk: a kit cell so that the flow's constraints can
  // name its output as the divided clock (flow/bp_trim.sdc); Q_N into D, no gate in the loop.
  sg13g2_dfrbp_1 u_rdiv (.CLK(ring_clk), .RESET_B(rclr_n), .D(rdiv_n), .Q(rdiv), .Q_N(rdiv_n));

  always_ff @(posedge rdiv or negedge rclr_n)     // half the ring frequency
    if (!rclr_n)             cnt <= '0;
    else if (cnt != 12'hFFF) cnt <= cnt + 12'd1;  // saturates, never wraps

  always_ff @(posedge ring_clk or negedge rclr_n)  // stop retiming on the undivided clock
    if (!rclr_n) begin
      stop_s1 <= 1'b0;
      stop_s2 <= 1'b0;
    end else begin
      stop_s1 <= stop_req;
      stop_s2 <= stop_s1;                          // rises on a ring_clk rising edge
    end

  // RING rises with go (REFCLK domain, ring stopped, stop flops cleared) and falls with
  // stop_s2 (ring_clk rising edge), or with go when en, reset or the stop time-out clears it.
  assign ring = go & ~stop_s2;

  logic ack_s1, ack_s2;                          // ring stopped, seen in the REFCLK domain
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {ack_s2, ack_s1} <= 2'b00;
    else         {ack_s2, ack_s1} <= {ack_s1, stop_s2};

  // ---------------- search (gated REFCLK domain) ----------------
  phase_t      ph;
  stage_t      stage;
  logic [CW-1:0] cyc;
  logic [3:0]  bitn;                             // the bit on trial, 9 (CS4) down to 0 (D0)
  logic [9:0]  acc;
  logic [11:0] tgt, cnt_rd, cnt_f;
  logic        fail, done_q;

  // decision of a compare step
  wire        above  = cnt_rd > tgt;                       // ring too fast: keep more delay
  wire [9:0]  acc_n  = above ? trial : acc;                // S_BITS: keep or clear the bit
  wire [11:0] dist_f = (cnt_f  > tgt) ? cnt_f  - tgt : tgt - cnt_f;
  wire [11:0] dist_n = (cnt_rd > tgt) ? cnt_rd - tgt : tgt - cnt_rd;

  // completion: the value written into the held code and range_err
  always_comb begin
    fin      = 1'b0;
    fin_err  = 1'b0;
    fin_code = code_q;
    if (ph == HOLD && cyc == CW'(3) && fail) begin
      fin = 1'b1; fin_err = 1'b1;                           // ring did not stop: code kept
    end else if (ph == CMP) begin
      if (stage == S_FOUND && above && acc == 10'd1023) begin
        fin = 1'b1; fin_err = 1'b1; fin_code = 10'd1023;    // slowest code still too fast
      end else if (stage == S_FOUND && !above && acc == 10'd0) begin
        fin = 1'b1; fin_err = 1'b1; fin_code = 10'd0;       // fastest code still too slow
      end else if (stage == S_NEIGH) begin
        fin = 1'b1; fin_code = (dist_n < dist_f) ? trial : acc;
      end
    end
  end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      ph <= IDLE; stage <= S_BITS; cyc <= '0; bitn <= 4'd0;
      trial <= 10'd0; acc <= 10'd0; tgt <= '0; cnt_rd <= '0; cnt_f <= '0;
      busy_q <= 1'b0; done_q <= 1'b0; mute_q <= 1'b0; fail <= 1'b0;
      clr_q <= 1'b0; go <= 1'b0; stop_req <= 1'b0;
    end else begin
      case (ph)
        IDLE: if (req_s2) begin
          busy_q <= 1'b1; done_q <= 1'b0; mute_q <= 1'b1; fail <= 1'b0;
          tgt <= target; stage <= S_BITS; bitn <= 4'd9; acc <= 10'd0; trial <= 10'd512;
          clr_q <= 1'b1; cyc <= '0; ph <= CLEAR;
        end
        CLEAR: if (cyc == CW'(1)) begin                     // 2 cycles: trial code settles too
          clr_q <= 1'b0; go <= 1'b1; cyc <= '0; ph <= RUN;
        end else cyc <= cyc + 1'b1;
        RUN: if (cyc == CW'(WIN - 1)) begin                 // go high for WIN cycles
          stop_req <= 1'b1; cyc <= '0; ph <= STOP;
        end else cyc <= cyc + 1'b1;
        STOP: if (ack_s2) begin
          go <= 1'b0; stop_req <= 1'b0; cyc <= '0; ph <= HOLD;
        end else if (cyc == CW'(7)) begin                   // 8 cycles, no ring_clk: force RING low
          go <= 1'b0; stop_req <= 1'b0; fail <= 1'b1; cyc <= '0; ph <= HOLD;
        end else cyc <= cyc + 1'b1;
        HOLD: if (cyc == CW'(3)) begin
          cyc <= '0;
          if (fail) begin
            busy_q <= 1'b0; done_q <= 1'b1; mute_q <= 1'b0; ph <= IDLE;
          end else begin
            cnt_rd <= cnt;                                  // ring stopped 4+ cycles: stable
            ph <= CMP;
          end
        end else cyc <= cyc + 1'b1;
        CMP: begin
          if (fin) begin
            busy_q <= 1'b0; done_q <= 1'b1; mute_q <= 1'b0; ph <= IDLE;
          end else begin
            clr_q <= 1'b1; cyc <= '0; ph <= CLEAR;
            case (stage)
              S_BITS: begin
                acc <= acc_n;
                if (bitn == 4'd0) begin
                  trial <= acc_n; stage <= S_FOUND;
                end else begin
                  trial <= acc_n | (10'd1 << (bitn - 4'd1)); bitn <= bitn - 4'd1;
                end
              end
              S_FOUND: begin                                // neighbour across the target
                cnt_f <= cnt_rd;
                trial <= above ? acc + 10'd1 : acc - 10'd1;
                stage <= S_NEIGH;
              end
              default: ;
            endcase
          end
        end
        default: ph <= IDLE;
      endcase
    end


  assign busy = busy_q;
  assign done = done_q;

endmodule
