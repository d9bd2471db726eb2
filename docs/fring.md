# f_ring*: the trim's target ring frequency

f_ring* is the ring frequency (test-mode ring, tap 5) at which the typical transistor wavelet
centres on 499.2 MHz. bp_trim counts the ring divided by two over WIN = 256 REFCLK cycles at
32 MHz, and its stop retiming adds one count (rtl/bp_trim.sv), so

    TARGET = round(f_ring* x 256 / 32 MHz / 2) + 1

Run: `make fring` (python3 benches/bp_bench.py fring --corner tt), at tt on the extracted core
(layout/bp_vcdl.py, `make extract`; the other blocks' schematics with estimated wire loads
between them) and the project's simulator options (gmin=1e-11; the whole-circuit decks with
trtol=1): the trim at tt with the committed f_ring*, then at five codes of the found code's band
(D = 0, 8, 16, 24 and 31), a ring run (bp_vcdl with its taps open, bp_edge left out, design notes
127; VCTRL from the DAC's operating point, the first period of RING_OUT, trtol=1; design notes
120) and a whole-circuit run with one rising and one falling TRIG edge (100 ns apart, after
300 ns of idle); f0 of each wavelet is measured by meas/pulse.py, and the mean of the two edges
is interpolated to 499.2 MHz in log ring frequency between the two codes around it. The script
writes signoff/fring_mhz.txt.

Run of 2026-12-25, 15:57 to 16:01 UTC, on a clean clone of f250a7d (the ring's inversion a
loaded half, the mux two transmission gates; design notes 148 to 151), `python3
benches/bp_bench.py fring --corner tt`: 274.5 s wall, 245.7 CPU-s, beside the crossings' runs
(docs/crossings.md). The trim with the committed f_ring* found code 385 (ring 109.146 MHz) in
10 ring runs; the five codes are band 12's.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 384 | 109.390 | 499.88 | 500.54 | 500.21 | 0.704 / 0.703 |
| 392 | 106.960 | 490.46 | 490.72 | 490.59 | 0.705 / 0.705 |
| 400 | 102.600 | 472.66 | 472.99 | 472.83 | 0.709 / 0.708 |
| 408 | 98.226 | 454.34 | 454.20 | 454.27 | 0.712 / 0.712 |
| 415 | 96.502 | 446.83 | 446.49 | 446.66 | 0.714 / 0.713 |

Result: f_ring* = 109.132 MHz, TARGET = round(109.132 x 256 / 32 / 2) + 1 = round(436.53) + 1 =
438 counts. The wavelet's f0 is about 4.57 times the ring frequency: the ring is five cells and
the loopback half, and the two transmission gates of the mux (spice/bp_vcdl.spice). The two
edges' centres are within 1.7 MHz of each other over these codes.

## The ring tells f0 across a carry

At tt on the extracted core, `python3 tools/f0_split.py tt 368` (band 11, D = 16; hand run of
2026-12-25 on the circuit of f250a7d): ring 108.885 MHz (half period 4592.0 ps), f0 498.39 /
498.91 MHz, so f0 / f_ring = 4.580; code 384 (band 12, D = 0) above: 500.21 / 109.390 = 4.573.
Scaled to the same ring frequency, the two bands' mean centres differ by 0.15 %, 0.8 MHz
(limit 5 MHz).
