# f_ring*: the trim's target ring frequency

f_ring* is the ring frequency (test-mode ring, tap 5) at which the typical transistor wavelet
centres on 499.2 MHz. The trim's target count is TARGET = f_ring* x 256 / 32 MHz.

Run: `make fring` (python3 scripts/bp_bench.py fring --corner tt), on the schematic at tt with
estimated wire loads and the project's simulator options (gmin=1e-11): at each code, a ring run
of bp_dac + bp_vcdl and a whole-circuit run with one rising and one falling TRIG edge (100 ns
apart); f0 of each wavelet is measured by meas/pulse.py, and the mean of the two edges is
interpolated to 499.2 MHz in log ring frequency between the two codes around it. The script
wrote signoff/fring_mhz.txt.

| code | ring (MHz) | f0 rising edge (MHz) | f0 falling edge (MHz) | mean (MHz) | Vpp rise / fall (V) |
|---|---|---|---|---|---|
| 24 | 149.523 | 571.65 | 571.91 | 571.78 | 0.718 / 0.707 |
| 31 | 144.119 | 546.00 | 547.10 | 546.55 | 0.719 / 0.708 |
| 36 | 134.975 | 512.15 | 521.75 | 516.95 | 0.721 / 0.712 |
| 40 | 127.840 | 483.26 | 504.33 | 493.79 | 0.728 / 0.719 |
| 48 | 118.806 | 460.39 | 460.29 | 460.34 | 0.735 / 0.724 |

Result: f_ring* = 129.471 MHz, TARGET = 1036 counts. The wavelet's f0 is about 3.85 times the
ring frequency here. In coarse band 1 (codes 32 to 63 around the target) the falling edge's
wavelet centres 10 to 21 MHz above the rising edge's; in bands 0 and 1's far ends the two agree
within 1 MHz. That difference is not understood yet (docs/design-notes.md). f_ring* is to be
found again once the core is extracted.

An earlier sweep (codes 8 to 72, rising edge only, without gmin=1e-11) gave 131.789 MHz; the
mean of both edges replaced it, since both edges are the product's operation.
