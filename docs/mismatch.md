# Mismatch after trim, 30 samples (outside CI)

Run: `python3 tools/mismatch.py -n 30 -j 5 > build/mismatch.out 2> build/mismatch.err` under
`/usr/bin/time -v`, on a clean working tree of commit fe3f5d6, 2026-12-24 (17:58 to 18:30
UTC), right after the crossings (docs/crossings.md): the pulse bench at tt on the schematic
(spice/, the core's schematic with its estimated wire), one mismatch sample per seed 1 to 30
(the kit's *_mismatch model sections, `.option seed=k`), each in its own folder
build/mismatch/seedK and trimmed on its own to f_ring* = 121.310 MHz (TARGET 486), then one
rising and one falling TRIG edge after a long idle. Five runs at a time, one ngspice thread a
run. 32.0 min wall, 122.8 CPU-minutes (user 121.9, system 0.9); a signoff run of another
checkout shared the machine's 8 cores throughout (load average about 13), so the wall time is
longer than on an idle machine. All 30 samples ran; none failed. Limits (the specification's):
f0 474.2 to 524.2 MHz, Vpp 0.55 to 0.90 V, -10 dB bandwidth at least 400 MHz.

| seed | code | f0 rise / fall (MHz) | Vpp rise / fall (V) | bw10 rise / fall (MHz) |
|---|---|---|---|---|
| 1 | 364 | 485.4 / 501.7 | 0.707 / 0.703 | 575 / 587 |
| 2 | 364 | 496.2 / 495.8 | 0.701 / 0.703 | 585 / 582 |
| 3 | 363 | 499.4 / 503.7 | 0.704 / 0.703 | 586 / 586 |
| 4 | 385 | 500.1 / 498.3 | 0.703 / 0.703 | 583 / 584 |
| 5 | 365 | 496.8 / 502.3 | 0.706 / 0.706 | 579 / 582 |
| 6 | 386 | 497.1 / 484.7 | 0.701 / 0.704 | 585 / 573 |
| 7 | 385 | 492.3 / 496.2 | 0.702 / 0.705 | 585 / 580 |
| 8 | 360 | 487.7 / 503.8 | 0.705 / 0.703 | 577 / 578 |
| 9 | 388 | 498.8 / 498.9 | 0.703 / 0.703 | 582 / 586 |
| 10 | 364 | 493.7 / 495.9 | 0.703 / 0.704 | 588 / 585 |
| 11 | 366 | 490.4 / 499.9 | 0.702 / 0.701 | 577 / 584 |
| 12 | 389 | 497.1 / 502.6 | 0.703 / 0.702 | 579 / 595 |
| 13 | 364 | 497.7 / 500.1 | 0.702 / 0.703 | 580 / 586 |
| 14 | 362 | 504.4 / 504.1 | 0.703 / 0.701 | 590 / 579 |
| 15 | 362 | 494.6 / 500.0 | 0.702 / 0.702 | 580 / 583 |
| 16 | 365 | 496.3 / 494.3 | 0.701 / 0.701 | 578 / 581 |
| 17 | 364 | 511.0 / 498.3 | 0.702 / 0.704 | 590 / 576 |
| 18 | 364 | 497.3 / 503.3 | 0.704 / 0.702 | 580 / 584 |
| 19 | 364 | 499.0 / 502.4 | 0.704 / 0.702 | 580 / 588 |
| 20 | 364 | 502.9 / 503.6 | 0.702 / 0.700 | 589 / 589 |
| 21 | 365 | 491.9 / 498.7 | 0.703 / 0.703 | 581 / 580 |
| 22 | 364 | 498.5 / 499.5 | 0.703 / 0.703 | 587 / 579 |
| 23 | 365 | 491.4 / 506.6 | 0.706 / 0.703 | 574 / 593 |
| 24 | 366 | 500.0 / 501.8 | 0.704 / 0.702 | 583 / 586 |
| 25 | 365 | 494.8 / 497.1 | 0.704 / 0.702 | 587 / 584 |
| 26 | 386 | 504.8 / 504.0 | 0.702 / 0.702 | 579 / 583 |
| 27 | 364 | 497.7 / 496.1 | 0.702 / 0.702 | 585 / 574 |
| 28 | 360 | 502.8 / 493.7 | 0.703 / 0.703 | 579 / 583 |
| 29 | 364 | 495.3 / 506.5 | 0.703 / 0.702 | 575 / 587 |
| 30 | 386 | 503.8 / 492.1 | 0.699 / 0.703 | 585 / 577 |

| figure | least | greatest | mean | sigma |
|---|---|---|---|---|
| f0_mhz | 484.7 | 511 | 498.4 | 5.11 |
| vpp_v | 0.6991 | 0.7072 | 0.7028 | 0.00147 |
| bw10_mhz | 573.3 | 595 | 582.6 | 4.77 |
| split_mhz | 0.04 | 16.25 | 5.748 | 5.13 |

30 samples measured, 0 failed

Every wavelet of the 60 meets the three limits; no row is missed. f0 484.7 to 511.0 MHz (mean
498.4, sigma 5.11 MHz over both edges): the nearest is 10.5 MHz inside the lower limit, and the
mean is 24.2 MHz (4.7 sigma) from it. Vpp 0.699 to 0.707 V, bandwidth 573 to 595 MHz.

The spread is mostly the rise/fall split (0.04 to 16.25 MHz, mean 5.7): the trim sets the ring,
the mean of the two edges, and the line's shunt switches differ between a cell's two inverters
(docs/design-notes.md 25). Row edge_split (<= 5 MHz) is judged at the corners, not on mismatch
samples; here 14 of the 30 samples split by more than 5 MHz (seed 1 16.3, seed 8 16.1, seed 23
15.2 MHz). The codes found lie on both sides of code 384: 360 to 366 (band 11, D 8 to 14) in
23 samples, 385 to 389 (band 12, D 1 to 5) in 7.

CI's 8 mismatch samples (signoff's run of e0677be on this machine, 2026-12-24) gave the same
f0 as seeds 1 to 8 here, edge by edge within the rounding above (484.7 to 503.8 MHz).
