# f_ring*: the trim's target ring frequency

f_ring* is the ring frequency (test-mode ring, tap 5) at which the typical transistor wavelet
centres on 499.2 MHz. bp_trim counts the ring divided by two over WIN = 256 REFCLK cycles at
32 MHz, and its stop retiming adds one count (rtl/bp_trim.sv), so

    TARGET = round(f_ring* x 256 / 32 MHz / 2) + 1

Run: `make fring` (python3 scripts/bp_bench.py fring --corner tt), on the schematic at tt with
estimated wire loads and the project's simulator options (gmin=1e-11; the whole-circuit decks
with trtol=1): the trim at tt with the f_ring* committed before, then at five codes around the
code it found (four apart), a ring run of bp_dac + bp_vcdl and a whole-circuit run with one
rising and one falling TRIG edge (100 ns apart, after 300 ns of idle); f0 of each wavelet is
measured by meas/pulse.py, and the mean of the two edges is interpolated to 499.2 MHz in log
ring frequency between the two codes around it. The script wrote signoff/fring_mhz.txt.

Run of 2026-12-23 on the circuit with three coarse bits, the balanced tap splitter and the
two-step combiner (the trim with the earlier f_ring* of 129.471 MHz found code 81):

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 73 | 143.364 | 555.99 | 565.61 | 560.80 | 0.696 / 0.693 |
| 77 | 138.314 | 540.38 | 548.27 | 544.33 | 0.698 / 0.695 |
| 81 | 129.524 | 512.63 | 517.95 | 515.29 | 0.702 / 0.700 |
| 85 | 122.843 | 490.67 | 493.99 | 492.33 | 0.706 / 0.704 |
| 89 | 115.847 | 467.31 | 468.70 | 468.00 | 0.710 / 0.708 |

Result: f_ring* = 124.805 MHz, TARGET = 500 counts. The wavelet's f0 is about 4.0 times the
ring frequency here. The falling edge's wavelet still centres 1.4 to 9.6 MHz above the rising
edge's, more at the faster codes of this band (docs/design-notes.md 24: a falling edge after a
long idle sees a different load than after 4 ns).

After this run the line's shunt switches were drawn larger for matching (docs/design-notes.md
25); that moved the code-to-ring curve, and at tt the trim to 124.805 MHz now gives f0 of
508.4 / 507.5 MHz (code 46, `signoff sim signoff/bospulse.toml pulse --corner tt`): f_ring* is
to be found again on the present circuit. Not done yet either: f_ring* on the extracted core
(design review F11). The core is drawn
(layout/bp_vcdl.py) and its extraction is simulated by signoff/bp_vcdl.toml, but the whole
circuit still runs on the schematic of bp_vcdl; f_ring* is to be found again once the core's
extraction is put back.

Earlier runs: 129.471 MHz (codes 24 to 48 of the first landing's two-coarse-bit line, mean of
both edges), and before it 131.789 MHz (rising edge only, without gmin=1e-11).
