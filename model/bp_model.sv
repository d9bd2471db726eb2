// bp_model: real-number model of the bospulse macro (line, ring mode, edge combiner, output).
//
// Inputs code[9:0] = {CS[4:0], D[4:0]} (codes 0..1023, 0 the fastest), trig, en, ring, mute;
// outputs ring_clk (RING_OUT) and port (the PORT voltage into 50 ohm, volts). Every figure
// below is a parameter read from a file (+bp_params=FILE) written by the bench `model`
// (benches/bp_bench.py) from block simulations at one corner; without the file, the ring table
// f_mhz[] is the bench's to fill (the trim logic's self-checking bench sets its own curves) and
// no wavelet is made.
//
// Line (five equal cells of delay tau; the rest of the ring, t_fix, is the loopback half, which
// follows tau, and the mux):
//   ph(code)     half ring period, from ring runs on a 3 x 3 grid of codes, CS in {0, 16, 31}
//                and D in {0, 16, 31}, interpolated by quadratics in CS and in D:
//                  ph(cs, d) = sum_i sum_j PH[i][j] L_i(cs) M_j(d)
//                (L_i, M_j the Lagrange polynomials of the grid, cs = code / 32, d = code % 32;
//                file lines `ph i j value`, i the CS index, j the D index), so ph is exact on
//                the grid;
//   t_fix(code)  mux and loopback half, from one tap-timing run at two codes of half periods PH_FAST
//                and PH_SLOW (keys ph_fast_ns, ph_slow_ns; without them codes 0 and 1023),
//                linear in ph between them:
//                  t_fix = TFIX_FAST + (TFIX_SLOW - TFIX_FAST) (ph - PH_FAST) / (PH_SLOW - PH_FAST)
//                (keys tfix_fast_ns, tfix_slow_ns);
//   tau(code)  = (ph(code) - t_fix(code)) / 5, the cell delay in ring mode;
//   f_ring     = 1 / (2 (5 tau + t_fix)) = 1 / (2 ph);
//   tau_p(code) = kappa(code) tau(code), the cell delay of an edge after a long idle (pulse
//                mode), kappa from the same tap-timing run at the same two codes (keys kappa_fast,
//                kappa_slow), linear in ph as t_fix is (the cells' idle history, design review R5).
// Ring mode: ring_clk runs only while en and ring are both high; its first edge enters the
// line D0 after both are high and reaches tap 5 half a period later, then tap 5 toggles every
// half period. When ring or en falls, the edge in flight still arrives; if tap 5 was low (a
// rising edge in flight) the mux, now on TRIG = 0, sends a falling edge that arrives half a
// period after the stop. broken = 1: no edge at all (a broken ring, for the trim's bench).
// Pulse mode (en high, ring and mute low), for an edge e (0 rising, 1 falling) of trig at t_e:
//   taps        t_k = t_e + T0 + k tau_p,  k = 1..5
//   lobe n      (n = 1..4, from taps n and n+1; weights +0.26, -1, +1, -0.26 by design)
//               lobe_n(t) = A[e][n] (s(t - t_n - DR[e][n]) - s(t - t_(n+1) - DF[e][n]))
//                         + B[e][n] s(t - t_(n+1) - DF[e][n]),
//               s a raised-cosine step of duration TE[e][n]:
//               s(x) = 0 for x < -T/2, 1 for x > T/2, (1 + sin(pi x / T)) / 2 between;
//               so A w is a rounded pulse of width tau_p, and B the level that the charge the
//               lobe put on the 40 pF leaves on OUTD after it (it decays with the bias's 1 kOhm
//               in about 40 ns, long after the wavelet); A, B, DR, DF, TE come from one combiner
//               run (each lobe alone, at the width tau_p of f_ring*, as the drain node OUTD's
//               excursion; A from the lobe's area);
//   u(t)        = sum over edges and lobes (the excursion of OUTD);
//   port        the 50 ohm / 40 pF high-pass of u: d port/dt = du/dt - port / TAU_HP,
//               TAU_HP = 50 ohm x 40 pF = 2 ns, stepped every DT with the exact first-order
//               update port[k] = (TAU_HP / (TAU_HP + DT)) (port[k-1] + u[k] - u[k-1]).

`timescale 1ns/1fs

module bp_model #(
  parameter real D0_NS = 1.5,         // ring start latency, ns, unless the file gives d0_ns
  parameter real DT_NS = 0.002        // port's time step, ns
) (
  input  logic [9:0] code,           // {CS[4:0], D[4:0]}
  input  logic       trig,
  input  logic       en,
  input  logic       ring,
  input  logic       mute,
  output logic       ring_clk,
  output real        port
);
  localparam real PI = 3.14159265358979;

  // ---------------- parameters (from the bench's file) ----------------
  real ph_grid [0:2][0:2];            // half ring period at CS = 0, 16, 31 by D = 0, 16, 31, ns
  real tfix_fast = 0.0, tfix_slow = 0.0;    // mux and loopback at codes 0 and 1023, ns
  real kappa_fast = 1.0, kappa_slow = 1.0;  // pulse-mode over ring-mode cell delay at codes 0 and 1023
  real ph_fast_in = 0.0, ph_slow_in = 0.0;  // half periods where tfix and kappa were taken (0: codes 0, 1023)
  real t0 = 0.0;                      // TRIG to tap 1, less one cell delay, ns
  real d0 = D0_NS;                    // ring start latency, ns
  real tau_hp = 2.0;                  // 50 ohm x 40 pF, ns
  real la [0:1][1:4];                 // lobe amplitude A (signed), V
  real lb [0:1][1:4];                 // level B after the lobe (signed), V
  real ldr [0:1][1:4];                // lobe start after its first tap, ns
  real ldf [0:1][1:4];                // lobe end after its second tap, ns
  real lte [0:1][1:4];                // lobe edge duration, ns
  bit  have_params = 1'b0;

  // ---------------- the line ----------------
  localparam int NC = 1024;           // codes
  real f_mhz [0:NC-1];                // ring frequency by code (from ph, or set by a bench)
  real tau_ns [0:NC-1];               // cell delay by code, ring mode
  real taup_ns [0:NC-1];              // cell delay by code, pulse mode
  bit  broken = 1'b0;

  function automatic real lagrange(input real x, input real x0, input real x1, input real x2, input int i);
    case (i)
      0: return (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2));
      1: return (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2));
      default: return (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endcase
  endfunction

  function automatic real ph_of(input int c);
    real cs, d, s;
    cs = c / 32;
    d  = c % 32;
    s  = 0.0;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        s += ph_grid[i][j] * lagrange(cs, 0.0, 16.0, 31.0, i) * lagrange(d, 0.0, 16.0, 31.0, j);
    return s;
  endfunction

  task automatic read_params(input string fname);
    int fd, r, e, n, i, j, line;
    string key, rest;
    real v, a, b, c, d, g;
    bit got_ph [0:2][0:2];
    bit got_l [0:1][1:4];
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "bp_model: cannot open %s", fname);
    line = 0;
    while (!$feof(fd)) begin
      r = $fscanf(fd, "%s", key);
      if (r != 1) break;
      line++;
      if (key.substr(0, 0) == "#") begin          // a comment, to the end of its line
        r = $fgets(rest, fd);
      end else if (key == "ph") begin
        r = $fscanf(fd, "%d %d %f", i, j, v);
        if (r != 3 || i < 0 || i > 2 || j < 0 || j > 2 || !(v > 0.0)) $fatal(1, "bp_model: bad ph line %0d", line);
        ph_grid[i][j] = v; got_ph[i][j] = 1'b1;
      end else if (key == "lobe") begin
        r = $fscanf(fd, "%d %d %f %f %f %f %f", e, n, a, g, b, c, d);
        if (r != 7 || e < 0 || e > 1 || n < 1 || n > 4 || !(d > 0.0)) $fatal(1, "bp_model: bad lobe line %0d", line);
        la[e][n] = a; lb[e][n] = g; ldr[e][n] = b; ldf[e][n] = c; lte[e][n] = d; got_l[e][n] = 1'b1;
      end else begin
        r = $fscanf(fd, "%f", v);
        if (r != 1) $fatal(1, "bp_model: no value for %s", key);
        if      (key == "tfix_fast_ns") tfix_fast = v;
        else if (key == "tfix_slow_ns") tfix_slow = v;
        else if (key == "kappa_fast")   kappa_fast = v;
        else if (key == "kappa_slow")   kappa_slow = v;
        else if (key == "ph_fast_ns")   ph_fast_in = v;
        else if (key == "ph_slow_ns")   ph_slow_in = v;
        else if (key == "t0_ns")        t0 = v;
        else if (key == "d0_ns")        d0 = v;
        else if (key == "tau_hp_ns")    tau_hp = v;
        else $fatal(1, "bp_model: unknown key %s", key);
      end
    end
    $fclose(fd);
    for (i = 0; i < 3; i++) for (j = 0; j < 3; j++)
      if (!got_ph[i][j]) $fatal(1, "bp_model: %s lacks ph %0d %0d", fname, i, j);
    for (e = 0; e < 2; e++) for (n = 1; n <= 4; n++)
      if (!got_l[e][n]) $fatal(1, "bp_model: %s lacks lobe %0d %0d", fname, e, n);
    have_params = 1'b1;
  endtask

  initial begin
    string fname;
    real ph, ph_fast, ph_slow, tf, x;
    port = 0.0;
    if ($value$plusargs("bp_params=%s", fname)) begin
      read_params(fname);
      ph_fast = (ph_fast_in > 0.0) ? ph_fast_in : ph_of(0);
      ph_slow = (ph_slow_in > 0.0) ? ph_slow_in : ph_of(NC - 1);
      if (!(ph_slow > ph_fast)) $fatal(1, "bp_model: ph_slow_ns must exceed ph_fast_ns");
      for (int c = 0; c < NC; c++) begin
        ph = ph_of(c);
        x  = (ph - ph_fast) / (ph_slow - ph_fast);
        tf = tfix_fast + (tfix_slow - tfix_fast) * x;
        tau_ns[c]  = (ph - tf) / 5.0;
        taup_ns[c] = (kappa_fast + (kappa_slow - kappa_fast) * x) * tau_ns[c];
        f_mhz[c]  = 500.0 / ph;                    // 1 / (2 ph), ph in ns
        if (!(tau_ns[c] > 0.0)) $fatal(1, "bp_model: tau <= 0 at code %0d", c);
      end
    end
  end

  // ---------------- ring mode (tap 5 of the line) ----------------
  real hp, tr0, tn, t_off;
  bit  off = 1'b0, running = 1'b0;
  int  k;

  initial ring_clk = 1'b0;

  always @(negedge ring or negedge en)
    if (running && !off) begin
      off   = 1'b1;
      t_off = $realtime;
    end

  always begin
    wait (ring === 1'b1 && en === 1'b1);
    if (broken) begin
      wait (ring !== 1'b1 || en !== 1'b1);
    end else begin
      hp      = 500.0 / f_mhz[code];          // half period in ns
      off     = 1'b0;
      running = 1'b1;
      tr0     = $realtime + d0;
      k       = 1;
      forever begin
        tn = tr0 + k * hp;
        #(tn - $realtime);
        if (off) begin
          if (k % 2 == 1) begin                 // rising edge in flight, then the injected fall
            ring_clk = 1'b1;
            #(t_off + hp - $realtime);
          end
          ring_clk = 1'b0;
          break;
        end
        ring_clk = (k % 2 == 1);
        k++;
      end
      running = 1'b0;
      off     = 1'b0;
    end
  end

  // ---------------- pulse mode: wavelets at PORT ----------------
  localparam int NE = 4;              // edges whose wavelets may still overlap
  real e_t   [0:NE-1];                // edge time, ns
  int  e_pol [0:NE-1];                // 0 rising, 1 falling
  real e_tau [0:NE-1];                // tau_p at the code the edge met
  int  e_n = 0;
  real busy_until = -1.0;

  function automatic real rc_step(input real x, input real te);
    if (x <= -0.5 * te) return 0.0;
    if (x >= 0.5 * te)  return 1.0;
    return 0.5 * (1.0 + $sin(PI * x / te));
  endfunction

  function automatic real u_at(input real t);
    real s, tk, tk1;
    int  m, e;
    s = 0.0;
    for (m = 0; m < NE && m < e_n; m++) begin
      e = e_pol[m];
      for (int n = 1; n <= 4; n++) begin
        tk  = e_t[m] + t0 + n * e_tau[m];
        tk1 = tk + e_tau[m];
        s += la[e][n] * (rc_step(t - tk - ldr[e][n], lte[e][n]) - rc_step(t - tk1 - ldf[e][n], lte[e][n]))
           + lb[e][n] * rc_step(t - tk1 - ldf[e][n], lte[e][n]);
      end
    end
    return s;
  endfunction

  always @(trig) begin
    if (have_params && en === 1'b1 && ring !== 1'b1 && mute !== 1'b1 && (trig === 1'b0 || trig === 1'b1)) begin
      for (int m = NE - 1; m > 0; m--) begin
        e_t[m] = e_t[m-1]; e_pol[m] = e_pol[m-1]; e_tau[m] = e_tau[m-1];
      end
      e_t[0]   = $realtime;
      e_pol[0] = trig ? 0 : 1;
      e_tau[0] = taup_ns[code];
      if (e_n < NE) e_n++;
      // the wavelet lasts about 6 tau; the high-pass tail decays with TAU_HP
      busy_until = $realtime + t0 + 7.0 * taup_ns[code] + 8.0 * tau_hp;
    end
  end

  // the stepper runs only while a wavelet or its tail is in flight
  real u_prev = 0.0, u_now, alpha;
  always begin
    wait (busy_until > $realtime);
    alpha = tau_hp / (tau_hp + DT_NS);
    while ($realtime < busy_until) begin
      #(DT_NS);
      u_now  = u_at($realtime);
      port   = alpha * (port + u_now - u_prev);
      u_prev = u_now;
    end
  end
endmodule
