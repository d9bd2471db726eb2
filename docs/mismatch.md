# Mismatch after trim, 30 samples (outside CI)

Run: `python3 tools/mismatch.py -n 30 -j 5 > build/mismatch.out 2> build/mismatch.err` under
`/usr/bin/time -v`, on a clean clone of commit f250a7d, 2026-12-25 (16:12 to 16:21 UTC), after
the crossings (docs/crossings.md): the pulse bench at tt on the extracted core (`make extract`;
the other blocks' schematics with estimated wire loads between them), one mismatch sample per
seed 1 to 30 (the kit's *_mismatch model sections, `.option seed=k`), each in its own folder
build/mismatch/seedK and trimmed on its own to f_ring* = 109.132 MHz (TARGET 438), then one
rising and one falling TRIG edge after a long idle. Five runs at a time, one ngspice thread a
run; a hand run of tools/ring_sweep.py (three threads) shared the machine. 9.1 min wall, 44.9
CPU-minutes (user 44.4, system 0.4). All 30 samples ran; none failed. Limits (the
specification's): f0 474.2 to 524.2 MHz, Vpp 0.55 to 0.90 V, -10 dB bandwidth at least 400 MHz.

| seed | code | f0 rise / fall (MHz) | Vpp rise / fall (V) | bw10 rise / fall (MHz) |
|---|---|---|---|---|
| 1 | 386 | 513.6 / 495.2 | 0.701 / 0.703 | 592 / 578 |
| 2 | 388 | 498.2 / 507.9 | 0.702 / 0.701 | 583 / 589 |
| 3 | 388 | 494.6 / 491.8 | 0.700 / 0.702 | 584 / 581 |
| 4 | 385 | 496.0 / 497.7 | 0.705 / 0.703 | 587 / 586 |
| 5 | 366 | 502.0 / 496.5 | 0.701 / 0.703 | 583 / 585 |
| 6 | 367 | 499.9 / 509.1 | 0.706 / 0.702 | 588 / 586 |
| 7 | 392 | 505.9 / 505.4 | 0.702 / 0.702 | 585 / 593 |
| 8 | 367 | 493.5 / 506.9 | 0.704 / 0.703 | 582 / 594 |
| 9 | 386 | 506.6 / 501.6 | 0.701 / 0.700 | 586 / 579 |
| 10 | 387 | 500.1 / 496.2 | 0.704 / 0.703 | 588 / 581 |
| 11 | 367 | 485.4 / 503.7 | 0.708 / 0.706 | 574 / 583 |
| 12 | 387 | 491.8 / 499.1 | 0.700 / 0.701 | 584 / 585 |
| 13 | 367 | 499.9 / 500.7 | 0.703 / 0.700 | 583 / 589 |
| 14 | 367 | 499.9 / 495.4 | 0.704 / 0.702 | 582 / 579 |
| 15 | 389 | 497.5 / 497.8 | 0.702 / 0.703 | 572 / 586 |
| 16 | 386 | 489.6 / 512.3 | 0.704 / 0.700 | 581 / 589 |
| 17 | 387 | 503.1 / 486.4 | 0.704 / 0.704 | 583 / 578 |
| 18 | 386 | 507.8 / 506.3 | 0.702 / 0.702 | 582 / 582 |
| 19 | 385 | 501.5 / 500.9 | 0.702 / 0.703 | 585 / 582 |
| 20 | 390 | 490.8 / 497.5 | 0.705 / 0.704 | 582 / 588 |
| 21 | 387 | 493.1 / 493.3 | 0.703 / 0.705 | 588 / 580 |
| 22 | 386 | 495.1 / 499.1 | 0.704 / 0.703 | 570 / 595 |
| 23 | 367 | 494.0 / 495.2 | 0.708 / 0.705 | 577 / 586 |
| 24 | 387 | 487.5 / 494.1 | 0.704 / 0.703 | 591 / 576 |
| 25 | 385 | 514.7 / 504.0 | 0.701 / 0.704 | 584 / 582 |
| 26 | 367 | 506.4 / 501.4 | 0.700 / 0.702 | 588 / 584 |
| 27 | 388 | 496.5 / 488.6 | 0.704 / 0.703 | 584 / 574 |
| 28 | 366 | 507.7 / 507.2 | 0.700 / 0.700 | 590 / 591 |
| 29 | 386 | 503.2 / 498.5 | 0.702 / 0.701 | 584 / 585 |
| 30 | 367 | 500.8 / 496.5 | 0.703 / 0.703 | 581 / 586 |

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| f0_mhz | 485.4 | 514.7 | 499.4 | 6.61 |
| vpp_v | 0.6997 | 0.7083 | 0.7027 | 0.00186 |
| bw10_mhz | 570.3 | 594.7 | 583.9 | 5.16 |
| split_mhz | 0.21 | 22.69 | 6.48 | 6.08 |

30 samples measured, 0 failed

Every wavelet of the 60 meets the three limits; no row is missed. f0 485.4 to 514.7 MHz (mean
499.4, sigma 6.61 MHz over both edges): the nearest is 9.5 MHz inside its limit (514.7 against
524.2). Vpp 0.700 to 0.708 V, bandwidth 570 to 595 MHz.

The spread is mostly the rise/fall split (0.21 to 22.69 MHz, mean 6.48): the trim sets the
ring, the mean of the two edges. Row edge_split (<= 5 MHz) is judged at the corners, not on
mismatch samples; here 13 of the 30 samples split by more than 5 MHz (seed 16 22.7, seed 1
18.4, seed 11 18.3 MHz; design review H2). The codes found lie on both sides of code 384: 366
and 367 (band 11) in 10 samples, 385 to 392 (band 12) in 20.
