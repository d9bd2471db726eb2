# The real-number model (model/bp_model.sv)

A SystemVerilog model of the macro that Icarus simulates with the trim logic. It takes code,
TRIG, EN, RING and MUTE and gives RING_OUT (ring_clk) and the PORT voltage. Its equations
stand in the file's header; in short:

- half ring period ph(code) from ring runs on a 3 x 3 grid of codes (CS 0, 3, 7 by D 0, 16,
  31), interpolated by quadratics in CS and in D; f_ring = 1 / (2 ph) = 1 / (2 (5 tau + t_fix));
- t_fix (mux and loopback) and the cell delay tau from the same ring runs at codes 0 and 255
  (tap 1 to tap 5 in ring mode), linear in ph between them;
- the cell delay of an edge after a long idle, tau_p = kappa tau, from one TRIG-mode run at
  codes 0 and 255 (kappa 0.99997 and 1.00027 at tt: the line has almost no idle history at
  these two codes);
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
| 9 ring runs of bp_dac + the extracted bp_vcdl (taps on bp_edge) | ph on the grid; tau and t_fix at codes 0 and 255 | ring/codeNNN |
| 1 TRIG-mode run, the line at codes 0 and 255 side by side, static from DC | tau_p (kappa), T0, the taps' edge | taps |
| 1 combiner run, four copies of bp_edge + bp_comb + bp_bias, each with one lobe alone | A, B, DR, DF, edge duration per lobe and TRIG edge | comb |

The parameter file (model/bp_model.params in the run folder) goes to the model with
+bp_params; benches/trim_search.py --params runs rtl/bp_trim.sv's search on the model and
writes the model's PORT for a rising and a falling TRIG edge at the code found; meas/pulse.py
measures it as it measures the transistors.

## Figures

Hand run `python3 benches/bp_bench.py model --corner tt` (2026-12-23, the extraction of
layout/bp_vcdl.py from `make extract`; the ring runs' figures were taken from the bench's
first run and the later steps run again after the lobe fit was mended), **model** against the
**extracted core**:

| figure | model | extracted transistors |
|---|---|---|
| code found (TARGET 491) | 0, range_err = 1 | - |
| ring at code 0 | 105.123 MHz (a grid code: its own ring run) | 105.123 MHz |
| ring at code 52 (off the grid) | 0.244 % from the transistors | 88.971 MHz |
| f0 at code 0, rising / falling edge | 462.0 / 465.4 MHz | 466.1 / 463.4 MHz |
| f0 error (locked row model_agreement, <= 15 MHz) | 4.08 MHz | |
| Vpp at code 0, rising / falling | 0.580 / 0.507 V | |
| net area, the larger edge | 3.10 % | |

The model's search stops at code 0 with range_err at tt because the extracted core's fastest
ring (105.1 MHz) is below f_ring* (122.504 MHz): the core as drawn misses its range
(bp_vcdl:spec:trim_coverage, docs/design-notes.md 26); the model shows the same.

At ff_hot (`signoff sim signoff/bospulse.toml model --corner ff_hot`, 2026-12-23, 6.2 min) the
search on the model found code 95, f_ring 125.63 MHz on the model (f_ring* lies in the gap
between bands 2 and 3 of the extracted core: code 96 rings at 119.25 MHz), model f0 526.2 /
531.2 MHz, Vpp 0.635 / 0.552 V, net area 8.3 %. The extracted transistors at code 95
(`BP_CORE=extracted python3 tools/wavelet.py ff_hot 95`): f0 535.6 / 530.9 MHz, Vpp 0.807 /
0.806 V, net area 2.5 / 1.0 %. So f0 agrees within 9.4 MHz there too, but the model's Vpp is
21 to 32 % low and its net area high: its lobes are rounded rectangles of the transistors'
area, the transistors' lobes are peaked. Only f0 and the net area at tt are rows on the model.

At ss_cold (`signoff sim signoff/bospulse.toml model --corner ss_cold`, 2026-12-23, 13.0 min)
the extracted core's fastest ring is 55.9 MHz, so the search on the model stops at code 0 with
range_err; the model's f0 there is 262.6 / 264.5 MHz (the schematic's trimmed f0 at ss_cold in
CI is 327.7 / 326.0 MHz at code 0: the drawn core is slower still).

Planted fault tests/faults/comb_first_lobe_resistor.patch (the +0.26 branch's resistors copied
from the +1 branch): the combiner run gives lobe 1 the amplitude of lobe 3 (0.333 against
0.134 V), and the model's net area at tt becomes 34.0 % (limit 5 %, row model_net_area); hand
run of the bench's steps on a patched copy, with the unpatched ring runs (the patch does not
touch the line).

The bench's figures at every corner are in the CI run's table (README, rows
model_centre_frequency, model_agreement, ring_model_error, model_net_area).
