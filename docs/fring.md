# f_ring*: the trim's target ring frequency

f_ring* is the ring frequency (test-mode ring, tap 5) at which the typical transistor wavelet
centres on 499.2 MHz. bp_trim counts the ring divided by two over WIN = 256 REFCLK cycles at
32 MHz, and its stop retiming adds one count (rtl/bp_trim.sv), so

    TARGET = round(f_ring* x 256 / 32 MHz / 2) + 1

Run: `make fring` (python3 benches/bp_bench.py fring --corner tt), on the schematic at tt with
estimated wire loads and the project's simulator options (gmin=1e-11; the whole-circuit decks
with trtol=1): the trim at tt with the f_ring* committed before, then at five codes around the
code it found (four apart), a ring run of bp_dac + bp_vcdl and a whole-circuit run with one
rising and one falling TRIG edge (100 ns apart, after 300 ns of idle); f0 of each wavelet is
measured by meas/pulse.py, and the mean of the two edges is interpolated to 499.2 MHz in log
ring frequency between the two codes around it. The script wrote signoff/fring_mhz.txt.

Run of 2026-12-23 (second) on the circuit with the shunt switches drawn at 16 and 4 times
their area (docs/design-notes.md 25); the trim with the earlier f_ring* of 124.805 MHz found
code 46. Schematic at tt with estimated wire loads; `make fring`, 5 min 16 s wall, 12.2
CPU-minutes.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 38 | 127.902 | 517.17 | 517.05 | 517.11 | 0.702 / 0.700 |
| 42 | 126.542 | 512.79 | 512.43 | 512.61 | 0.702 / 0.701 |
| 46 | 125.018 | 508.37 | 507.48 | 507.93 | 0.703 / 0.702 |
| 50 | 123.409 | 502.85 | 501.35 | 502.10 | 0.704 / 0.703 |
| 54 | 121.852 | 497.99 | 496.20 | 497.10 | 0.705 / 0.703 |

Result: f_ring* = 122.504 MHz, TARGET = round(122.504 x 256 / 32 / 2) + 1 = 491 counts. The
wavelet's f0 is about 4.06 times the ring frequency here, and the two edges' centres are
within 1.8 MHz of each other over these codes.

Not done yet: f_ring* on the extracted core (design review F11). The core is drawn
(layout/bp_vcdl.py) and its extraction is simulated by signoff/bp_vcdl.toml, but the whole
circuit still runs on the schematic of bp_vcdl, whose extraction misses the trim's range
(docs/design-notes.md 26); f_ring* is to be found again once the extraction is put back.

Earlier runs: 124.805 MHz (the same circuit before the switches were drawn larger: codes 73 to
89, falling edge 1.4 to 9.6 MHz above the rising edge), 129.471 MHz (codes 24 to 48 of the
first landing's two-coarse-bit line, mean of both edges), and before it 131.789 MHz (rising
edge only, without gmin=1e-11).
