# The real-number model (model/bp_model.sv)

A SystemVerilog model of the macro that Icarus simulates with the trim logic. It takes code,
TRIG, EN, RING and MUTE and gives RING_OUT (ring_clk) and the PORT voltage. Its equations
stand in the file's header; in short:

- half ring period ph(code) from ring runs on a 3 x 3 grid of codes (CS 0, 16, 31 by D 0, 16,
  31), interpolated by quadratics in CS and in D; f_ring = 1 / (2 ph) = 1 / (2 (5 tau + t_fix));
- t_fix (the mux and the loopback half, which follows the cells) = ph - 5 tau, tau the ring-mode
  cell delay (tap 1 to tap 5), from the ring runs at the two grid codes whose half periods
  bracket f_ring*'s, linear in ph between them;
- the cell delay of an edge after a long idle, tau_p = kappa tau, from one TRIG-mode run at the
  same two codes (kappa 1.00258 and 1.00026 at tt, CI's run below);
- taps t_k = t_e + T0 + k tau_p; lobe n is a rounded pulse A_n (s(t - t_n - DR) - s(t -
  t_(n+1) - DF)) followed by the level B_n that the charge on the 40 pF leaves on the drain
  node OUTD, s a raised-cosine step; A, B, DR, DF and the edge come from one combiner run
  (each lobe alone, at the width tau_p of f_ring*, from OUTD's excursion);
- PORT is the 50 ohm / 40 pF high-pass (2 ns) of the lobes' sum: PORT = OUTD - V(40 pF), and
  the current through 50 ohm charges the 40 pF, so this holds on the transistors too.

The ring runs only while EN and RING are high, with the same edge-in-flight rule at the stop
as the transistors (tb/bp_trim_tb.sv checks it around the model).

## Where its parameters come from

Bench `model` (signoff/bospulse.toml; `make model CORNER=tt` by hand), benches/bp_bench.py
bench_model, at each corner and with nothing taken from another bench:

| run | what it gives | deck |
|---|---|---|
| 9 ring runs of bp_dac + the extracted bp_vcdl (taps on bp_edge) | ph on the grid; tau and t_fix at the two codes around f_ring* | ring/codeNNN |
| 1 TRIG-mode run, the line at those two codes side by side, static from DC | tau_p (kappa), T0, the taps' edge | taps |
| 1 combiner run, four copies of bp_edge + bp_comb + bp_bias, each with one lobe alone | A, B, DR, DF, edge duration per lobe and TRIG edge | comb |

The parameter file (model/bp_model.params in the run folder) goes to the model with
+bp_params; benches/trim_search.py --params runs rtl/bp_trim.sv's search on the model and
writes the model's PORT for a rising and a falling TRIG edge at the code found; meas/pulse.py
measures it as it measures the transistors.

## Figures

CI's run of fcc5d30 (`.ci/run` on a clean clone, 2026-12-25; README, "Results"), bench `model`
at each corner: the **model's** search and wavelet, against the **extracted core** at tt.

| corner | code found on the model | model ring (MHz) | model f0 rise / fall (MHz) | model Vpp rise / fall (V) | model net area |
|---|---|---|---|---|---|
| tt | 390 | 109.362 | 495.03 / 497.74 | 0.561 / 0.492 | 4.17 % |
| ss_cold | 133 | 109.380 | 502.41 / 507.34 | 0.485 / 0.420 | 3.83 % |
| ss_hot | 132 | 108.789 | 479.43 / 485.58 | 0.444 / 0.383 | 4.42 % |
| ff_cold | 802 | 109.098 | 501.61 / 507.70 | 0.705 / 0.602 | 4.10 % |
| ff_hot | 712 | 109.129 | 489.39 / 495.60 | 0.647 / 0.547 | 7.23 % |

Every search ended with range_err 0. At tt the extracted transistors at the model's code 390
give f0 494.41 / 494.83 MHz and Vpp 0.705 / 0.704 V: f0 error 2.91 MHz (row model_agreement,
limit 15). The model's ring is 1.307 % off the transistors' at code 390 and 0.574 % at code 52
(off the grid): row ring_model_error (limit 0.3 %) is missed, as the quadratic grid cannot follow
the carries (signoff/pending). The model's Vpp is 20 to 45 % low against the transistors' (tt
0.56 / 0.49 V against 0.70 V): its lobes are rounded rectangles of the transistors' area, the
transistors' lobes are peaked; no row is taken on the model's Vpp, and only its net area at tt
is a row (model_net_area, limit 5 %).

Planted fault tests/faults/comb_first_lobe_resistor.patch (the +0.26 branch's resistors copied
from the +1 branch) makes the model's net area at tt 38.72 % (signoff's fault run in the same
CI run).
