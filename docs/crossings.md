# Crossings

Each block's shortest bench, run once outside CI at the corners beyond signoff's five that the
specification's ranges allow (tools/hsim.py): ss_cold (slow, -40 C, 1.08 V), ff_hot_lowv (fast,
85 C, 1.08 V), ss_hot_bcs (slow MOS at 85 C with best-case resistors and capacitors) and
ff_cold_wcs (fast MOS at -40 C with worst-case ones).

Run: `make crossings` (python3 tools/crossings.py -j 3) on the working tree of commit c373d09,
2026-12-23, on the schematic (spice/, the core included: bench `range` here runs the core's
schematic, not its extraction, with bp_dac's window read from its operating point); 76 min
wall, 128 CPU-minutes. Benches: bp_dac `dac`, bp_vcdl `idle` and `range`, the whole circuit
`pulse` and `wake` (bp_edge, bp_comb, bp_bias), `sleep` and `modes`. The table keeps every
figure that a row judges and every run that failed; the script's full output (also the
figures no row judges) is not kept.

| bench | corner | figure | value | row | limit | result |
|---|---|---|---|---|---|---|
| dac | ss_cold | settle_max_ns | 28.7944 | dac_settle | <= 50 | met |
| dac | ff_hot_lowv | settle_max_ns | 21.1275 | dac_settle | <= 50 | met |
| dac | ss_hot_bcs | settle_max_ns | 23.2424 | dac_settle | <= 50 | met |
| dac | ff_cold_wcs | settle_max_ns | 24.3524 | dac_settle | <= 50 | met |
| idle | ss_cold | history_pct | 1.59733 | cell_idle_history | <= 1 | missed |
| idle | ff_hot_lowv | history_pct | 2.7245 | cell_idle_history | <= 1 | missed |
| idle | ss_hot_bcs | history_pct | 1.48018 | cell_idle_history | <= 1 | missed |
| idle | ff_cold_wcs | history_pct | 1.80848 | cell_idle_history | <= 1 | missed |
| sleep | ss_cold | (run) | | | | failed: exit 1 (149 s) |
| sleep | ff_hot_lowv | idd_ua | 2.94422 | powerdown_current | <= 5 | met |
| sleep | ss_hot_bcs | idd_ua | 0.757619 | powerdown_current | <= 5 | met |
| sleep | ff_cold_wcs | idd_ua | 0.345048 | powerdown_current | <= 5 | met |
| modes | ss_cold | spurious_frac | 0.0219482 | modes_spurious | <= 0.1 | met |
| modes | ff_hot_lowv | spurious_frac | 0.0326639 | modes_spurious | <= 0.1 | met |
| modes | ss_hot_bcs | spurious_frac | 0.0244237 | modes_spurious | <= 0.1 | met |
| modes | ff_cold_wcs | spurious_frac | 0.0210565 | modes_spurious | <= 0.1 | met |
| range | ss_cold | target_margin_pct | -38.153 | trim_coverage | >= 8 | missed |
| range | ff_hot_lowv | target_margin_pct | 38.255 | trim_coverage | >= 8 | met |
| range | ss_hot_bcs | target_margin_pct | -21.69 | trim_coverage | >= 8 | missed |
| range | ff_cold_wcs | target_margin_pct | 45.391 | trim_coverage | >= 8 | met |
| pulse | ss_cold | step_pct | 0.245 | trim_step | <= 2 | met |
| pulse | ss_cold | f0_mhz | 327.72 | centre_frequency | >= 474.2 <= 524.2 | missed |
| pulse | ss_cold | bw10_mhz | 377 | bandwidth_10db | >= 400 | missed |
| pulse | ss_cold | vpp_v | 0.6272 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 2.05 | net_area | <= 5 | met |
| pulse | ss_cold | f0_mhz | 326.02 | centre_frequency | >= 474.2 <= 524.2 | missed |
| pulse | ss_cold | bw10_mhz | 373.6 | bandwidth_10db | >= 400 | missed |
| pulse | ss_cold | vpp_v | 0.6261 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 2.49 | net_area | <= 5 | met |
| pulse | ss_cold | split_mhz | 1.7 | edge_split | <= 5 | met |
| pulse | ff_hot_lowv | step_pct | 0.157 | trim_step | <= 2 | met |
| pulse | ff_hot_lowv | f0_mhz | 489.91 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 563.3 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6426 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 1.17 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | f0_mhz | 487.66 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 558.4 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6415 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 3.69 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | split_mhz | 2.25 | edge_split | <= 5 | met |
| pulse | ss_hot_bcs | step_pct | 0.272 | trim_step | <= 2 | met |
| pulse | ss_hot_bcs | f0_mhz | 401.64 | centre_frequency | >= 474.2 <= 524.2 | missed |
| pulse | ss_hot_bcs | bw10_mhz | 455.5 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.6279 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 1.97 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | f0_mhz | 400.1 | centre_frequency | >= 474.2 <= 524.2 | missed |
| pulse | ss_hot_bcs | bw10_mhz | 451.7 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.6266 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 3.33 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | split_mhz | 1.54 | edge_split | <= 5 | met |
| pulse | ff_cold_wcs | step_pct | 0.183 | trim_step | <= 2 | met |
| pulse | ff_cold_wcs | f0_mhz | 495.63 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 579.8 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.7824 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 2.26 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | f0_mhz | 495 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 577 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.7811 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 2.06 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | split_mhz | 0.63 | edge_split | <= 5 | met |
| wake | ss_cold | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ss_cold | early_frac | 0.0225 | wake_quiet | <= 0.1 | met |
| wake | ff_hot_lowv | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_hot_lowv | early_frac | 0.0316 | wake_quiet | <= 0.1 | met |
| wake | ss_hot_bcs | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ss_hot_bcs | early_frac | 0.0248 | wake_quiet | <= 0.1 | met |
| wake | ff_cold_wcs | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ff_cold_wcs | early_frac | 0.0204 | wake_quiet | <= 0.1 | met |

13 failed runs or missed rows

What the misses are:
- pulse at ss_cold and ss_hot_bcs: the line's fastest code is below f_ring* there, so the trim
  stops at code 0 with range_err (ss_cold 326 / 328 MHz as in CI; ss_hot_bcs 400 / 402 MHz).
  The same cause as the CI rows centre_frequency and bandwidth_10db (signoff/pending).
- range at ss_cold and ss_hot_bcs: the same shortfall, seen on the core alone.
- idle: 1.5 to 2.7 % against 1 % at every crossing, as at tt in CI (cell_idle_history).
- Supply of the deck benches' rows (idle, sleep, modes): those three decks set `.param vdd=1.2
  vref=1.0` after the header that tools/hsim.py writes, and ngspice keeps the last .param, so
  their rows above were simulated at 1.2 V and VREF 1.0 V at every corner, not at the corner's
  supply (1.08 V at ff_hot_lowv). Under signoff the corner's .param comes after the deck and
  won, so CI's figures were at the corner's supply. The decks no longer set vdd or vref; these
  rows have not been run again since.
- sleep at ss_cold: the deck's operating point failed (timestep too small at node vrefa), as
  modes.sp's had before it got the power-down nodeset. Not mended yet: the same nodeset for
  benches/sleep.sp was written but not run to its end, so it was not kept; listed in
  signoff/pending (crossing_sleep_ss_cold). The bench of 2026-12-24 (benches/sleep.py): see the
  section below; case A still has no figure at ss_cold.

## Sleep bench: settling check and ss_cold (hand runs, 2026-12-24)

Bench `sleep` as benches/sleep.py runs it since design notes 99 (case B: the macro with
rtl/bp_trim.sv in Icarus through d_cosim, EN falling in the logic's first ring window; case A:
EN low, the logic as the kit's cells; schematic), on the working tree of branch `sleep` ahead of
its commit, one ngspice thread a run, another run beside it.

Settling, ff_hot: the short run against both transients ten times longer with the same averaging
windows at their ends (case B 343.75 ns against 3.4375 us, case A 109.375 ns against 1.09375 us).

| figure | short | ten times longer | change |
|---|---|---|---|
| idd_ua (the row's figure, case B here) | 3.92288 | 3.75243 | -4.35 % |
| idd_a_ua (case A: macro and logic) | 3.36626 | 3.36115 | -0.15 % |
| macro_b_ua (case B's macro) | 3.3022 | 3.13688 | -5.01 % |
| logic_a_ua (the cells, case A) | 0.62068 | 0.615551 | -0.83 % |
| run time (wall) | 151 s (B 58 s, A 93 s) | 368 s (B 128 s, A 240 s) | |

Commands: `python3 benches/sleep.py --corner ff_hot` and `python3 benches/sleep.py --corner
ff_hot --long`. Case A agrees within 2 %; case B does not: its macro's current is still falling
after EN, as OUTD moves through the 40 pF DC block on the keeper (about 14 us, design notes 100).
The short run's figure is the higher one, so the row is judged on a current above the settled
one; the 2 % agreement asked of the short run is not met for case B.

ss_cold (`python3 benches/sleep.py --corner ss_cold`, outside CI): case B ran to its end (its
deck took 27 s): macro_b_ua 0.295368 uA, RING rose at 203.35 ns, RING_OUT first rose at 215.16
ns (1.166 V peak-to-peak in the window), RING fell at 228.25 ns with EN, MUTE and busy at 0 V
and RING_OUT still (47 nV peak-to-peak) afterwards. Case A (the logic's cells) has no figure:
its operating point took about 9 minutes of ngspice's dynamic gmin stepping (about 21 s at
ff_hot), and its transient had then reached 40 ps after 4 more minutes; one run was stopped
after 30 minutes, the other after about 21 (design notes 102). So ss_cold has no idd_ua yet;
signoff/pending keeps crossing_sleep_ss_cold.

