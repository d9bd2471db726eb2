# Mismatch after trim, 30 samples (outside CI)

Run: `make mismatch` (python3 tools/mismatch.py -n 30 -j 4) on the working tree that became
commit c373d09, 2026-12-23: the pulse bench at tt on the schematic (estimated wire loads), one
mismatch sample per seed 1 to 30 (the kit's *_mismatch model sections), each trimmed on its own
to f_ring* = 122.504 MHz, then one rising and one falling TRIG edge after a long idle. 78.7 min
wall, 190 CPU-minutes. All 30 samples ran; none failed. Limits (the specification's):
f0 474.2 to 524.2 MHz, Vpp 0.55 to 0.90 V, -10 dB bandwidth at least 400 MHz.

| seed | code | f0 rise / fall (MHz) | Vpp rise / fall (V) | bw10 rise / fall (MHz) |
|---|---|---|---|---|
| 1 | 54 | 497.3 / 500.5 | 0.705 / 0.700 | 583 / 588 |
| 2 | 53 | 491.5 / 512.5 | 0.706 / 0.701 | 575 / 592 |
| 3 | 51 | 499.5 / 500.1 | 0.703 / 0.703 | 583 / 577 |
| 4 | 49 | 486.9 / 487.3 | 0.704 / 0.703 | 574 / 582 |
| 5 | 51 | 503.0 / 491.4 | 0.703 / 0.703 | 593 / 572 |
| 6 | 48 | 490.0 / 508.3 | 0.707 / 0.702 | 574 / 586 |
| 7 | 51 | 509.1 / 492.9 | 0.703 / 0.703 | 601 / 572 |
| 8 | 54 | 502.9 / 494.2 | 0.703 / 0.703 | 589 / 574 |
| 9 | 48 | 501.9 / 499.4 | 0.703 / 0.702 | 586 / 583 |
| 10 | 52 | 515.9 / 517.5 | 0.702 / 0.700 | 594 / 585 |
| 11 | 45 | 483.1 / 498.6 | 0.706 / 0.703 | 578 / 579 |
| 12 | 46 | 493.5 / 512.9 | 0.703 / 0.699 | 580 / 585 |
| 13 | 57 | 510.4 / 488.8 | 0.701 / 0.703 | 587 / 582 |
| 14 | 51 | 507.4 / 500.2 | 0.702 / 0.702 | 588 / 586 |
| 15 | 45 | 507.0 / 500.0 | 0.702 / 0.701 | 586 / 581 |
| 16 | 54 | 498.3 / 497.1 | 0.705 / 0.707 | 591 / 580 |
| 17 | 52 | 499.6 / 489.3 | 0.704 / 0.700 | 586 / 586 |
| 18 | 51 | 502.7 / 491.5 | 0.703 / 0.702 | 595 / 578 |
| 19 | 56 | 492.3 / 492.1 | 0.704 / 0.705 | 586 / 577 |
| 20 | 54 | 499.2 / 495.2 | 0.701 / 0.701 | 581 / 582 |
| 21 | 50 | 511.7 / 504.1 | 0.701 / 0.701 | 594 / 582 |
| 22 | 54 | 508.4 / 495.3 | 0.702 / 0.702 | 587 / 572 |
| 23 | 49 | 492.0 / 503.8 | 0.708 / 0.701 | 578 / 586 |
| 24 | 53 | 488.6 / 494.1 | 0.704 / 0.702 | 577 / 592 |
| 25 | 52 | 497.8 / 491.9 | 0.706 / 0.703 | 586 / 572 |
| 26 | 56 | 488.7 / 485.1 | 0.706 / 0.703 | 587 / 577 |
| 27 | 48 | 487.2 / 505.8 | 0.705 / 0.701 | 578 / 589 |
| 28 | 52 | 494.8 / 502.2 | 0.703 / 0.702 | 582 / 580 |
| 29 | 51 | 494.0 / 503.5 | 0.703 / 0.704 | 587 / 582 |
| 30 | 54 | 490.8 / 497.7 | 0.705 / 0.704 | 573 / 589 |

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| f0_mhz | 483.1 | 517.5 | 498.3 | 8.08 |
| vpp_v | 0.6988 | 0.7076 | 0.703 | 0.0019 |
| bw10_mhz | 571.9 | 600.8 | 583.1 | 6.52 |
| split_mhz | 0.2 | 21.51 | 9.062 | 6.49 |

30 samples measured, 0 failed

Every wavelet of the 60 meets the three limits: f0 483.1 to 517.5 MHz (mean 498.3, sigma 8.08
MHz over both edges), so the nearest is 8.9 MHz inside the lower limit, about 1.9 sigma. The
spread is mostly the rise/fall split (0.2 to 21.5 MHz, mean 9.1): the trim sets the ring, the
mean of the two edges, and the line's shunt switches differ between a cell's two inverters
(docs/design-notes.md 25). The 8 samples of CI (signoff's own seeds) gave 486.9 to 512.5 MHz.
