# Crossings

Each block's shortest bench, run once outside CI at the corners beyond signoff's five that the
specification's ranges allow (tools/hsim.py), and at ss_cold. The last four are signoff's slow
and fast corners with VREF (1.00 V +/- 2 %) at the other end of its range from signoff's, 1.02 V
at ss and 0.98 V at ff (design review G5):

| corner | MOS | VDD (V) | temperature (C) | resistors and capacitors | VREF (V) |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | worst case | 0.98 |
| ff_hot_lowv | ff | 1.08 | 85 | best case | 0.98 |
| ss_hot_bcs | ss | 1.08 | 85 | best case | 0.98 |
| ss_cold_bcs | ss | 1.08 | -40 | best case | 0.98 |
| ff_cold_wcs | ff | 1.32 | -40 | worst case | 1.02 |
| ss_cold_vref102 | ss | 1.08 | -40 | worst case | 1.02 (ss_cold with VREF at +2 %, G5) |
| ss_hot_vref102 | ss | 1.08 | 85 | worst case | 1.02 (ss_hot with VREF at +2 %, G5) |
| ff_cold_vref098 | ff | 1.32 | -40 | best case | 0.98 (ff_cold with VREF at -2 %, G5) |
| ff_hot_vref098 | ff | 1.32 | 85 | best case | 0.98 (ff_hot with VREF at -2 %, G5) |

Run on a clean clone of commit f250a7d, 2026-12-25, on the extracted core (`make extract`; the
other blocks' schematics with the estimated wire loads between them), one ngspice thread a run,
each run in its own folder under build/crossings/, under `/usr/bin/time -v`:
- `python3 tools/crossings.py -j 6 --benches dac idle range pulse wake modes` (every corner
  above): 15.0 min wall, 76.5 CPU-minutes (user 76.0, system 0.5);
- beside it, `python3 tools/crossings.py -j 2 --benches sleep --corners ff_hot_lowv ss_hot_bcs
  ff_cold_wcs ss_hot_vref102 ff_cold_vref098 ff_hot_vref098`: 8.4 min wall, 15.2 CPU-minutes.
  Not run: sleep at ss_cold, ss_cold_vref102 and ss_cold_bcs, whose case A (EN low, the logic
  as the kit's cells) did not finish within the script's 20-minute time-out at ss_cold before
  (signoff/pending crossing_sleep_ss_cold).

Benches: bp_dac `dac` (benches/dac_settle.sp), bp_vcdl `idle` (python3 benches/bp_bench.py
idle: codes 0 and 992, D = 0, after short and long idles) and `range` (the core alone, with
bp_dac's window read from its operating point), the whole circuit `pulse` and `wake` (bp_edge,
bp_comb, bp_bias), `sleep` (benches/sleep.py) and `modes` (benches/modes.sp). The table keeps
every figure that a row judges and every run that failed, as the script printed them; the
script's full output (also the figures no row judges) is not kept. Every run gave its figures;
none failed.

| bench | corner | figure | value | row | limit | result |
|---|---|---|---|---|---|---|
| dac | ss_cold | settle_max_ns | 22.0111 | dac_settle | <= 50 | met |
| dac | ff_hot_lowv | settle_max_ns | 14.3803 | dac_settle | <= 50 | met |
| dac | ss_hot_bcs | settle_max_ns | 18.5361 | dac_settle | <= 50 | met |
| dac | ss_cold_bcs | settle_max_ns | 19.8442 | dac_settle | <= 50 | met |
| dac | ff_cold_wcs | settle_max_ns | 17.0162 | dac_settle | <= 50 | met |
| dac | ss_cold_vref102 | settle_max_ns | 20.5161 | dac_settle | <= 50 | met |
| dac | ss_hot_vref102 | settle_max_ns | 19.3817 | dac_settle | <= 50 | met |
| dac | ff_cold_vref098 | settle_max_ns | 16.1558 | dac_settle | <= 50 | met |
| dac | ff_hot_vref098 | settle_max_ns | 15.0879 | dac_settle | <= 50 | met |
| modes | ss_cold | spurious_frac | 0.03149 | modes_spurious | <= 0.1 | met |
| modes | ff_hot_lowv | spurious_frac | 0.05847 | modes_spurious | <= 0.1 | met |
| modes | ss_hot_bcs | spurious_frac | 0.04232 | modes_spurious | <= 0.1 | met |
| modes | ss_cold_bcs | spurious_frac | 0.04009 | modes_spurious | <= 0.1 | met |
| modes | ff_cold_wcs | spurious_frac | 0.03715 | modes_spurious | <= 0.1 | met |
| modes | ss_cold_vref102 | spurious_frac | 0.02839 | modes_spurious | <= 0.1 | met |
| modes | ss_hot_vref102 | spurious_frac | 0.03457 | modes_spurious | <= 0.1 | met |
| modes | ff_cold_vref098 | spurious_frac | 0.04325 | modes_spurious | <= 0.1 | met |
| modes | ff_hot_vref098 | spurious_frac | 0.05362 | modes_spurious | <= 0.1 | met |
| sleep | ff_hot_lowv | idd_ua | 3.74241 | powerdown_current | <= 5 | met |
| sleep | ss_hot_bcs | idd_ua | 0.759294 | powerdown_current | <= 5 | met |
| sleep | ff_cold_wcs | idd_ua | 0.479317 | powerdown_current | <= 5 | met |
| sleep | ss_hot_vref102 | idd_ua | 0.510763 | powerdown_current | <= 5 | met |
| sleep | ff_cold_vref098 | idd_ua | 0.704326 | powerdown_current | <= 5 | met |
| sleep | ff_hot_vref098 | idd_ua | 4.41129 | powerdown_current | <= 5 | met |
| idle | ss_cold | history_pct | 1.489 | cell_idle_history | <= 1 | missed |
| idle | ff_hot_lowv | history_pct | 0.1 | cell_idle_history | <= 1 | met |
| idle | ss_hot_bcs | history_pct | 0.161 | cell_idle_history | <= 1 | met |
| idle | ss_cold_bcs | history_pct | 0.255 | cell_idle_history | <= 1 | met |
| idle | ff_cold_wcs | history_pct | 0.236 | cell_idle_history | <= 1 | met |
| idle | ss_cold_vref102 | history_pct | 0.633 | cell_idle_history | <= 1 | met |
| idle | ss_hot_vref102 | history_pct | 0.503 | cell_idle_history | <= 1 | met |
| idle | ff_cold_vref098 | history_pct | 0.157 | cell_idle_history | <= 1 | met |
| idle | ff_hot_vref098 | history_pct | 0.116 | cell_idle_history | <= 1 | met |
| range | ss_cold | target_margin_pct | 83.632 | trim_coverage | >= 8 | met |
| range | ff_hot_lowv | target_margin_pct | 93.43 | trim_coverage | >= 8 | met |
| range | ss_hot_bcs | target_margin_pct | 65.066 | trim_coverage | >= 8 | met |
| range | ss_cold_bcs | target_margin_pct | 67.922 | trim_coverage | >= 8 | met |
| range | ff_cold_wcs | target_margin_pct | 47.836 | trim_coverage | >= 8 | met |
| range | ss_cold_vref102 | target_margin_pct | 67.376 | trim_coverage | >= 8 | met |
| range | ss_hot_vref102 | target_margin_pct | 62.945 | trim_coverage | >= 8 | met |
| range | ff_cold_vref098 | target_margin_pct | 25.208 | trim_coverage | >= 8 | met |
| range | ff_hot_vref098 | target_margin_pct | 35.774 | trim_coverage | >= 8 | met |
| pulse | ss_cold | step_pct | 1.122 | trim_step | <= 2 | met |
| pulse | ss_cold | f0_mhz | 509.24 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold | bw10_mhz | 608.1 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold | vpp_v | 0.5933 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 2.57 | net_area | <= 5 | met |
| pulse | ss_cold | f0_mhz | 509.37 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold | bw10_mhz | 608.4 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold | vpp_v | 0.5943 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 0.6 | net_area | <= 5 | met |
| pulse | ss_cold | split_mhz | 0.13 | edge_split | <= 5 | met |
| pulse | ff_hot_lowv | step_pct | 0.241 | trim_step | <= 2 | met |
| pulse | ff_hot_lowv | f0_mhz | 492.07 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 566.3 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6416 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 0.96 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | f0_mhz | 492.11 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 565.9 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6413 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 1.93 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | split_mhz | 0.04 | edge_split | <= 5 | met |
| pulse | ss_hot_bcs | step_pct | 0.633 | trim_step | <= 2 | met |
| pulse | ss_hot_bcs | f0_mhz | 494.52 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_bcs | bw10_mhz | 576.8 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.6077 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 3.93 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | f0_mhz | 494.65 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_bcs | bw10_mhz | 576.6 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.6085 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 1.82 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | split_mhz | 0.13 | edge_split | <= 5 | met |
| pulse | ss_cold_bcs | step_pct | 0.946 | trim_step | <= 2 | met |
| pulse | ss_cold_bcs | f0_mhz | 515.71 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_bcs | bw10_mhz | 593.8 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_bcs | vpp_v | 0.6256 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_bcs | net_area_pct | 3.21 | net_area | <= 5 | met |
| pulse | ss_cold_bcs | f0_mhz | 516.09 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_bcs | bw10_mhz | 593.8 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_bcs | vpp_v | 0.626 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_bcs | net_area_pct | 2.01 | net_area | <= 5 | met |
| pulse | ss_cold_bcs | split_mhz | 0.38 | edge_split | <= 5 | met |
| pulse | ff_cold_wcs | step_pct | 0.354 | trim_step | <= 2 | met |
| pulse | ff_cold_wcs | f0_mhz | 503.37 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 589.2 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.7805 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 0.62 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | f0_mhz | 503.5 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 589.2 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.7802 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 0.42 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | split_mhz | 0.13 | edge_split | <= 5 | met |
| pulse | ss_cold_vref102 | step_pct | 0.843 | trim_step | <= 2 | met |
| pulse | ss_cold_vref102 | f0_mhz | 508.51 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_vref102 | bw10_mhz | 607.3 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_vref102 | vpp_v | 0.5933 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_vref102 | net_area_pct | 2.59 | net_area | <= 5 | met |
| pulse | ss_cold_vref102 | f0_mhz | 508.76 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_vref102 | bw10_mhz | 607.4 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_vref102 | vpp_v | 0.5944 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_vref102 | net_area_pct | 0.57 | net_area | <= 5 | met |
| pulse | ss_cold_vref102 | split_mhz | 0.25 | edge_split | <= 5 | met |
| pulse | ss_hot_vref102 | step_pct | 0.866 | trim_step | <= 2 | met |
| pulse | ss_hot_vref102 | f0_mhz | 486.53 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_vref102 | bw10_mhz | 589.9 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_vref102 | vpp_v | 0.5778 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_vref102 | net_area_pct | 3.17 | net_area | <= 5 | met |
| pulse | ss_hot_vref102 | f0_mhz | 486.68 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_vref102 | bw10_mhz | 589.6 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_vref102 | vpp_v | 0.5789 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_vref102 | net_area_pct | 0.86 | net_area | <= 5 | met |
| pulse | ss_hot_vref102 | split_mhz | 0.15 | edge_split | <= 5 | met |
| pulse | ff_cold_vref098 | step_pct | 0.263 | trim_step | <= 2 | met |
| pulse | ff_cold_vref098 | f0_mhz | 507.79 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_vref098 | bw10_mhz | 574.7 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_vref098 | vpp_v | 0.8363 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_vref098 | net_area_pct | 0.63 | net_area | <= 5 | met |
| pulse | ff_cold_vref098 | f0_mhz | 507.78 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_vref098 | bw10_mhz | 574.7 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_vref098 | vpp_v | 0.8357 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_vref098 | net_area_pct | 1.88 | net_area | <= 5 | met |
| pulse | ff_cold_vref098 | split_mhz | 0.01 | edge_split | <= 5 | met |
| pulse | ff_hot_vref098 | step_pct | 0.277 | trim_step | <= 2 | met |
| pulse | ff_hot_vref098 | f0_mhz | 496.45 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_vref098 | bw10_mhz | 565.2 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_vref098 | vpp_v | 0.8142 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_vref098 | net_area_pct | 0.83 | net_area | <= 5 | met |
| pulse | ff_hot_vref098 | f0_mhz | 496.5 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_vref098 | bw10_mhz | 564.8 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_vref098 | vpp_v | 0.8138 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_vref098 | net_area_pct | 0.07 | net_area | <= 5 | met |
| pulse | ff_hot_vref098 | split_mhz | 0.05 | edge_split | <= 5 | met |
| wake | ss_cold | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ss_cold | early_frac | 0.0237 | wake_quiet | <= 0.1 | met |
| wake | ff_hot_lowv | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_hot_lowv | early_frac | 0.0308 | wake_quiet | <= 0.1 | met |
| wake | ss_hot_bcs | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ss_hot_bcs | early_frac | 0.0256 | wake_quiet | <= 0.1 | met |
| wake | ss_cold_bcs | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ss_cold_bcs | early_frac | 0.0263 | wake_quiet | <= 0.1 | met |
| wake | ff_cold_wcs | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ff_cold_wcs | early_frac | 0.0189 | wake_quiet | <= 0.1 | met |
| wake | ss_cold_vref102 | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ss_cold_vref102 | early_frac | 0.0237 | wake_quiet | <= 0.1 | met |
| wake | ss_hot_vref102 | settle_ns | 110 | wake_time | <= 200 | met |
| wake | ss_hot_vref102 | early_frac | 0.0232 | wake_quiet | <= 0.1 | met |
| wake | ff_cold_vref098 | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_cold_vref098 | early_frac | 0.0209 | wake_quiet | <= 0.1 | met |
| wake | ff_hot_vref098 | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_hot_vref098 | early_frac | 0.0276 | wake_quiet | <= 0.1 | met |

One row missed at a crossing: idle at ss_cold, history_pct 1.489 % against 1 % (row
cell_idle_history, signoff/pending), at code 0 (fastest band, D = 0); at code 992 0.057 %.

Slow MOS with best-case passives, cold (ss_cold_bcs): the trim found code 142 (ring 109.174
MHz, count 438 = TARGET) and the wavelets centre at 515.71 / 516.09 MHz. Before the ring's
inversion became a loaded half (design notes 148 to 151) the same crossing gave 527.19 /
527.92 MHz, over the 524.2 MHz limit.

VREF (G5): the window's bottom (D = 0, on the replica of the fine switch) moved little with
VREF: 0.7311 V at ss_hot_bcs (VREF 0.98 V) and 0.7305 V at ss_hot_vref102 (1.02 V), 0.6797 V
at ff_cold_vref098 (0.98 V) and 0.6772 V at ff_cold_wcs (1.02 V); its top moved about 36 mV
with VREF (0.9482 to 0.9841 V, 0.9432 to 0.9789 V). Each pair also differs in its resistors and
capacitors, so the shift is not VREF's alone. The trim found its code at every crossing with
range_err 0, and every wavelet met its rows: f0 486.5 to 516.1 MHz over all nine.
Not run at these corners: the other benches (ring, burst, model, accuracy) and mismatch.
