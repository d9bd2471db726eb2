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
| ff_cold_wcs | ff | 1.32 | -40 | worst case | 1.02 |
| ss_cold_vref102 | ss | 1.08 | -40 | worst case | 1.02 (ss_cold with VREF at +2 %, G5) |
| ss_hot_vref102 | ss | 1.08 | 85 | worst case | 1.02 (ss_hot with VREF at +2 %, G5) |
| ff_cold_vref098 | ff | 1.32 | -40 | best case | 0.98 (ff_cold with VREF at -2 %, G5) |
| ff_hot_vref098 | ff | 1.32 | 85 | best case | 0.98 (ff_hot with VREF at -2 %, G5) |

Run: `python3 tools/crossings.py -j 5 > build/crossings.out 2> build/crossings.err` under
`/usr/bin/time -v`, on a clean working tree of commit fe3f5d6, 2026-12-24 (17:07 to 17:58
UTC), on the schematic (spice/, the core included with its estimated wire: bench `range` here
runs the core's schematic, not its extraction, with bp_dac's window read from its operating
point); 50.8 min wall, 201.2 CPU-minutes (user 200.5, system 0.7). Not in that count: the
simulators of the two sleep runs stopped at their 20-minute time-out (case A, about 19 minutes
of one thread each), killed with their bench and so not counted for the script. Five runs at
a time, each in its own folder under build/crossings/, one ngspice thread a run. From
17:41 UTC a signoff run of another checkout shared the machine's 8 cores (load average up to
about 13), so the later runs' wall times are longer than on an idle machine.

Benches: bp_dac `dac` (benches/dac_settle.sp), bp_vcdl `idle` (python3 benches/bp_bench.py
idle: codes 0 and 992, D = 0, after short and long idles) and `range`, the whole circuit
`pulse` and `wake` (bp_edge, bp_comb, bp_bias), `sleep` (benches/sleep.py, a time-out of 20
minutes) and `modes` (benches/modes.sp). The table keeps every figure that a row judges and
every run that failed, as the script printed them; the script's full output (also the figures
no row judges) is not kept. The script's count is the failed runs and missed rows.

| bench | corner | figure | value | row | limit | result |
|---|---|---|---|---|---|---|
| dac | ss_cold | settle_max_ns | 11.306 | dac_settle | <= 50 | met |
| dac | ff_hot_lowv | settle_max_ns | 7.76625 | dac_settle | <= 50 | met |
| dac | ss_hot_bcs | settle_max_ns | 9.78744 | dac_settle | <= 50 | met |
| dac | ff_cold_wcs | settle_max_ns | 8.05618 | dac_settle | <= 50 | met |
| dac | ss_cold_vref102 | settle_max_ns | 10.8008 | dac_settle | <= 50 | met |
| dac | ss_hot_vref102 | settle_max_ns | 10.3645 | dac_settle | <= 50 | met |
| dac | ff_cold_vref098 | settle_max_ns | 7.47683 | dac_settle | <= 50 | met |
| dac | ff_hot_vref098 | settle_max_ns | 7.37812 | dac_settle | <= 50 | met |
| modes | ss_cold | (run) | | | | failed: exit 1 (206 s) |
| modes | ff_hot_lowv | spurious_frac | 0.0565268 | modes_spurious | <= 0.1 | met |
| modes | ss_hot_bcs | spurious_frac | 0.0378293 | modes_spurious | <= 0.1 | met |
| modes | ff_cold_wcs | spurious_frac | 0.0333934 | modes_spurious | <= 0.1 | met |
| modes | ss_cold_vref102 | (run) | | | | failed: exit 1 (219 s) |
| modes | ss_hot_vref102 | spurious_frac | 0.02976 | modes_spurious | <= 0.1 | met |
| modes | ff_cold_vref098 | spurious_frac | 0.0400436 | modes_spurious | <= 0.1 | met |
| modes | ff_hot_vref098 | spurious_frac | 0.0529992 | modes_spurious | <= 0.1 | met |
| sleep | ss_cold | (run) | | | | failed: timed out after 20 min, stopped (1200 s) |
| sleep | ff_hot_lowv | idd_ua | 3.78601 | powerdown_current | <= 5 | met |
| sleep | ss_hot_bcs | idd_ua | 0.771806 | powerdown_current | <= 5 | met |
| sleep | ff_cold_wcs | idd_ua | 0.486843 | powerdown_current | <= 5 | met |
| sleep | ss_cold_vref102 | (run) | | | | failed: timed out after 20 min, stopped (1200 s) |
| sleep | ss_hot_vref102 | idd_ua | 0.520425 | powerdown_current | <= 5 | met |
| sleep | ff_cold_vref098 | idd_ua | 0.716234 | powerdown_current | <= 5 | met |
| sleep | ff_hot_vref098 | idd_ua | 4.45615 | powerdown_current | <= 5 | met |
| idle | ss_cold | history_pct | 3.277 | cell_idle_history | <= 1 | missed |
| idle | ff_hot_lowv | history_pct | 0.05 | cell_idle_history | <= 1 | met |
| idle | ss_hot_bcs | history_pct | 0.223 | cell_idle_history | <= 1 | met |
| idle | ff_cold_wcs | history_pct | 0.343 | cell_idle_history | <= 1 | met |
| idle | ss_cold_vref102 | history_pct | 1.48 | cell_idle_history | <= 1 | missed |
| idle | ss_hot_vref102 | history_pct | 0.908 | cell_idle_history | <= 1 | met |
| idle | ff_cold_vref098 | history_pct | 0.085 | cell_idle_history | <= 1 | met |
| idle | ff_hot_vref098 | history_pct | 0.05 | cell_idle_history | <= 1 | met |
| range | ss_cold | target_margin_pct | 63.018 | trim_coverage | >= 8 | met |
| range | ff_hot_lowv | target_margin_pct | 91.134 | trim_coverage | >= 8 | met |
| range | ss_hot_bcs | target_margin_pct | 47.084 | trim_coverage | >= 8 | met |
| range | ff_cold_wcs | target_margin_pct | 45.694 | trim_coverage | >= 8 | met |
| range | ss_cold_vref102 | (run) | | | | failed: bp_bench: the operating point fell back to a transient one in /work/wt_cross/build/crossings/ss_cold_vref102/range/ring/ (207 s) |
| range | ss_hot_vref102 | target_margin_pct | 45.879 | trim_coverage | >= 8 | met |
| range | ff_cold_vref098 | target_margin_pct | 23.942 | trim_coverage | >= 8 | met |
| range | ff_hot_vref098 | target_margin_pct | 34.704 | trim_coverage | >= 8 | met |
| pulse | ss_cold | step_pct | 0.848 | trim_step | <= 2 | met |
| pulse | ss_cold | f0_mhz | 514.92 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold | bw10_mhz | 615.4 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold | vpp_v | 0.5928 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 2.16 | net_area | <= 5 | met |
| pulse | ss_cold | f0_mhz | 516.16 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold | bw10_mhz | 617.3 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold | vpp_v | 0.5933 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold | net_area_pct | 0.25 | net_area | <= 5 | met |
| pulse | ss_cold | split_mhz | 1.24 | edge_split | <= 5 | met |
| pulse | ff_hot_lowv | step_pct | 0.423 | trim_step | <= 2 | met |
| pulse | ff_hot_lowv | f0_mhz | 492.79 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 566.6 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6417 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 0.53 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | f0_mhz | 491.66 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_lowv | bw10_mhz | 564.6 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_lowv | vpp_v | 0.6414 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_lowv | net_area_pct | 2.01 | net_area | <= 5 | met |
| pulse | ff_hot_lowv | split_mhz | 1.13 | edge_split | <= 5 | met |
| pulse | ss_hot_bcs | step_pct | 0.282 | trim_step | <= 2 | met |
| pulse | ss_hot_bcs | f0_mhz | 501.89 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_bcs | bw10_mhz | 586 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.606 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 3.44 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | f0_mhz | 502.67 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_bcs | bw10_mhz | 586.6 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_bcs | vpp_v | 0.606 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_bcs | net_area_pct | 2.58 | net_area | <= 5 | met |
| pulse | ss_hot_bcs | split_mhz | 0.78 | edge_split | <= 5 | met |
| pulse | ff_cold_wcs | step_pct | 0.513 | trim_step | <= 2 | met |
| pulse | ff_cold_wcs | f0_mhz | 498.43 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 583.3 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.7816 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 1 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | f0_mhz | 498.06 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_wcs | bw10_mhz | 582.2 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_wcs | vpp_v | 0.781 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_wcs | net_area_pct | 0.49 | net_area | <= 5 | met |
| pulse | ff_cold_wcs | split_mhz | 0.37 | edge_split | <= 5 | met |
| pulse | ss_cold_vref102 | step_pct | 0.512 | trim_step | <= 2 | met |
| pulse | ss_cold_vref102 | f0_mhz | 513.96 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_vref102 | bw10_mhz | 614.1 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_vref102 | vpp_v | 0.5929 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_vref102 | net_area_pct | 2.29 | net_area | <= 5 | met |
| pulse | ss_cold_vref102 | f0_mhz | 515.11 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_cold_vref102 | bw10_mhz | 615.6 | bandwidth_10db | >= 400 | met |
| pulse | ss_cold_vref102 | vpp_v | 0.5935 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_cold_vref102 | net_area_pct | 0.09 | net_area | <= 5 | met |
| pulse | ss_cold_vref102 | split_mhz | 1.15 | edge_split | <= 5 | met |
| pulse | ss_hot_vref102 | step_pct | 0.462 | trim_step | <= 2 | met |
| pulse | ss_hot_vref102 | f0_mhz | 492.85 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_vref102 | bw10_mhz | 597.6 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_vref102 | vpp_v | 0.5762 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_vref102 | net_area_pct | 2.74 | net_area | <= 5 | met |
| pulse | ss_hot_vref102 | f0_mhz | 493.94 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ss_hot_vref102 | bw10_mhz | 599.5 | bandwidth_10db | >= 400 | met |
| pulse | ss_hot_vref102 | vpp_v | 0.5769 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ss_hot_vref102 | net_area_pct | 0.1 | net_area | <= 5 | met |
| pulse | ss_hot_vref102 | split_mhz | 1.09 | edge_split | <= 5 | met |
| pulse | ff_cold_vref098 | step_pct | 0.248 | trim_step | <= 2 | met |
| pulse | ff_cold_vref098 | f0_mhz | 503.43 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_vref098 | bw10_mhz | 569.9 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_vref098 | vpp_v | 0.8372 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_vref098 | net_area_pct | 0.26 | net_area | <= 5 | met |
| pulse | ff_cold_vref098 | f0_mhz | 502.88 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_cold_vref098 | bw10_mhz | 568.7 | bandwidth_10db | >= 400 | met |
| pulse | ff_cold_vref098 | vpp_v | 0.8367 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_cold_vref098 | net_area_pct | 1.92 | net_area | <= 5 | met |
| pulse | ff_cold_vref098 | split_mhz | 0.55 | edge_split | <= 5 | met |
| pulse | ff_hot_vref098 | step_pct | 0.269 | trim_step | <= 2 | met |
| pulse | ff_hot_vref098 | f0_mhz | 493.61 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_vref098 | bw10_mhz | 561.7 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_vref098 | vpp_v | 0.8148 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_vref098 | net_area_pct | 1.21 | net_area | <= 5 | met |
| pulse | ff_hot_vref098 | f0_mhz | 492.85 | centre_frequency | >= 474.2 <= 524.2 | met |
| pulse | ff_hot_vref098 | bw10_mhz | 560.1 | bandwidth_10db | >= 400 | met |
| pulse | ff_hot_vref098 | vpp_v | 0.8143 | peak_to_peak | >= 0.55 <= 0.9 | met |
| pulse | ff_hot_vref098 | net_area_pct | 0.13 | net_area | <= 5 | met |
| pulse | ff_hot_vref098 | split_mhz | 0.76 | edge_split | <= 5 | met |
| wake | ss_cold | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ss_cold | early_frac | 0.0239 | wake_quiet | <= 0.1 | met |
| wake | ff_hot_lowv | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_hot_lowv | early_frac | 0.0318 | wake_quiet | <= 0.1 | met |
| wake | ss_hot_bcs | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ss_hot_bcs | early_frac | 0.0262 | wake_quiet | <= 0.1 | met |
| wake | ff_cold_wcs | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ff_cold_wcs | early_frac | 0.0205 | wake_quiet | <= 0.1 | met |
| wake | ss_cold_vref102 | settle_ns | 100 | wake_time | <= 200 | met |
| wake | ss_cold_vref102 | early_frac | 0.0239 | wake_quiet | <= 0.1 | met |
| wake | ss_hot_vref102 | settle_ns | 110 | wake_time | <= 200 | met |
| wake | ss_hot_vref102 | early_frac | 0.0237 | wake_quiet | <= 0.1 | met |
| wake | ff_cold_vref098 | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_cold_vref098 | early_frac | 0.0225 | wake_quiet | <= 0.1 | met |
| wake | ff_hot_vref098 | settle_ns | 70 | wake_time | <= 200 | met |
| wake | ff_hot_vref098 | early_frac | 0.0283 | wake_quiet | <= 0.1 | met |

7 failed runs or missed rows

Rows missed at a crossing:
- idle, ss_cold, history_pct, 3.277 %, limit <= 1 % (row cell_idle_history)
- idle, ss_cold_vref102, history_pct, 1.48 %, limit <= 1 % (row cell_idle_history)

Both at code 0 (fastest band, D = 0): at ss_cold the four cells took 2.1670 ns rising and
2.1338 ns falling 4.12 ns after the edge before, and 2.2133 / 2.2036 ns after 10.3 ns and
2.2131 / 2.2038 ns after 10 us (the falling edge gives the 3.277 %); at ss_cold_vref102 2.2275 /
2.2082 ns after 4.12 ns and 2.2490 / 2.2407 ns after the longer idles (1.48 %). At code 992 the
change was 0.024 % and 0.022 %. CI's run of e0677be on this machine (2026-12-24, signoff) gave
3.277 % at ss_cold as well; the row stands in signoff/pending (cell_idle_history).

Failed runs, with the reason from each run's log:
- modes, ss_cold: the macro's operating point failed (dynamic and true gmin stepping and source
  stepping failed, then the transient operating point stopped: "Timestep too small; initial
  timepoint: trouble with node vref"), so tools/hsim.py exited 1 with no figure. CI's run of
  e0677be failed at ss_cold in the same way (signoff's log of bench modes).
- modes, ss_cold_vref102: the same failure, at node vref.
- sleep, ss_cold: stopped at its 20-minute time-out, so no idd_ua. Case B ran (macro_b_ua
  0.340 uA, 43 s of analysis); case A (EN low, the logic as the kit's cells) was still
  simulating after about 19 minutes (its log is written only at its end, so how far it got is
  not known), as on the three-bit line (signoff/pending crossing_sleep_ss_cold).
- sleep, ss_cold_vref102: the same, stopped at 20 minutes; case B macro_b_ua 0.340 uA (39 s),
  case A unfinished.
- range, ss_cold_vref102: bp_dac's operating point for the window (ring/dac_window, four
  copies of bp_dac at D = 0 and 31) failed through gmin and source stepping (singular-matrix
  warnings) and was reached only by a transient one, which the bench refuses (design review F1);
  no ring run followed, so no target_margin_pct.

VREF (G5): the window's bottom (D = 0, on the replica of the fine switch) moved little with
VREF: 0.7311 V at ss_hot_bcs (VREF 0.98 V) and 0.7305 V at ss_hot_vref102 (1.02 V), 0.6797 V
at ff_cold_vref098 (0.98 V) and 0.6772 V at ff_cold_wcs (1.02 V); its top moved about 36 mV
with VREF (0.9482 to 0.9841 V, 0.9432 to 0.9789 V). Each pair also differs in its resistors and
capacitors, so the shift is not VREF's alone. The trim found its code at every VREF crossing
with range_err 0, and every wavelet met its rows (f0 492.9 to 515.1 MHz at the four VREF
crossings, 491.7 to 516.2 MHz over all eight). Not run at these corners: the other benches
(ring, burst, model, accuracy), the extraction, and mismatch.

The hand runs of bench sleep of 2026-12-24 on the three-bit line (the settling check at ff_hot
against a ten times longer run, and ss_cold) are in this file as it stood at e0677be
(`git show e0677be:docs/crossings.md`); they were not run again here.

Runs again after the mends (hand runs, 2026-12-24, schematic, the machine otherwise quiet):
- modes, ss_cold and ss_cold_vref102, with the deck of bb25356 (nodesets for the combiner's latch
  and filters, VDD's nodes at the corner's supply; docs/design-notes.md 43): the operating point
  converged by dynamic gmin stepping; spurious_frac 0.0268 (ss_cold, 667 s) and 0.0261
  (ss_cold_vref102, 527 s), against 0.1: met (`python3 tools/hsim.py CORNER benches/modes.sp`).
- range, ss_cold_vref102, with the window deck of a485116 (its enables set, straight to gmin
  stepping; design notes 44): window 0.7619 to 0.9883 V, fastest code 181.97 MHz, slowest 33.28
  MHz, target_margin_pct 50.0 against 8: met (`python3 benches/bp_bench.py range --corner
  ss_cold_vref102`).
- sleep at ss_cold and ss_cold_vref102 was not run again: case A still does not finish in 20
  minutes (signoff/pending crossing_sleep_ss_cold).
