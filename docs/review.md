# bospulse: the review table

One line per finding of the design review of the plan (R1 to R11), and one per case of the
second review, with the bench or test that shows its fix, its result and the run that gave it.
"Schematic" means the transistor netlists in spice/ with estimated wire loads; nothing is drawn
yet. A finding whose check has not run, or has not passed, says so.

| id | finding | shown by | result | run |
|---|---|---|---|---|
| R1 | leaving ring mode emits wavelets | bench `modes` (benches/modes.sp): ring entry and exit at codes 0 and 127, TRIG low and high, EN edges, MUTE held low, RING not retimed; row `modes_spurious` (< 0.1 of Vpp) | 0.022 to 0.030 of Vpp at tt, ss_hot, ff_hot, ff_cold; ss_cold did not simulate (operating point), so the row is pending | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R2 | model ring 1/(2(4 tau + t_fix)); no bound on the model's ring error | the search runs on transistor ring figures at every code it visits (scripts/bp_bench.py), so no model stands between the ring and the code yet; row `ring_model_error` | not shown: the real-number model is not built; the row is pending | none |
| R3 | a 5-bit code can't cover the corner spread | 2-bit coarse bank (transmission-gate MIM units) plus the 5-bit DAC; bench `ring` (range over codes 0..127, fine steps 64 to 66); rows `ring_range` (>= 2.7) and `ring_step` (<= 2 %) | range 3.07 (tt), 2.76 (ss_hot), 3.02 (ff_hot), 3.16 (ff_cold); steps 0.86 to 1.28 %; ss_cold did not simulate. The range is met, but it does not cover the corner spread: the trim stops at code 0 at ss_hot and code 127 at ff_cold (pending) | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R4 | the ring start-up row in ns was out of reach | locked row `ring_startup` in periods, bench `ring` at code 127 | 0 periods at tt, ss_hot, ff_hot, ff_cold; ss_cold did not simulate | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R5 | the cell delay depends on idle history | order output - MIM - NMOS - VSS in every base section; bench `idle` (benches/vcdl_idle.sp): delay of four cells after 4 ns, 10 ns and 10 us, both edges; row `cell_idle_history` (<= 1 %) | unmet, pending: 2.37 % at tt in CI (1.31 % in a hand run without gmin=1e-11): a rising edge 4 ns after a falling one is faster than after 10 ns or 10 us, which agree within 0.12 % in the hand run | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic; `tools/hsim.py tt benches/vcdl_idle.sp` |
| R6 | the count was cleared after the window and read as 0 | phases clear, run, stop, hold, read in rtl/bp_trim.sv; bench `trim_tb` and the planted fault tests/faults/trim_clear_after_window.patch | trim_tb: failures = 0 of 1428 checks; with the fault: 500 failures | `bash tb/run_tb.sh` (Icarus), and `signoff run` (faults) |
| R7 | EN falling, REFCLK stopping, start or reset during a trim | EN gates the mux inside bp_vcdl; bp_trim aborts on en low and clears RING asynchronously; trim_tb cases; sleep case B (EN falls while RING = 1) | trim_tb passes its R7 cases; sleep at ff_hot: 2.23 uA, the larger of case A (EN low throughout) and case B | `bash tb/run_tb.sh`; CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R8 | the DAC's switch tree has a dead band at ss_cold | one transmission gate between string and VCTRL (1-of-32 decoder); window 0.70 to 1.0 V; bench `dac` (benches/dac_settle.sp), row `dac_settle` (<= 50 ns) | ss_cold by hand (window then 0.65 V): 19.5 ns after EN, 21.9 ns for 31 -> 0; tt in CI (window 0.70 V): 18.6 ns | `tools/hsim.py ss_cold benches/dac_settle.sp`; CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R9 | power-down misses clocked flops and the keeper at ff_hot | clock gate sg13g2_lgcp_1 in bp_trim; rhigh keeper 2 x 1.1 MOhm; bench `sleep` at ff_hot (locked row `powerdown_current`) | 2.23 uA at ff_hot (limit 5); the synthesised trim logic is not in the sleep deck yet (pending) | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R10 | Vpp spread without margin | MOS at most about 20 % of each branch in bp_comb; rows `peak_to_peak` at every corner | 0.72 V at tt, 0.71 to 0.73 V over 8 mismatch samples, 0.83 to 0.86 V at ff_hot and ff_cold, 0.61 V at ss_hot (rising edge); ss_cold did not simulate | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |
| R11 | bias divider energy | 2 x 2 kOhm rppd divider, 300 uA; bench `burst` (energy_pj) | 15.9 pJ per pulse at tt (bias, DAC and all); 21 pJ at ff | CI run of `make test` on a clean clone of eb5e77e (signoff 1.6c), schematic |

## Second review (cases from reading the plan; nothing had been simulated)

| case | what was found | what was done | result |
|---|---|---|---|
| 1. EN falling during a trim window leaves RING stuck high | held for the plan: RING fell only on a ring_clk edge, and with EN low the ring stops | rtl/bp_trim.sv clears RING and the ring_clk-domain stop flops asynchronously when en is low; a stop not acknowledged within 8 REFCLK cycles forces RING low and sets range_err; tb/bp_trim_tb.sv aborts mid-window with en low, then wakes without a trim and checks RING = 0, MUTE = 0 and the old code | fixed: trim_tb passes these checks (Icarus). The model's ring_clk gated by EN is written into the plan for model/bp_model.sv, which is not built yet (pending) |
