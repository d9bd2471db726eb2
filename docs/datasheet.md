# bospulse: trimmed sub-GHz IR-UWB pulse generator macro (datasheet)

IHP SG13G2, sg13_lv devices, VDD 1.2 V (1.08 to 1.32 V), -40 to 85 C. Where a row is missed,
this sheet says so; signoff/pending holds each open item with its reason.

**Where the figures come from.** Transistor-level ngspice runs of the **extracted core**
(layout/bp_vcdl.py as signoff extracts it) with the **schematics** of the other four blocks
(spice/) and the estimated wire loads between them, unless a figure says otherwise:

- **CI**: `.ci/run` on a clean clone of commit fcc5d30, 2026-12-25 (README.md, "Results"):
  every specification row at the five corners, each bench trimmed on its own by bp_trim's
  search on transistor ring runs; the logic's bench (trim_tb) in Icarus.
- **Outside CI**: docs/fring.md (f_ring*), docs/crossings.md (nine crossing corners),
  docs/mismatch.md (30 mismatch samples at tt), run on f250a7d, whose circuit fcc5d30 keeps;
  hand runs named where they are used.

Corners (signoff/bospulse.limits.toml): tt (27 C, 1.20 V, VREF 1.00 V, typical passives),
ss_cold (-40 C, 1.08 V, VREF 0.98 V, worst-case passives), ss_hot (85 C, 1.08 V, 0.98 V,
worst-case), ff_cold (-40 C, 1.32 V, 1.02 V, best-case), ff_hot (85 C, 1.32 V, 1.02 V,
best-case).

## At a glance (after trim; CI)

| figure | tt | over the five corners | limit |
|---|---|---|---|
| centre frequency f0 (rising / falling edge) | 499.0 / 499.6 MHz | 489.1 (ss_hot) to 509.4 MHz (ss_cold) | 474.2 to 524.2 MHz |
| Vpp into 50 ohm | 0.704 V | 0.577 (ss_hot) to 0.836 V (ff_cold) | 0.55 to 0.90 V |
| -10 dB bandwidth | 582.6 / 583.0 MHz | 565.0 (ff_hot) to 608.4 MHz (ss_cold) | >= 400 MHz |
| net area (zero mean) | 1.33 / 1.67 % | up to 3.28 % (ss_hot) | <= 5 % |
| energy per pulse, 100 MHz rate | 23.77 pJ | (tt only) | <= 50 pJ |
| wake, EN to a settled wavelet | 90 ns | 70 to 110 ns | <= 200 ns |
| power-down current | | 4.409 uA at ff_hot, trim logic included | <= 5 uA |
| trim | 12 steps, at most 3192 REFCLK cycles: 99.75 us at 32 MHz | | |
| f0 over 8 mismatch samples at tt | 491.8 to 513.6 MHz | | 474.2 to 524.2 MHz |

## Description

Each trigger edge, rising or falling, gives one four-lobe wavelet (+0.26, -1, +1, -0.26)
centred on 499.2 MHz (IEEE 802.15.4 HRP UWB channel 0) into a 50 ohm port. The lobes are the
four intervals between five taps of a voltage-controlled delay line of shunt-capacitor cells;
an edge combiner turns each adjacent tap pair into one elementary pulse, and a push-pull
combiner of weighted pMOS sources and nMOS sinks sums them on a drain node at VDD/2, which
reaches PORT through 40 pF. The centre frequency follows the cell delay, which the 10-bit code
{CS[4:0], D[4:0]} sets: 5 coarse bits of switched capacitance and 5 fine bits of a resistor
string DAC (VCTRL on the fine shunt switches' gates). The trim is part of the macro: in ring
mode the line's tap 5 is fed back inverted to its input through a sixth loaded half, bp_trim
counts the ring against REFCLK and binary-searches the code whose ring count is nearest
TARGET; the code is held until the next trim.

```
            VREF  D[4:0] EN                 EN MUTE RING CS[4:0]
              |     |    |                   |   |    |     |
              +-- bp_dac (5-bit rppd string) -- VCTRL --+   |
                                                        v   v
 TRIG ---> bp_vcdl: mux -> C0 -> C1 -> C2 -> C3 -> C4 (shunt-capacitor cells)
           (RING & EN: the loopback half ~C4 back to the mux)  T1..T5, T1B..T5B  ---> RING_OUT
                                                   |
           bp_edge:  P1 = T1^T2   P2 = T2^T3   P3 = T3^T4   P4 = T4^T5
                                                   |
           bp_comb:  weak buffers -> MP1 (+0.26)  MN2 (-1)  MP3 (+1)  MN4 (-0.26) -> OUTD
                     (on when EN has settled, MUTE = 0 and RING low >= 10 ns)
                                                   |
           bp_bias:  OUTD held at VDD/2 --- 40 pF cap_cmim ---> PORT ---> 50 ohm antenna

 bp_trim (logic): REFCLK, rst_n, EN, start, target[11:0] -> code[9:0] = {CS, D}, RING, MUTE,
                  busy, done, range_err;  ring_clk <- RING_OUT
```

| block | file | function |
|---|---|---|
| bp_dac | spice/bp_dac.spice | 5-bit rppd string from VREF to a replica of the fine switch; window 0.658 (ff_hot) to 0.750 V (ss_cold) at D = 0 and 0.947 to 0.980 V at D = 31 (CI, bench range); one pMOS switch to VCTRL; EN = 0 opens the string and pulls VCTRL to VSS |
| bp_vcdl | spice/bp_vcdl.spice | the core: a transmission-gate mux, five shunt-capacitor cells (fine section and five-bit coarse bank on each inverter output), the loopback half, tap splitters, RING_OUT; drawn by layout/bp_vcdl.py |
| bp_edge | spice/bp_edge.spice | four symmetric XOR/XNOR gates, buffered, phantom loads on taps 1 and 5 |
| bp_comb | spice/bp_comb.spice | push-pull combiner, weights by rppd, EN and RING hold-offs, MUTE |
| bp_bias | spice/bp_bias.spice | rhigh keeper, enabled 1 kOhm divider at VDD/2, 40 pF DC block |
| bp_trim | rtl/bp_trim.sv | ring-count trim search (synthesisable SystemVerilog, kit standard cells) |

## Pins

Macro pins are the ports of spice/bospulse.spice; the logic pins are bp_trim's. The loads are
those of the benches (benches/bp_bench.py top_deck), with which the figures here were simulated.

| pin | dir | level | function | load or drive in the benches |
|---|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply of all blocks | ideal source |
| VSS | supply | 0 V | ground | |
| VREF | in, analog | 0.98 to 1.02 V | reference of the DAC string; draws the string's current while EN = 1 (about 30 uA at tt: spice/bp_dac.spice's header) and only leakage while EN = 0 | source through 10 ohm |
| EN | in | CMOS, VDD | 1: on (DAC string, bias divider, then after the hold-off the output devices); 0: power-down, ring impossible; also bp_trim's en (aborts a trim) | 1 kOhm, 100 ps edge |
| TRIG | in | CMOS, VDD | every edge, rising or falling, gives one wavelet; edges at least 10 ns apart; hold low during a trim | 100 ohm, 100 ps edge |
| D0..D4 | in | CMOS, VDD | fine code (D0 the LSB), from bp_trim code[4:0]; static | 1 kOhm |
| CS0..CS4 | in | CMOS, VDD | coarse code, from bp_trim code[9:5]; static | 1 kOhm |
| RING | in | CMOS, VDD | from bp_trim: 1 (with EN = 1) closes the ring; the output stays off until RING has been low for 10 ns | 1 kOhm (100 ohm in the ring decks) |
| MUTE | in | CMOS, VDD | from bp_trim: 1 holds the output devices off | 1 kOhm |
| RING_OUT | out | CMOS, VDD | tap 5 (C4 polarity), buffered: bp_trim's ring_clk | 10 fF of wire inside bospulse.spice plus 15 fF in the benches; 29.0 to 731.4 MHz over codes and corners (CI's ring rows), timed at 847 MHz in flow/bp_trim.sdc |
| PORT | out, RF | AC-coupled, 0 V DC | the wavelet, through 40 pF | 50 ohm antenna and 0.3 pF pad |
| REFCLK | in (bp_trim clk) | CMOS, VDD | 32 MHz reference; enters through an AND with EN and then the clock gate, so no flop toggles while idle or in power-down; may keep running in power-down | flow: driven by sg13g2_buf_4, 31.25 ns period |
| rst_n | in (bp_trim) | CMOS, VDD | asynchronous reset, active low: clears the search, range_err, and the held code to 512 (CS = 10000, D = 0, the middle code) | |
| start | in (bp_trim) | CMOS, VDD | rising edge starts a trim; any width; ignored while busy or EN low | |
| target[11:0] | in (bp_trim) | CMOS, VDD | wanted ring count, 438 at 32 MHz (Trim procedure); taken when busy rises: hold it from start until then | flow: 20 % of the REFCLK period input delay |
| busy | out (bp_trim) | CMOS, VDD | 1 while a trim runs | flow: 10 fF |
| done | out (bp_trim) | CMOS, VDD | 1 from the end of a trim until the next start (EN low or rst_n clears it) | flow: 10 fF |
| range_err | out (bp_trim) | CMOS, VDD | 1: the last trim ended at an end code (target out of reach) or its ring did not stop | flow: 10 fF |

bp_trim's code[9:0], ring and mute drive D0..D4/CS0..CS4, RING and MUTE; ring_clk is
RING_OUT; en is EN.

## Operating conditions

| parameter | min | typ | max | note |
|---|---|---|---|---|
| VDD | 1.08 V | 1.20 V | 1.32 V | |
| temperature | -40 C | 27 C | 85 C | |
| VREF | 0.98 V | 1.00 V | 1.02 V | the corners pair 0.98 V with 1.08 V and 1.02 V with 1.32 V; the crossings (docs/crossings.md) the other way |
| REFCLK | | 32 MHz | | TARGET scales with it (below); its error goes 1:1 into f0 |
| trigger edge spacing | 10 ns | | | 100 MHz edge rate: the burst bench, 8 edges, 8 good wavelets at every corner (CI) |
| EN high before the first trigger | 200 ns | | | wake 70 to 110 ns over the corners (CI) |
| RING low before the first trigger | 10 ns | | | bp_comb's RING hold-off |
| PORT load | | 50 ohm, 0.3 pF | | |

## Trim procedure (for the microcontroller)

**Target.** TARGET = round(f_ring* x WIN / f_REFCLK / 2) + 1 with WIN = 256 REFCLK cycles:
bp_trim counts the ring divided by two, and its stop retiming adds one count. f_ring* is the
ring frequency at which the typical transistor wavelet centres on 499.2 MHz: 109.132 MHz
(signoff/fring_mhz.txt; `make fring` at tt on the extracted core, docs/fring.md), so at 32 MHz
**TARGET = round(109.132 x 256 / 32 / 2) + 1 = 438**. One count is 0.23 % of the ring frequency
(about 1.1 MHz of f0). With another REFCLK, compute TARGET from this formula. A REFCLK x %
above its nominal frequency shortens the window, so the trim makes the ring, and f0, about x %
faster.

**Sequence.**
1. EN = 1 (rst_n released, REFCLK running, TRIG low). VCTRL settles within 50 ns of EN or of a
   code change (row dac_settle: 14.4 to 22.0 ns over the corners in CI), inside the 2 clear
   cycles (62.5 ns) that open every step.
2. Write target = 438 and give start a rising edge (any width). MUTE rises at once and keeps
   the output devices off for the whole trim; do not trigger while busy.
3. busy rises once the start edge has passed bp_trim's two-flop synchroniser. Each step: clear
   (2 cycles), ring running for WIN = 256 cycles, stop retimed onto a ring edge, 4 cycles of
   hold, read and compare: about 266 cycles. The search tries the 10 code bits MSB-first, then
   measures the found code and its neighbour across the target and keeps the nearer: 12
   steps. CI's trim_tb (Icarus, 240 trims around the model): trim_cycles_max = 3192 REFCLK
   cycles, **99.75 us at 32 MHz**.
4. busy falls and done rises; MUTE falls at least 5 REFCLK cycles after the ring's last stop.
   Read range_err. The code is held (and drives the macro) until the next trim or rst_n; EN
   low keeps it.
5. The held code takes its final value on the REFCLK edge on which MUTE falls (design review
   H4, not yet mended), so wait the DAC's settling, 50 ns, after done rises before the first
   trigger; RING has then been low far longer than 10 ns.

EN low during a trim aborts it at once (RING, busy, done and MUTE low) and keeps the old code.

**Power-down of the logic.** While EN is low the trim logic's core (the search: 816 cells) is
unpowered: a header switch opens its supply and a clamp holds it at VSS
(spice/bp_trim_logic.spice). The held code, range_err and the start catcher stay powered,
with the isolation that holds RING, MUTE, busy and done low. After EN rises the core is held
cleared for two REFCLK edges (its supply comes up within a few ns); a start edge given in
that time is caught and the trim begins after it, so the sequence above needs no wait.

**range_err.** It means one of three things:
- the ring at code 0 (the fastest) counts at or below the target: the line is too slow at this
  condition; the code is left at 0 and the wavelets come out low;
- the ring at code 1023 (the slowest) still counts above the target: code 1023, wavelets high;
- no ring edge came within 8 REFCLK cycles of a stop request (broken ring): the old code is
  kept.

No run here set it: every trim in CI and at the nine crossings ended with range_err 0, and
f_ring* lies 25.4 % (ff_cold) to 112.6 % (tt) inside the ring's range at the five corners (row
trim_coverage). If range_err is set, trim once more; if it stays set, do not transmit on
channel 0 until a later trim clears it.

**When to trim again.** After any change of supply or temperature, and always after a wake from
power-down. The trim sets the code for the condition it ran at, and nothing else corrects
f0 while the code is held: at the slow, cold corner a supply rise of only 10 mV with the code
held takes f0 past the specification's limit (ss, -40 C, code 110 from the trim at 1.08 V, held
at 1.09 V: 525.6 / 525.8 MHz against 524.2 MHz; hand run of `python3 tools/wavelet.py` at that
supply, 2026-12-25). A trim costs about 100 us.

**Trim error seen in CI.** After trim, f0 is 489.1 (ss_hot) to 509.4 MHz (ss_cold) over the five
corners, and 486.5 to 516.1 MHz over the nine crossings. The code step at the found code is
0.22 to 1.12 % of the ring (row trim_step), so most of that spread is the ratio f0 / f_ring,
which moves with the corner (f_ring* is found at tt): the pulse path's shaping and what of the
ring the trim does not set (docs/design-notes.md 148 to 151). Over 30 mismatch samples at tt,
f0 is 485.4 to 514.7 MHz (docs/mismatch.md), mostly the rise/fall split of each sample.

## Untrimmed spread: the ring at fixed codes

The test-mode ring at RING_OUT at the fastest code (0), the middle code (512, CS4 alone) and
the slowest code (1023), every corner (CI, rows ring_code_lowest, ring_code_middle,
ring_code_highest). At one fixed code the wavelet's f0 follows the ring (f0 about 4.57 times
the ring frequency at tt, docs/fring.md).

| corner | code 0 (MHz) | code 512 (MHz) | code 1023 (MHz) | range 0 / 1023 |
|---|---|---|---|---|
| tt | 424.8 | 90.95 | 51.33 | 8.28 |
| ss_cold | 200.2 | 50.45 | 29.20 | 6.86 |
| ss_hot | 191.8 | 49.91 | 28.98 | 6.62 |
| ff_cold | 731.4 | 156.3 | 87.02 | 8.40 |
| ff_hot | 666.9 | 142.9 | 80.27 | 8.31 |

Untrimmed, at the middle code, the ring spreads 49.9 to 156.3 MHz (3.13 : 1) over the five
corners; the trim takes this spread out. f_ring* (109.132 MHz) lies inside every corner's
range.

![ring frequency against code, tt](ds_ring_code.png)

The ring at tt against code: `python3 tools/ring_sweep.py tt CODES --jobs 3` at both ends of
every coarse band and at code 385 (hand run, 2026-12-25; bp_dac with the extracted core, taps
on bp_edge, the 2nd to 4th rise of RING_OUT). Bands overlap: at tt every band's slowest code
rings slower than the next band's fastest (all 31 carries of this sweep), so the search ends
within one fine step of the target; CI's row ring_overlap checks the carries into bands 16 and
25 at every corner (0.232 % at ss_hot to 3.839 % at ff_cold).

## Specification rows

Every row at every corner, with CI's figures, is README.md's "Results" table. In short:

- **Met at every corner where they apply**: centre_frequency, peak_to_peak, bandwidth_10db,
  energy_per_pulse, wake_time, powerdown_current, model_agreement (2.91 MHz at tt), function
  and function_typical (8 of 8), the mismatch rows (8 samples at tt), modes_spurious,
  ring_range, ring_step, ring_overlap, trim_step, edge_split, net_area, wake_quiet,
  model_net_area, model_centre_frequency, dac_settle, ring_startup, the logic's rows (bench,
  reset, flow: no route violation, setup slack 0.353 ns, hold slack 0.116 ns) and bp_vcdl's
  trim_coverage.
- **Missed**: cell_idle_history at ss_cold, ring_model_error at tt (What is missed, below).
- **Stretch rows** (they gate nothing): energy_per_pulse_low met (23.77 pJ); transmit_mask met
  at tt and ss_hot, missed at ss_cold, ff_cold and ff_hot; centre_frequency_tight met at tt,
  ff_cold and ff_hot, missed at ss_cold and ss_hot.

## Plots

![wavelet at PORT and its energy spectrum at tt with the channel-0 mask](ds_wavelet.png)

Wavelet at PORT for both trigger edges and their energy spectra against the IEEE 802.15.4 HRP
UWB channel-0 transmit mask (relative to the spectrum's peak: -10 dBr from 325 MHz and
-18 dBr from 400 MHz off 499.2 MHz, Tp = 2 ns; meas/pulse.py). Source: `python3
tools/wavelet.py tt 385` (hand run, 2026-12-25; 385 is the code CI's trim found at tt): f0
498.85 / 499.62 MHz, Vpp 0.704 V, mask margin +1.05 / +1.07 dB.

The plots are drawn by `make datasheet` (python3 tools/plot_datasheet.py) from the run
folders build/wavelet/tt-385/run and build/ring/tt; it fails when either is missing. The
drawn core: docs/bp_vcdl_layout.png (layout/plot.py).

## Model

A real-number SystemVerilog model of the macro, model/bp_model.sv (docs/model.md), runs with
the trim logic in Icarus: the code-to-ring curve, the five taps, the four lobes and PORT as the
50 ohm / 40 pF high-pass of their sum, its parameters from block simulations of the extracted
core at the same corner. In CI the search on the **model** found its code at every corner
(range_err 0) and the model's wavelets centre at 479.4 (ss_hot) to 507.7 MHz (ff_cold); at tt
the model's f0 is within 2.91 MHz of the **extracted transistors** at the same code. Its ring
is 1.31 % off the transistors' at that code (row ring_model_error, missed), and its Vpp is 20
to 45 % low (no row is taken on it).

## What is missed

From CI's run of fcc5d30 and signoff/pending:
- **cell_idle_history** at ss_cold: 1.489 % against 1 %: a cell's delay at the fastest code
  4.6 ns after an edge differs from its delay after a long idle (design notes 131, 137, 151).
- **ring_model_error** at tt: 1.307 % against 0.3 %: the model's ring curve is a 3 x 3 grid and
  cannot follow the carries (design review G6).
- Stretch rows: **transmit_mask** missed at ss_cold (-0.63 / -0.59 dB), ff_cold (-3.29 /
  -3.27 dB) and ff_hot (-0.48 / -0.49 dB); **centre_frequency_tight** missed at ss_cold (509.24
  / 509.37 MHz) and ss_hot (489.05 / 489.18 MHz).
- Crossings (docs/crossings.md): every row met but cell_idle_history at ss_cold; bench sleep
  was not run at the cold slow crossings (pending: crossing_sleep_ss_cold).
