# f_ring*: the trim's target ring frequency

f_ring* is the ring frequency (test-mode ring, tap 5) at which the typical transistor wavelet
centres on 499.2 MHz. bp_trim counts the ring divided by two over WIN = 256 REFCLK cycles at
32 MHz, and its stop retiming adds one count (rtl/bp_trim.sv), so

    TARGET = round(f_ring* x 256 / 32 MHz / 2) + 1

Run: `make fring` (python3 benches/bp_bench.py fring --corner tt), at tt on the extracted core
(the other blocks' schematics with estimated wire loads between them; the runs before: the
schematic core with estimated wire) and the project's simulator options (gmin=1e-11; the whole-circuit decks
with trtol=1): the trim at tt with the f_ring* committed before, then at five codes around the
code it found (four apart), a ring run (bp_vcdl with its taps open, bp_edge left out, design notes 127; VCTRL from the DAC's
operating point, the first period of RING_OUT, trtol=1; docs/design-notes.md 120) and a
whole-circuit run with one rising and one falling TRIG edge (100 ns apart, after 300 ns of
idle); f0 of each wavelet is measured by meas/pulse.py, and the mean of the two edges is
interpolated to 499.2 MHz in log ring frequency between the two codes around it. The script
wrote signoff/fring_mhz.txt.

Run of 2026-12-25 at 05:00 UTC, the core put back: its extraction (layout/bp_vcdl.py, `make
extract`) in every deck, spice/bospulse.spice without the estimated wire on the core's nodes, and
bp_dac's decoder of design notes 144. The trim with the f_ring* committed before (121.291 MHz)
found code 363; the five codes are band 11's at D = 0, 8, 16, 24 and 31. `BP_BENCH_DIR=/tmp/fring
python3 benches/bp_bench.py fring --corner tt`, 67 s wall and 211 CPU-s, nothing else running.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 352 | 125.615 | 517.39 | 518.22 | 517.81 | 0.701 / 0.701 |
| 360 | 122.788 | 507.52 | 508.03 | 507.77 | 0.702 / 0.702 |
| 368 | 117.892 | 488.88 | 488.86 | 488.87 | 0.706 / 0.705 |
| 376 | 112.530 | 468.92 | 468.22 | 468.57 | 0.709 / 0.709 |
| 383 | 110.112 | 460.56 | 459.49 | 460.02 | 0.711 / 0.711 |

Result: f_ring* = 120.543 MHz, TARGET = round(120.543 x 256 / 32 / 2) + 1 = round(482.17) + 1 =
483 counts (486 on the schematic core). At the same code the extracted core rings 0.9 % slower
than the schematic with its estimated wire (code 360: 122.788 against 123.889 MHz) and its
wavelet centres 1.2 MHz lower, so the wavelet per ring cycle moved by 0.6 %, and f_ring* with it.

Run of 2026-12-24 at 23:15 UTC on the rebuilt line (schematic core), after the complement taps' MIMs (design
notes 42), the sessions of ring runs (notes 125) and the ring runs without bp_edge (notes 127).
The trim with the f_ring* committed before (121.310 MHz) found code 365; the five codes are band
11's at D = 0, 8, 16, 24 and 31. Schematic at tt; `BP_BENCH_DIR=/tmp/fring python3
benches/bp_bench.py fring --corner tt`, 77 s wall and 232 CPU-s with one other run beside it.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 352 | 126.725 | 518.73 | 519.64 | 519.18 | 0.701 / 0.700 |
| 360 | 123.889 | 508.64 | 509.29 | 508.97 | 0.702 / 0.702 |
| 368 | 118.930 | 490.15 | 490.14 | 490.14 | 0.706 / 0.705 |
| 376 | 113.515 | 469.89 | 469.58 | 469.74 | 0.709 / 0.709 |
| 383 | 111.117 | 461.71 | 460.82 | 461.26 | 0.711 / 0.710 |

Result: f_ring* = 121.291 MHz, TARGET = round(121.291 x 256 / 32 / 2) + 1 = round(485.16) + 1 =
486 counts, the TARGET of the run before. The two edges' centres are within 0.9 MHz of each
other over these codes (2.1 MHz in the run before, whose complement taps crossed a little early).

The run before, on the rebuilt line before the complement taps' MIMs, with ring runs that loaded
the taps with bp_edge. The trim with a provisional f_ring* of 120.9 MHz (from a hand pulse run)
found code 365. Schematic at tt; about 8 min wall while other runs shared the machine.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 352 | 126.735 | 517.92 | 520.00 | 518.96 | 0.702 / 0.700 |
| 360 | 123.892 | 508.07 | 509.67 | 508.87 | 0.703 / 0.701 |
| 368 | 118.934 | 489.68 | 490.55 | 490.12 | 0.706 / 0.704 |
| 376 | 113.509 | 469.48 | 469.76 | 469.62 | 0.710 / 0.708 |
| 383 | 111.098 | 461.31 | 461.09 | 461.20 | 0.712 / 0.710 |

Result then: f_ring* = 121.310 MHz, TARGET = round(121.310 x 256 / 32 / 2) + 1 = round(485.24) + 1 =
486 counts. The wavelet's f0 is about 4.11 times the ring frequency here (4.07 on the
three-bit line: the loopback's fixed part is another share of the period), and the two edges'
centres are within 2.1 MHz of each other over these codes.

Earlier runs on the three-bit line (design notes 25), for the record:

Run of 2026-12-24, after the ring runs changed (the first period, trtol=1, the DAC's output
from an operating point: the ring reads about 0.1 % higher than with the deck before). The
trim with the earlier f_ring* of 122.504 MHz found code 53. Schematic at tt with estimated wire
loads; `BP_BENCH_DIR=build/fring python3 benches/bp_bench.py fring --corner tt`, about 6 min
wall while other runs shared the machine.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 45 | 125.769 | 510.09 | 509.30 | 509.69 | 0.703 / 0.701 |
| 49 | 123.859 | 503.72 | 502.77 | 503.25 | 0.704 / 0.702 |
| 53 | 122.432 | 499.42 | 497.79 | 498.61 | 0.704 / 0.703 |
| 57 | 120.843 | 494.16 | 492.33 | 493.25 | 0.705 / 0.704 |
| 61 | 119.492 | 489.76 | 487.61 | 488.69 | 0.706 / 0.705 |

Result: f_ring* = 122.614 MHz, TARGET = round(122.614 x 256 / 32 / 2) + 1 = round(490.46) + 1 =
491 counts, the same TARGET as before. The wavelet's f0 is about 4.07 times the ring frequency
here, and the two edges' centres are within 2.2 MHz of each other over these codes.

The run before (2026-12-23, second), with the ring deck of that day (bp_dac in the transient,
the 2nd to 3rd period, ngspice's default truncation error), on the same circuit: f_ring* =
122.504 MHz from codes 38 to 54 (code 50: ring 123.409 MHz, mean f0 502.10 MHz; code 54:
121.852 MHz, 497.10 MHz).

Not done yet: f_ring* on the extracted core (design review F11). The core is drawn
(layout/bp_vcdl.py) and its extraction is simulated by signoff/bp_vcdl.toml, but the whole
circuit still runs on the schematic of bp_vcdl, whose extraction misses the trim's range
(docs/design-notes.md 26); f_ring* is to be found again once the extraction is put back.

Earlier runs: 124.805 MHz (the same circuit before the switches were drawn larger: codes 73 to
89, falling edge 1.4 to 9.6 MHz above the rising edge), 129.471 MHz (codes 24 to 48 of the
first landing's two-coarse-bit line, mean of both edges), and before it 131.789 MHz (rising
edge only, without gmin=1e-11).

## The ring tells f0 across a carry

Design note 28's line gave one ring frequency and two centre frequencies 48 MHz apart in two
bands. On the rebuilt line, at tt on the schematic (hand runs of 2026-12-24): code 346 (band
10, D = 26) rings at 118.577 MHz and its wavelets centre at 489.51 / 489.42 MHz (rise / fall,
`python3 tools/wavelet.py tt 346`); code 368 (band 11, D = 16) rings at 118.934 MHz with f0
489.68 / 490.55 MHz (the run above). Scaled to the same ring frequency (f0 in proportion to the
ring) the two bands' mean centres differ by 0.8 MHz (limit 5 MHz).
