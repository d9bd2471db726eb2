# bospulse: the review table

One line per finding of the design review of the plan (R1 to R11), one per case of the second
review, and one per finding of the review of the first landing (F1 to F13), with the bench or
test that shows its fix, its result and the run that gave it. "Schematic" means the transistor
netlists in spice/ with estimated wire loads; "extracted core" means bp_vcdl as drawn by
layout/bp_vcdl.py and extracted by signoff. A finding whose check has not run, or has not
passed, says so. The R lines above the F section are from the first landing's run and were not
run again unless the F section names the run.

| id | finding | shown by | result | run |
|---|---|---|---|---|
| R1 | leaving ring mode emits wavelets | bench `modes` (benches/modes.sp): ring entry and exit at codes 0 and 127, TRIG low and high, EN edges, MUTE held low, RING not retimed; row `modes_spurious` (< 0.1 of Vpp) | 0.022 to 0.030 of Vpp at tt, ss_hot, ff_hot, ff_cold; ss_cold did not simulate (operating point), so the row is pending | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R2 | model ring 1/(2(4 tau + t_fix)); no bound on the model's ring error | model/bp_model.sv: f_ring = 1/(2(5 tau + t_fix)), the half period from ring runs of bp_dac + the extracted bp_vcdl on a 3 x 3 grid of codes made by bench `model` at the same corner (docs/model.md); row `ring_model_error` at tt: the model's ring against the extracted transistors' at the code its search finds and at code 52, off the grid, the larger; tests/test_model.py checks the model's ring against the same equations in Python | 0.244 % at code 52 (a grid code, code 0, was found: 0 there); the transistor search of the pulse benches still runs on transistor ring figures, not on the model | hand run `python3 benches/bp_bench.py model --corner tt` (2026-12-23), extracted core against the model |
| R3 | a 5-bit code can't cover the corner spread | 2-bit coarse bank (transmission-gate MIM units) plus the 5-bit DAC; bench `ring` (range over codes 0..127, fine steps 64 to 66); rows `ring_range` (>= 2.7) and `ring_step` (<= 2 %) | range 3.07 (tt), 2.76 (ss_hot), 3.02 (ff_hot), 3.16 (ff_cold); steps 0.86 to 1.28 %; ss_cold did not simulate. The range is met, but it does not cover the corner spread: the trim stops at code 0 at ss_hot and code 127 at ff_cold (pending) | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R4 | the ring start-up row in ns was out of reach | locked row `ring_startup` in periods, bench `ring` at code 127 | 0 periods at tt, ss_hot, ff_hot, ff_cold; ss_cold did not simulate | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R5 | the cell delay depends on idle history | order output - MIM - NMOS - VSS in every base section; bench `idle` (benches/vcdl_idle.sp): delay of four cells after 4 ns, 10 ns and 10 us, both edges; row `cell_idle_history` (<= 1 %) | unmet, pending: 2.37 % at tt in CI (1.31 % in a hand run without gmin=1e-11): a rising edge 4 ns after a falling one is faster than after 10 ns or 10 us, which agree within 0.12 % in the hand run | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic; `tools/hsim.py tt benches/vcdl_idle.sp` |
| R6 | the count was cleared after the window and read as 0 | phases clear, run, stop, hold, read in rtl/bp_trim.sv; bench `trim_tb` and the planted fault tests/faults/trim_clear_after_window.patch | trim_tb: failures = 0 of 1428 checks; with the fault: 500 failures | `bash tb/run_tb.sh` (Icarus), and `signoff run` (faults) |
| R7 | EN falling, REFCLK stopping, start or reset during a trim | EN gates the mux inside bp_vcdl; bp_trim aborts on en low and clears RING asynchronously; trim_tb cases; sleep case B (EN falls while RING = 1, RING from a source: with the logic driving it the deck does not run, design notes 94) | trim_tb passes its R7 cases; sleep at ff_hot: 2.23 uA, the larger of case A (EN low throughout) and case B | `bash tb/run_tb.sh`; CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R8 | the DAC's switch tree has a dead band at ss_cold | one switch between string and VCTRL (1-of-32 decoder): a transmission gate at first, one pMOS since design notes 144; window 0.70 to 1.0 V; bench `dac` (benches/dac_settle.sp), row `dac_settle` (<= 50 ns) | ss_cold by hand (window then 0.65 V): 19.5 ns after EN, 21.9 ns for 31 -> 0; tt in CI (window 0.70 V): 18.6 ns; the pMOS switch in CI's run of 48a04b6, every corner: 6.51 (ff_hot) to 10.12 ns (ss_cold) | `tools/hsim.py ss_cold benches/dac_settle.sp`; CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic; CI run of 48a04b6 (clean clone, 2026-12-25), schematic |
| R9 | power-down misses clocked flops and the keeper at ff_hot | clock gate sg13g2_lgcp_1 in bp_trim; rhigh keeper 2 x 1.1 MOhm; the trim logic in two supply domains (its core unpowered while EN is low, REFCLK through an AND with EN; design notes 92); the synthesised logic (spice/bp_trim_gates.spice, `make gates`) in the sleep deck's case A with REFCLK running; bench `sleep` at ff_hot (locked row `powerdown_current`) | 3.36 uA at ff_hot (limit 5), case A with the logic, its share 0.61 uA; case B (macro alone) 3.18 uA. Before the power domains: 9.21 uA with the logic all on VDD (hand run, design notes 92). Case B with the logic does not run in ngspice (design notes 94): pending sleep_logic | `signoff sim signoff/bospulse.toml sleep --corner ff_hot` (2026-12-23), schematic and the logic's cells |
| R10 | Vpp spread without margin | MOS at most about 20 % of each branch in bp_comb; rows `peak_to_peak` at every corner | 0.72 V at tt, 0.71 to 0.73 V over 8 mismatch samples, 0.83 to 0.86 V at ff_hot and ff_cold, 0.61 V at ss_hot (rising edge); ss_cold did not simulate | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R11 | bias divider energy | 2 x 2 kOhm rppd divider, 300 uA; bench `burst` (energy_pj) | 15.9 pJ per pulse at tt (bias, DAC and all); 21 pJ at ff | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |

## Second review (cases from reading the plan; nothing had been simulated)

| case | what was found | what was done | result |
|---|---|---|---|
| 1. EN falling during a trim window leaves RING stuck high | held for the plan: RING fell only on a ring_clk edge, and with EN low the ring stops | rtl/bp_trim.sv clears RING and the ring_clk-domain stop flops asynchronously when en is low; a stop not acknowledged within 8 REFCLK cycles forces RING low and sets range_err; tb/bp_trim_tb.sv aborts mid-window with en low, then wakes without a trim and checks RING = 0, MUTE = 0 and the old code | fixed: trim_tb passes these checks (Icarus). The model's ring_clk gated by EN is written into the plan for model/bp_model.sv, which is not built yet (pending) |

## Review of the first landing (F1 to F13)

"CI run" below is `.ci/run` (`make test`, signoff 1.6c) on a clean clone of commit 83db1c7
with an empty HOME, 2026-12-23, on the schematic; "core run" is `signoff sim
signoff/bp_vcdl.toml range` on the extracted core after the range bench took the hand-written
DAC's window (the CI run's core figures used the old DAC's window). "First run" is an earlier
`signoff run signoff/bospulse.toml` of the same day, before the line's shunt switches were
drawn larger (docs/design-notes.md 25).

| id | finding | what was done | shown by | result | run |
|---|---|---|---|---|---|
| F1 | floating MIM plates; operating points by source stepping or a transient fall-back, ss_cold failing | every plate has a DC path in every state: an off coarse unit's plate to VSS by an nMOS on its CS complement, every switched node to VSS by an nMOS on ~EN (spice/bp_vcdl.spice); ring decks give the static line, whole-circuit decks the power-down state, as `.nodeset`; a run whose operating point falls back to a transient one fails its bench (benches/bp_bench.py, and benches/op_check.py as the `post` of every plain deck) | every bench's log at every corner | ss_cold now simulates pulse, burst and wake (in the first run their whole-circuit decks failed with 'timestep too small' at node vref; the power-down nodeset mended it); in the CI run one deck still fell back to a transient operating point and failed ('timestep too small'): modes at ss_cold, whose deck has no power-down nodeset yet (pending); 7 of the 308 ngspice logs still converged by source stepping (modes at tt, ss_hot and ff_cold, three ring runs at ss_hot), the others by Newton or gmin stepping | CI run; `tools/ring_sweep.py` (206 ring runs, one transient fall-back at ss_cold code 8, design notes 22) |
| F2 | the code did not cover the corner spread | a third coarse bit: code {CS[2:0], D[4:0]}, coarse units 1, 2 and 4 with their own weak VCTRL switch (design notes 16); bp_trim, its benches and the flow follow; then three attempts at the range on the drawn core (design notes 26 to 28) | ring bench (rows ring_range >= 3.75) on the schematic; core bench `range` (locked row trim_coverage >= 8 %) on the extracted core | not met on the line kept (design notes 25): ring range 2.44 to 2.81 on the schematic, ss_cold and ss_hot stop at code 0 with range_err; extracted core margin -14.2 % (tt), -54.3 % (ss_cold), -51.9 % (ss_hot), 43.0 % (ff_cold), 42.3 % (ff_hot) with f_ring* 122.504 MHz. Design notes 26: with every MIM hidden the extraction reaches only 128.6 MHz at ss_cold (its wiring). Design notes 28's line (units without VCTRL switches, 1.5x inverters, a window that tracks the switch threshold) met trim_coverage on its extraction (13.3 to 87.3 %) with range 4.2 to 4.75, but its idle history was 15 to 18 %, so it was not kept | CI run; `signoff run signoff/bp_vcdl.toml` (2026-12-23) |
| F3 | holes and steep steps in the code | bands overlap by design (units trimmed by VCTRL too); bp_dac hand-written with 4 mV steps at the bottom of its window up to 16 mV at the top; then two attempts at the line (design notes 27, 28) | rows ring_step (band boundaries), ring_overlap, trim_step (both neighbours of the found code) at every corner | ring_step and ring_overlap not met on the line kept: gaps at the band boundaries of 5.75 % (tt), 10.53 % (ss_cold), 7.12 % (ss_hot), 5.56 % (ff_cold), 1.58 % (ff_hot). Design notes 27's line (lower window) nested the bands (code 32 38 to 66 % faster than 31); 28's overlapped at every boundary by +1.7 to +26.7 % on its extraction (ring_overlap met, ring_step not) but was not kept. trim_step: 0.27 % (tt, code 52), 0.25 % (ss_cold), 0.29 % (ss_hot), 0.19 % (ff_cold, code 186), 0.42 % (ff_hot, code 189): met, but at ss_cold and ss_hot only because the trim ran out of range at code 0 (with the first, smaller switches: 3.27 % at ss_cold, 2.40 % at ss_hot, on the cliff of design notes 17, 19) | CI run of c373d09 |
| F4 | falling-edge wavelets not zero-mean; rise/fall split 10 to 21 MHz | balanced tap splitter (inverter-inverter beside TG-inverter, cross-coupled pair); one symmetric XOR for all four pulses; on the rebuilt line 8.3 fF (a 2.3u MIM) on each complement tap in bp_edge, as the complement crossed 3 to 17 ps before the true in the whole circuit (design notes 42) | rows edge_split (<= 5 MHz) and net_area (<= 5 %) at every corner; meas/pulse.py's net_area_frac | split 0.54 (tt), 1.24 (ss_cold), 1.04 (ss_hot), 0.58 (ff_cold), 0.76 MHz (ff_hot): met; net area rising / falling 0.98 / 1.86 (tt), 2.16 / 0.25 (ss_cold), 2.66 / 0.14 (ss_hot), 0.25 / 1.92 (ff_cold), 1.20 / 0.13 % (ff_hot): met (before the MIMs, CI's run of 8ca476f: 5.14 % at ss_hot, falling edge) | CI run of e0677be, 2026-12-24, schematic |
| F5 | the 0.26 lobes light and short; unequal fan-out | equal driver chains (each P line sees 4.4 um of gate); weights by rppd with contacts, tuned by lobe area at PORT | meas/pulse.py's lobe1_frac..lobe4_frac at every corner | lobes (rising edge, over the largest) 0.26 / 1 / 0.98 / 0.26 at tt; 0.26 to 0.29 for the outer lobes and 0.96 to 1 for the main ones at every corner and edge | CI run; `tools/wavelet.py` (design notes 33) |
| F6 | not Gaussian-like; 4.6 to 6.3 dB over the transmit mask | each branch two equal halves switched a step apart (design notes 31, 32); meas/pulse.py prints the margin to the IEEE 802.15.4 HRP UWB channel-0 transmit mask | stretch row transmit_mask (>= 0 dB) at every corner | +0.54 / +0.35 dB at tt; -3.61 / -3.65 (ss_cold) and -2.92 / -2.89 dB (ss_hot), where f0 is 326 to 346 MHz (out of range); -3.20 / -3.24 (ff_cold), -0.45 / -0.53 dB (ff_hot): met at tt only (stretch) | CI run |
| F7 | mismatch after trim four times its budget | edge path devices 2 to 4 times larger (tap splitter, XOR, drivers); shunt switches at 16 and 4 times their area (design notes 25) | mismatch rows (8 samples in CI); 30 samples outside CI (`make mismatch`, tools/mismatch.py) | 8 samples (CI): f0 486.9 to 512.5 MHz, Vpp and -10 dB bandwidth met. 30 samples (docs/mismatch.md): f0 483.1 to 517.5 MHz, mean 498.3, sigma 8.08 MHz; Vpp 0.699 to 0.708 V (sigma 1.9 mV); bandwidth 572 to 601 MHz; every wavelet meets its limits; rise/fall split 0.2 to 21.5 MHz, the largest part of the spread | CI run of c373d09; `make mismatch` (2026-12-23) |
| F8 | run time 3 to 8 times the budget | ring runs from a settled operating point (EN high from DC, RING at 1 ns); the trim measures only the first unmeasured code of the search's path, then searches again; each bench prints ring_runs, ring_seconds and cpu_s; since G8 every bench trims alone, the DAC's static transistors left the ring's transient, the period is the first one (design notes 120) | the benches' figures; CI's wall and CPU time and the table per bench (README) | not met: a ring run takes 13 to 19 s at tt on one thread (about 650 devices in the transient, trtol=1), against 10 s; CI on a clean clone of d4d740c: 59.7 min wall and 366.4 CPU-minutes against 30 min and 120 CPU-minutes (91.7 min and 420.5 CPU-minutes on 0b726fb) | CI run of d4d740c (`time bash .ci/run`) |
| F9 | ring_clk timed at 250 MHz, below the real ring | bp_trim divides ring_clk by two in its first flop (a kit flop, u_rdiv) and counts the half; flow/bp_trim.sdc times ring_clk at 842 MHz (765 MHz at code 0, ff_cold, schematic, plus 10 %) and the counter at half | bench `flow`: setup and hold slack at slow and fast corners with 5 % derate | 0 route violations, setup slack 0.361 ns, hold slack 0.121 ns (by hand, `bash flow/run_flow.sh`) | CI run; `bash flow/run_flow.sh` |
| F10 | a wavelet 1 ns after EN, before VCTRL settles | EN hold-off (rppd 50 kOhm into 2.2 pF cap_cmim, emptied while EN is low) and a latch that lets the enable take effect only between wavelets: set only while idle has lasted 0.7 ns and TRIG has been quiet for about 3 ns, since a hold-off that ended as lobe 1 was on its way cut it at ss_hot (design notes 41) | bench wake: settle_ns and early_frac (row wake_quiet <= 0.1) at every corner | settle_ns 90 (tt), 100 (ss_cold), 110 (ss_hot), 70 ns (ff_cold, ff_hot); early_frac 0.0225 to 0.0283 (the bias divider's step at EN): met at every corner (CI's run of 8ca476f before the TRIG filter: 1.0111 at ss_hot) | CI run of e0677be, 2026-12-24, schematic |
| F11 | f_ring* interpolated across a non-monotonic f0, no count offset | `make fring` again on the repaired circuit (trim, then five codes side by side); TARGET includes the stop retiming's +1 count and the divide by two | docs/fring.md | f_ring* = 122.504 MHz, TARGET = 491, on the schematic at tt, after the shunt switches were drawn larger (the run before that gave 124.805). Not on the extracted core: the core is not put back into the whole circuit (its extraction misses the range); on design notes 28's extraction the ring no longer told f0 (two codes of equal ring frequency 48 MHz apart in f0) | `make fring` (tt) |
| F12 | simulation accuracy not shown | whole-circuit decks with trtol=1 (design notes 81) and a 1 ns step cap in quiet stretches (design notes 121); ring runs with trtol=1, the first period of RING_OUT, VCTRL from the DAC's operating point (design notes 120); `make accuracy` runs the ring as the benches do against a run 4x longer with a 4x smaller step read at its 8th period, and both wavelets with the benches' steps and with steps four times smaller; since notes 127 a ring run leaves bp_edge out (the taps' buffers stand between it and the line) | `python3 benches/bp_bench.py accuracy --corner tt --code 53` (the code the trim finds at tt); the ring alone at tt code 84 and ss_cold code 255 (`... --ring-only`); the ring without bp_edge at tt code 365, ss_cold code 100 and ff_cold code 750 (`... accuracy --ring-only`) | met: ring 122.4320 against 122.5305 MHz, 0.0805 % (limit 0.1 %); f0 and Vpp of both edges the same to 0.01 MHz and 0.1 mV (499.43 / 497.78 MHz, 0.7044 / 0.7032 V). Ring alone: 0.0665 % at tt code 84, 0.0195 % at ss_cold code 255, where the long run's first period read as its 8th (settled from the first period). Before: the ring deck of 2026-12-23 read 0.171 % (tt, code 84) against 0.1 %. Without bp_edge: the first period 0.037 %, 0.068 % and 0.033 % from the 4x finer run's first period (met); against its 8th period, which adds the ring's settling, 0.037, 0.124 and 0.033 % (the deck with bp_edge: 0.101 % at ss_cold code 100) | hand runs of 2026-12-24 on the schematic, a machine shared with other runs (seconds in design notes 120); the runs without bp_edge, hand runs of 2026-12-24 at 23:05 UTC |
| F13 | bp_dac written by a generator | spice/bp_dac.spice hand-written: unit step, tap switch and decoder gates as small subcircuits instanced by hand; tools/gen_bp_dac.py removed | the file itself; bench `dac` (row dac_settle) | 23.4 ns at tt (row dac_settle <= 50 ns); 28.8 ns at ss_cold by hand (design notes 23) | CI run |

## Review of the second landing (G findings)

| id | finding | what was done | shown by | result | run |
|---|---|---|---|---|---|
| G1 | the matching resize (longer channels) was another device and halved the fast end | the line rebuilt (design notes 131 to 135): the fine switch is one short 1.2u/0.13u device whose Vth mismatch meets a moderate to strong overdrive set by current (bp_dac's replica), not a longer channel; a series pair of short devices was tried and lost 60 mV of window to body effect (note 133) | bench ring at ss_cold and ss_hot (fastest code against f_ring* + 8 %); bench range on the extraction | code 0 rings at 197.6 MHz (ss_cold) and 189.3 MHz (ss_hot) against f_ring* + 8 % = 131.0 MHz; the trim finds code 102 or 103 there and f0 514.9 / 516.2 (ss_cold) and 491.7 / 492.7 MHz (ss_hot), where the three-bit line stopped at code 0 (327.7 and 345.7 MHz); range on the extraction: trim_coverage 59.1 % (ss_cold) to 25.7 % (ff_cold), met | CI run of e0677be, 2026-12-24, schematic; bp_vcdl's range on the extracted core |
| G2 | VCTRL switches inside the coarse units made range, overlap and memory fight | five digital coarse bits (one scaled transmission gate and one binary MIM per bit, plate tied to VSS when off, no VCTRL in the bank); the fine section the specification's cell, its window on a replica of its switch carrying the string current (spice/bp_vcdl.spice, spice/bp_dac.spice) | bench ring (range, overlap at the checked carries, every corner); bench range of bp_vcdl.toml | range 6.85 (tt), 5.93 (ss_cold), 5.74 (ss_hot), 6.82 (ff_cold), 6.72 (ff_hot), at least 3.75; least overlap at the checked carries +2.93, +1.32, +0.83, +4.01 and +3.08 %: met | CI run of e0677be, 2026-12-24, schematic |
| G3 | ring_step's 2 % across band boundaries can't hold on an overlapping line | the row now takes the fine steps at the window's ends on both sides of the checked carries (the MSB carry and carry 25, the carry into the band where ff_cold's trim lands, code 807 in CI), trim_step at the found code stays; the limit is unchanged; the fine section was sized at the slowest band trimmed into (notes 135, 137) | bench ring (max_step_pct, overlap_min_pct); bench pulse (trim_step) | ring_step (fine steps at the window's ends beside the MSB carry and carry 25) 0.17 to 0.21 %, trim_step 0.28 to 0.85 %: met at every corner; carry 28, which no corner trims into, gapped by 0.1 % at ss_hot in a hand run (note 135) | CI run of e0677be, 2026-12-24, schematic |
| G4 | the DAC bench loaded VCTRL with old switch sizes, and ss_cold's settling was likely over 50 ns | benches/dac_settle.sp drives bp_vcdl itself (static) with the top's 20 fF of VCTRL wire; the row dac_settle runs at every corner | bench dac | dac_settle 8.8 (tt), 11.3 (ss_cold), 10.7 (ss_hot), 7.2 (ff_cold), 7.2 ns (ff_hot) against 50: met | CI run of e0677be, 2026-12-24, schematic |
| G5 | VREF pairs with the corners the way that widens the range; a window ratiometric to VREF moves the other way | the window's bottom follows the fine switch's threshold at a set current (replica), its top sits near VREF | crossings with VREF 1.02 V at ss and 0.98 V at ff (docs/crossings.md) | window bottom 0.7311 V (ss_hot_bcs, VREF 0.98) against 0.7305 V (ss_hot_vref102, 1.02) and 0.6797 V (ff_cold_vref098) against 0.6772 V (ff_cold_wcs): it follows the replica, not VREF; its top moved about 36 mV. At the four VREF crossings the trim found its code with range_err 0 and every wavelet met its rows (f0 492.9 to 515.1 MHz); range at ss_cold_vref102 target margin 50.0 % after its window deck was mended (design notes 44); cell_idle_history 1.48 % at ss_cold_vref102 (not met, as at ss_cold); modes met after its nodesets were mended (note 43); sleep at ss_cold and ss_cold_vref102 timed out (pending crossing_sleep_ss_cold). 30 mismatch samples at tt: f0 484.7 to 511.0 MHz, every wavelet within its rows (docs/mismatch.md) | tools/crossings.py and tools/mismatch.py at fe3f5d6, 2026-12-24, schematic (docs/crossings.md, docs/mismatch.md); the re-runs by hand |
| G6 | the model's rows passed because its search failed | the model now takes its mux and loopback delay and its pulse-mode factor at the grid codes around f_ring* (note 136); the grid over CS {0, 16, 31} and D {0, 16, 31} is still quadratic, so two of its rows stay pending (signoff/pending: ring_model_error at tt, model_centre_frequency at ss_cold) | bench model at tt and every corner | model_centre_frequency 495.2, 524.09, 495.2, 504.58 and 488.81 MHz (tt, ss_cold, ss_hot, ff_cold, ff_hot; ss_cold 0.11 MHz inside its limit), model_agreement 10.9 MHz and model_net_area 2.55 % at tt: met; ring_model_error 2.62 % at tt: not met, pending (the grid is still quadratic) | CI run of e0677be, 2026-12-24, schematic; the model's parameters from the extracted core |
| G7 | the idle deck ran one code at tt only | bench idle is a command bench at every corner, at the fastest and slowest band with D = 0, VCTRL from bp_dac; the short gap is the ring's half period at f_ring* (4.12 ns) or at the code where longer (the slow bands), then 10 ns (or 2.5 short gaps) and 10 us | bench idle (row cell_idle_history, every corner) | not met: 3.277 % at ss_cold and 1.590 % at ss_hot, code 0; 0.255 % (tt), 0.079 % (ff_cold), 0.071 % (ff_hot); the slowest band 0.014 to 0.027 %; three attempts recorded in signoff/pending (design notes 131, 137) | CI run of e0677be, 2026-12-24, schematic |
| G8 | benches shared a trim through build/trim_shared/, and CI took 91.7 min wall and 420.5 CPU-minutes | each bench trims on its own (trim_shared, its key and lock gone; no bench reads another's file); ring runs with VCTRL from the DAC's operating point at the code, the first period of RING_OUT, trtol=1 (design notes 120); the whole-circuit decks step at up to 1 ns in quiet stretches (notes 121); the wake deck cut to 16 contiguous windows and two reference ones (notes 110, 122); the sleep bench as two short transients (notes 97 to 101); the two configurations run side by side; the benches print cpu_s, summed per bench by tools/bench_cost.py; on the rebuilt line a ring run ends once measured (autostop), the DAC's operating point runs on bp_dac alone at a corner, the extraction's dummies leave the decks, and bench idle steps its 10 us idles at up to 10 ns (notes 123); since then the extraction's parallel fingers as one instance with m, bench modes one copy a run with its quiet stretches at up to 1 ns, ring runs and DAC operating points in one ngspice session a bench, ring runs without bp_edge, bench idle's idles at up to 100 ns (notes 124 to 128); then bp_dac's decoder at four devices a tap (241 MOS against 387, static in every whole-circuit deck), bench modes ringing 20 ns at code 0, the wake deck at ngspice's default truncation error with its own F12 check (`accuracy --wake`), and the trim's codes far from the target run coarse first (notes 144 to 146) | `time bash .ci/run` on a clean clone; README's table per bench; one wake run at tt and one sleep run at ff_hot under `signoff sim`; `make accuracy` (F12) | clean clone of 48a04b6: **15.3 min wall on 8 cores and 86.7 CPU-minutes** (user 85.4, system 1.3; met: at most 120), green, SIGNOFF OPEN and PASS, faults 4 of 4 caught; then with the core put back (note 147), clean clone of 9d28cdb: **13.9 min wall, 85.5 CPU-minutes** (user 84.4, system 1.1), green, the same verdicts and faults. Per bench: model 16.2 (3.2 of them the combiner fault's run), pulse 14.8, burst 9.6, modes 9.5, wake 8.7, ring 6.3, idle 5.6 CPU-minutes. The machine's speed moves the figure: the same code took 135.6 and 179.6 CPU-minutes 35 minutes apart on 2026-12-24 (651379a, 7d76770), and benches unchanged since 651379a (flow, sleep, trim_tb) took 10 to 33 % less in the run of 48a04b6, so at the slowest hour seen it would be near 130. Runs before: 135.6 (651379a), 192.3 (f2fcce8), 202.5 (67186f1), 335.7 (8ca476f). Since: the loopback a loaded half (design notes 151): 4057300 **18.0 min wall, 114.4 CPU-minutes**, and an hour later fcc5d30, the same circuit, **15.0 min wall, 90.2 CPU-minutes**, both green (benches 86.5 against 82.1 CPU-minutes for 9d28cdb; the rest the machine's speed) | clean clones of 48a04b6 (2026-12-25, 04:36 UTC) and 9d28cdb (05:16 UTC) beside a copy of shared/, empty HOME, CI=true, nothing else running; before it 651379a (2026-12-24, 23:21 UTC) and 7d76770 (23:56 UTC); 4057300 (2026-12-25, 16:25 UTC) and fcc5d30 (17:24 UTC) |
| G9 | sleep case B with the synthesised logic (EN falling while the logic holds RING = 1) stopped with 'timestep too small' (design notes 94), so the abort was shown only with RING from a source | case B's logic is rtl/bp_trim.sv in Icarus through ngspice's d_cosim (benches/bp_trim_cosim.sv, one input and one output vector; its .vvp built in each run's own folder; bridges 1 ps in, 100 ps out with 100 ps edges); the logic raises RING itself and EN falls 25 ns later; case A keeps the kit's cells with REFCLK running, and case B's figure adds their current from the same run; the two cases are two transients of one run, benches/sleep.py (design notes 97 to 101) | bench `sleep` (command bench, locked row powerdown_current at ff_hot); settling check `--long`; planted fault dac_enable_polarity on a patched copy; ss_cold by hand (docs/crossings.md) | ff_hot: idd_ua 3.923 uA (case B: macro 3.302 + logic 0.621; case A 3.366); RING rose at 203.4 ns, RING_OUT first rose at 206.8 ns (1.46 V peak-to-peak), RING fell at 228.25 ns with EN, RING, MUTE and busy at 0 V and RING_OUT still afterwards; 151 s by hand, 124 s under signoff (met). Settling: case A -0.15 %, case B -5.0 % and idd_ua -4.35 % over a ten times longer run (OUTD through the 40 pF DC block, about 14 us; design notes 100): within 2 % for case A only, the short figure the higher. Fault: 31.23 uA (limit 5), caught. ss_cold by hand: case B ran and stopped (macro 0.295 uA), but case A crawled (9 minutes of gmin stepping, then 40 ps of transient in 4 minutes), so no idd_ua there (design notes 102, pending crossing_sleep_ss_cold) | `python3 benches/sleep.py --corner ff_hot` (151 s), `... --long` (368 s), the fault with `patch -p1 < tests/faults/dac_enable_polarity.patch` on a copy (150 s), `signoff sim signoff/bospulse.toml sleep --corner ff_hot` (124 s), all 2026-12-24; schematic, case A's logic on the kit's cells, case B's in Icarus |


## Review of the third landing (H findings)

| id | finding | what was done | shown by | result | run |
|---|---|---|---|---|---|
| H1 | f0 at one ring frequency moved with the corner | (a) loopback a loaded half, transmission-gate mux (design notes 148-151); (b) not done | pulse bench at ss_cold_bcs | 515.7, 516.1 MHz, was 527.9; centre_frequency_tight missed at ss_cold, ss_hot | crossings of f250a7d |
| H3 | datasheet's trim section from an earlier line | TARGET, steps, reset code, re-trim rule, corner figures typed in from the delivered line's runs; no generator or unit test | docs/datasheet.md | TARGET 438, 12 steps, 3192 cycles, reset 512 | CI of fcc5d30 |
