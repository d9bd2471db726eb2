# bospulse: trimmed sub-GHz IR-UWB pulse generator macro (datasheet)

IHP SG13G2, sg13_lv devices, VDD 1.2 V (1.08 to 1.32 V), -40 to 85 C. First cut, from the
runs named below. Where a row is missed, it says so; signoff/pending holds each open item with
its reason.

**Where the figures come from.** Every analog figure here is a transistor-level ngspice
simulation of the **schematic** (spice/, the five leaves with the estimated wire loads of
spice/bospulse.spice), except the row trim_coverage, which is from the **extracted core**
(layout/bp_vcdl.py, `signoff run signoff/bp_vcdl.toml`), and the section "Model", whose
figures are the real-number model's (model/bp_model.sv) against the extracted core. Logic
figures are from Icarus Verilog and the stock flow. Three sets of runs:

- **CI**: `.ci/run` on a clean clone of commit c373d09, 2026-12-23 (README.md, "Results"):
  every specification row, trimmed at each corner by bp_trim's search on transistor ring runs.
- **Hand runs for this datasheet**, 2026-12-23 on the working tree of commit 0ee706d
  (spice/, meas/ and rtl/ as in c373d09): `python3 tools/wavelet.py CORNER 52` at each corner (untrimmed
  spread), `python3 tools/ring_sweep.py tt 0,31,32,52,63,64,95,96,127,128,159,160,191,192,223,224,255`
  (ring against code), `bash tb/run_tb.sh` (trim duration).
- **Outside CI**: docs/mismatch.md (30 mismatch samples at tt), docs/crossings.md (crossing
  corners), docs/fring.md (f_ring*).

Corners (tools/hsim.py, signoff/bospulse.limits.toml): tt (27 C, 1.20 V, VREF 1.00 V, typical
passives), ss_cold (-40 C, 1.08 V, VREF 0.98 V, worst-case passives), ss_hot (85 C, 1.08 V,
0.98 V, worst-case), ff_cold (-40 C, 1.32 V, 1.02 V, best-case), ff_hot (85 C, 1.32 V, 1.02 V,
best-case).

## At a glance (after trim)

CI run of c373d09 on the schematic at the five corners; trim time from `bash tb/run_tb.sh`
(Icarus, 2026-12-23).

| figure | tt | over the corners | limit |
|---|---|---|---|
| centre frequency f0 (rising / falling edge) | 500.4 / 498.9 MHz | 489.0 to 503.7 MHz at tt, ff_cold, ff_hot; **326 to 346 MHz at ss_cold and ss_hot (missed: out of trim range)** | 474.2 to 524.2 MHz |
| Vpp into 50 ohm | 0.704 V | 0.602 to 0.838 V | 0.55 to 0.90 V |
| -10 dB bandwidth | 580 to 584 MHz | 554.6 to 584.1 MHz at tt and ff; **373.6 to 402.3 MHz at ss (missed)** | >= 400 MHz |
| energy per pulse, 100 MHz rate | 21.07 pJ | (tt only) | <= 50 pJ |
| wake, EN to a settled wavelet | 90 ns | 70 to 100 ns | <= 200 ns |
| power-down current | | 3.92 uA at ff_hot, trim logic included: after EN falls in a trim's ring window (the logic's cells' leakage added; still settling, so an upper bound: design notes 100); 3.37 uA with EN low throughout, REFCLK running (`signoff sim` of bench sleep, 2026-12-24, schematic) | <= 5 uA |
| trim time | 2660 REFCLK cycles, 83.1 us at 32 MHz | | |

## Description

Each trigger edge, rising or falling, gives one four-lobe wavelet (+0.26, -1, +1, -0.26)
centred on 499.2 MHz (IEEE 802.15.4 HRP UWB channel 0) into a 50 ohm port. The lobes are the
four intervals between five taps of a voltage-controlled delay line of shunt-capacitor cells;
an edge combiner turns each adjacent tap pair into one elementary pulse, and a push-pull
combiner of weighted pMOS sources and nMOS sinks sums them on a drain node at VDD/2, which
reaches PORT through 40 pF. The centre frequency follows the cell delay, which the 10-bit code
{CS[4:0], D[4:0]} sets: 5 coarse bits of switched capacitance and 5 fine bits of a resistor
string DAC (VCTRL on the shunt switches' gates). The trim is part of the macro: in ring mode
the line's tap 5 is fed back inverted to its input, bp_trim counts the ring against REFCLK and
binary-searches the code whose ring count is nearest TARGET; the code is held until the next
trim.

```
            VREF  D[4:0] EN                 EN MUTE RING CS[4:0]
              |     |    |                   |   |    |     |
              +-- bp_dac (5-bit rppd string) -- VCTRL --+   |
                                                        v   v
 TRIG ---> bp_vcdl: mux -> C0 -> C1 -> C2 -> C3 -> C4 (shunt-capacitor cells)
           (RING & EN: ~C4 back to the mux)  T1..T5, T1B..T5B  ---> RING_OUT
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
| bp_dac | spice/bp_dac.spice | 5-bit rppd string, window 0.746 to 0.995 VREF, steps 4 to 16 mV (finest at the bottom), one pMOS switch to VCTRL; EN = 0 opens the string and pulls VCTRL to VSS |
| bp_vcdl | spice/bp_vcdl.spice | the core: ring mux, five shunt-capacitor cells with base section and coarse bank (1, 2, 4 units), tap splitters, phantom loads, loopback, RING_OUT; drawn by layout/bp_vcdl.py |
| bp_edge | spice/bp_edge.spice | four symmetric XOR/XNOR gates, buffered |
| bp_comb | spice/bp_comb.spice | push-pull combiner, weights by rppd, EN and RING hold-offs, MUTE |
| bp_bias | spice/bp_bias.spice | rhigh keeper, enabled 1 kOhm divider at VDD/2, 40 pF DC block |
| bp_trim | rtl/bp_trim.sv | ring-count trim search (synthesisable SystemVerilog, kit standard cells) |

## Pins

Macro pins are the ports of spice/bospulse.spice; the logic pins are bp_trim's. The loads are
those of the benches (benches/bp_bench.py top_deck, tools/wavelet.py), which are the loads
the figures of this datasheet were simulated with.

| pin | dir | level | function | load or drive in the benches |
|---|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | supply of all blocks | ideal source |
| VSS | supply | 0 V | ground | |
| VREF | in, analog | 0.98 to 1.02 V | reference of the DAC string; draws the string's current while EN = 1 (40.9 kOhm at tt, about 25 uA: spice/bp_dac.spice's header) and only leakage while EN = 0 | source through 10 ohm |
| EN | in | CMOS, VDD | 1: on (DAC string, bias divider, then after the hold-off the output devices); 0: power-down, ring impossible; also bp_trim's en (aborts a trim) | 1 kOhm, 100 ps edge |
| TRIG | in | CMOS, VDD | every edge, rising or falling, gives one wavelet; edges at least 10 ns apart; hold low during a trim | 100 ohm, 100 ps edge |
| D0..D4 | in | CMOS, VDD | fine code (D0 the LSB), from bp_trim code[4:0]; static | 1 kOhm |
| CS0..CS4 | in | CMOS, VDD | coarse code, from bp_trim code[9:5]; static | 1 kOhm |
| RING | in | CMOS, VDD | from bp_trim: 1 (with EN = 1) closes the ring; the output stays off until RING has been low for 10 ns | 1 kOhm (100 ohm in the ring decks) |
| MUTE | in | CMOS, VDD | from bp_trim: 1 holds the output devices off | 1 kOhm |
| RING_OUT | out | CMOS, VDD | tap 5 (C4 polarity), buffered: bp_trim's ring_clk | 10 fF of wire inside bospulse.spice plus 15 fF in the benches (bp_trim's ring_clk input and its wire); 31 to 277 MHz over codes and corners (CI), timed at 842 MHz in flow/bp_trim.sdc |
| PORT | out, RF | AC-coupled, 0 V DC | the wavelet, through 40 pF | 50 ohm antenna and 0.3 pF pad |
| REFCLK | in (bp_trim clk) | CMOS, VDD | 32 MHz reference; enters through an AND with EN and then the clock gate, so no flop toggles while idle or in power-down; may keep running in power-down | flow: driven by sg13g2_buf_4, 31.25 ns period |
| rst_n | in (bp_trim) | CMOS, VDD | asynchronous reset, active low: clears the search, the held code (to 128) and range_err | |
| start | in (bp_trim) | CMOS, VDD | rising edge starts a trim; any width; ignored while busy or EN low | |
| target[11:0] | in (bp_trim) | CMOS, VDD | wanted ring count, 491; taken when busy rises: hold it from start until then | flow: 20 % of the REFCLK period input delay |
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
| VREF | 0.98 V | 1.00 V | 1.02 V | the corners pair 0.98 V with 1.08 V and 1.02 V with 1.32 V |
| REFCLK | | 32 MHz | | TARGET scales with it (below); its error goes 1:1 into f0 |
| trigger edge spacing | 10 ns | | | 100 MHz edge rate: the burst bench, 8 edges, 8 good wavelets at tt, ff_cold, ff_hot |
| EN high before the first trigger | 200 ns | | | wake 70 to 100 ns over the corners (CI) |
| RING low before the first trigger | 10 ns | | | bp_comb's RING hold-off |
| PORT load | | 50 ohm, 0.3 pF | | |

## Trim procedure (for the microcontroller)

**Target.** TARGET = round(f_ring* x WIN / f_REFCLK / 2) + 1 with WIN = 256 REFCLK cycles:
bp_trim counts the ring divided by two, and its stop retiming adds one count. f_ring* is the
ring frequency at which the typical transistor wavelet centres on 499.2 MHz: 122.614 MHz
(signoff/fring_mhz.txt; `make fring` at tt on the schematic, docs/fring.md), so at 32 MHz
**TARGET = round(122.614 x 256 / 32 / 2) + 1 = 491**. One count is 0.2 % of the ring
frequency (about 1 MHz of f0). With another REFCLK, compute TARGET from this formula. A
REFCLK x % above its nominal frequency shortens the window, so the trim makes the ring, and
f0, about x % faster.

**Sequence.**
1. EN = 1 (rst_n released, REFCLK running, TRIG low). VCTRL settles within 50 ns of EN or
   of a code change (row dac_settle: 23.4 ns at tt in CI; 28.8 ns at ss_cold,
   docs/crossings.md), inside the 2 clear cycles (62.5 ns) that open every step.
2. Write target = 491 and give start a rising edge (any width). MUTE rises at once and keeps
   the output devices off for the whole trim; do not trigger while busy.
3. busy rises once the start edge has passed bp_trim's two-flop synchroniser (about
   3 REFCLK cycles). Each step: clear (2 cycles), ring running for WIN = 256 cycles, stop
   retimed onto a ring edge, 4 cycles of hold, read and compare: about 266 cycles. The search takes 8 steps MSB-first over the
   code, then measures the found code and its neighbour across the target (2 steps) and keeps
   the nearer: 10 steps. `bash tb/run_tb.sh` (Icarus, 145 trims, 2026-12-23):
   trim_cycles_max = 2660 REFCLK cycles, **83.1 us at 32 MHz**.
4. busy falls and done rises; MUTE falls at least 5 REFCLK cycles after the ring's last stop.
   Read range_err. The code is held (and drives the macro) until the next trim or rst_n; EN
   low keeps it.
5. Wait until RING has been low 10 ns (it is, by the time done rises), then trigger.

EN low during a trim aborts it at once (RING, busy, done and MUTE low) and keeps the old code.

**Power-down of the logic.** While EN is low the trim logic's core (the search: 757 cells) is
unpowered: a header switch opens its supply and a clamp holds it at VSS
(spice/bp_trim_logic.spice). The held code, range_err and the start catcher stay powered,
with the isolation that holds RING, MUTE, busy and done low. After EN rises the core is held
cleared for two REFCLK edges (its supply comes up within a few ns); a start edge given in
that time is caught and the trim begins after it, so the sequence above needs no wait.

**range_err.** It means one of three things:
- the ring at code 0 (the fastest) counts at or below the target: the line is too slow at
  this condition; the code is left at 0, and the wavelets come out low (ss_cold 326 / 328 MHz,
  ss_hot 345 / 346 MHz in CI);
- the ring at code 255 (the slowest) still counts above the target: code 255, wavelets high
  (not met at any corner run: code 255 is at most 99.3 MHz, CI ring rows);
- no ring edge came within 8 REFCLK cycles of a stop request (broken ring): the old code is
  kept.

What to do: trim once more. If range_err stays set, the macro cannot centre channel 0 at
this supply and temperature: do not transmit on channel 0 until a later trim clears range_err. In this cut
range_err at code 0 is expected at ss_cold and ss_hot, i.e. slow silicon at 1.08 V (see
"What is missed"). A higher supply makes the line faster (f0 at code 52, ff at 85 C: 547 MHz
at 1.08 V against 795 MHz at 1.32 V, table below), but no slow-corner run at a higher supply
has been made, so that is not a figure for slow silicon.

**When to trim again.** At every wake at which supply or temperature may have moved since the
last trim; a trim costs 83 us. The drift figures at one fixed code (code 52, hand runs below):
- temperature, -40 to 85 C: f0 +3.8 % (rising edge, ss at 1.08 V: 275.0 to 285.5 MHz) and
  -2.8 % (ff at 1.32 V: 817.3 to 794.8 MHz), i.e. within about 0.03 %/K, 0.15 MHz/K at
  499 MHz. The ring at the middle code moves +7.7 % (ss) and +4.8 % (ff) over the same range
  (CI ring_code_middle);
- supply, 1.32 to 1.08 V at ff and 85 C (VREF 1.02 to 0.98 V with it): f0 795 to 547 MHz,
  -31 % for 240 mV, about 1.3 % (6.5 MHz at 499 MHz) per 10 mV.
So a trimmed f0 leaves the +/- 10 MHz stretch window after about 15 mV of supply change, or
about 65 K of temperature change, less the trim's own error; the +/- 25 MHz limit after about
35 mV or more than the whole temperature range. Trim again after a supply change of 10 mV or
a temperature change of 30 K, and always after a wake from power-down of unknown length.
A new trim takes the supply's part out: at ff_hot_lowv (1.08 V) the trimmed wavelets centre at
489.9 / 487.7 MHz (docs/crossings.md, pulse bench), against 490.8 / 489.0 MHz at ff_hot
(1.32 V, CI).

**Trim error seen in CI.** After trim, f0 is within 499.2 +4.5 / -10.2 MHz at tt, ff_cold and
ff_hot (489.0 to 503.7 MHz). The code step at the found code is 0.19 to 0.42 % of the ring
(row trim_step), so most of that is the ratio f0 / f_ring, which moves with the corner
(f_ring* is found at tt). Over 30
mismatch samples at tt, f0 is 483.1 to 517.5 MHz (docs/mismatch.md), mostly the rise/fall
split of each sample.

## Untrimmed spread: f0 at one fixed code

Code 52 (the code CI's trim found at tt) at every corner. Runs: `python3 tools/wavelet.py
CORNER 52`, 2026-12-23, schematic with estimated wire loads, two at a time, each about 90 s;
one rising and one falling TRIG edge after a long idle (300 ns and 400 ns), PORT into 50 ohm
and 0.3 pF, measured by meas/pulse.py. Every operating point converged by dynamic gmin
stepping. The last row is a crossing corner, run once to separate the supply's part
(ff_hot_lowv: ff, 85 C, 1.08 V, VREF 0.98 V, best-case passives).

| corner | f0 rise / fall (MHz) | Vpp rise / fall (V) | bw10 rise / fall (MHz) | net area (fraction) rise / fall | mask margin rise / fall (dB) | energy per 10 ns (pJ) |
|---|---|---|---|---|---|---|
| tt | 500.45 / 498.93 | 0.704 / 0.703 | 584.0 / 580.3 | -0.011 / +0.037 | +1.02 / +1.07 | 20.9 / 21.1 |
| ss_cold | 274.95 / 273.15 | 0.644 / 0.643 | 313.7 / 310.5 | -0.006 / +0.029 | -6.17 / -6.24 | 21.6 / 21.9 |
| ss_hot | 285.51 / 284.26 | 0.621 / 0.620 | 328.1 / 325.3 | -0.014 / +0.028 | -5.68 / -5.72 | 21.4 / 21.7 |
| ff_cold | 817.30 / 813.61 | 0.799 / 0.798 | 966.6 / 959.8 | -0.015 / +0.039 | -17.74 / -17.71 | 21.9 / 22.0 |
| ff_hot | 794.80 / 792.88 | 0.777 / 0.775 | 956.5 / 951.5 | -0.048 / +0.019 | -17.60 / -17.57 | 22.6 / 22.8 |
| ff_hot_lowv (crossing) | 547.15 / 543.57 | 0.633 / 0.632 | 636.8 / 630.2 | -0.018 / +0.038 | -5.46 / -4.92 | 17.5 / 17.7 |

Untrimmed, f0 spreads 273 to 817 MHz (3.0 : 1) over the five corners; the trim must take out
this spread. The tt row equals CI's trimmed tt figures (500.4 / 498.9 MHz), as it should: the
same code. Energy is VDD and VREF power over [edge - 0.5 ns, edge + 9.5 ns] (tools/wavelet.py).

## Ring frequency at the lowest, middle and highest codes

Test-mode ring at RING_OUT, bp_dac + bp_vcdl on the schematic with taps on bp_edge, at the
fastest code (0, all bits 0), the middle code (128, CS2 alone) and the slowest code (255, all
bits 1). CI run of c373d09 (README rows ring_code_lowest, ring_code_middle, ring_code_highest;
stretch rows, no limit). f_ring* = 122.614 MHz must lie between code 0 and code 255 with
margin.

| corner | code 0 (MHz) | code 128 (MHz) | code 255 (MHz) | range 0 / 255 | f_ring* reachable |
|---|---|---|---|---|---|
| tt | 153.7 | 85.53 | 58.37 | 2.63 | yes (code 0 is 25 % above) |
| ss_cold | 75.75 | 43.44 | 31.02 | 2.44 | **no**: code 0 is 38 % below |
| ss_hot | 82.87 | 46.8 | 32.3 | 2.57 | **no**: code 0 is 32 % below |
| ff_cold | 261.2 | 145.2 | 99.33 | 2.63 | yes |
| ff_hot | 277.3 | 152.2 | 98.82 | 2.81 | yes |

The ring at tt against code (hand run `python3 tools/ring_sweep.py tt
0,31,32,52,63,64,95,96,127,128,159,160,191,192,223,224,255`, 2026-12-23, schematic, the ends
of every coarse band and the trimmed code 52, two at a time, 24 to 76 s a run; codes 0, 128
and 255 give CI's ring_code rows to the digits shown there, and the 63 to 64 step CI's
ring_step at tt, 5.75 %):

| band (CS) | codes | fastest, code 32k (MHz) | slowest, code 32k+31 (MHz) | fine span | step to the next band's fastest |
|---|---|---|---|---|---|
| 0 | 0 to 31 | 153.71 | 137.82 | 11.5 % | 5.29 % (gap) |
| 1 | 32 to 63 | 130.53 | 118.77 | 9.9 % | 5.75 % (gap) |
| 2 | 64 to 95 | 111.94 | 103.15 | 8.5 % | 5.62 % (gap) |
| 3 | 96 to 127 | 97.35 | 90.36 | 7.7 % | 5.34 % (gap) |
| 4 | 128 to 159 | 85.53 | 79.94 | 7.0 % | 5.06 % (gap) |
| 5 | 160 to 191 | 75.89 | 71.39 | 6.3 % | 4.72 % (gap) |
| 6 | 192 to 223 | 68.02 | 64.30 | 5.8 % | 4.34 % (gap) |
| 7 | 224 to 255 | 61.51 | 58.37 | 5.4 % | - |

Code 52, the code trimmed at tt: 122.601 MHz (+0.08 % from f_ring*). The step is taken as
CI's row ring_step takes it, (f(32k-1) - f(32k)) / f(32k-1); every band boundary is a gap,
none an overlap (row ring_overlap, missed). Ring frequencies inside a gap (4.3 to 5.8 % wide at tt) are reached by no code: where f_ring* falls in one at
some condition, the search's last two steps (the found code and its neighbour across the
target) leave the ring up to half a gap, about 3 % or 15 MHz of f0, from f_ring*. At tt it
does not (code 52 lies inside band 1); no run here has shown it at another corner.

![ring frequency against code, tt](ds_ring_code.png)

## Specification rows

Every row of signoff/bospulse.limits.toml (the specification) and of the project's
signoff/bospulse.toml, and bp_vcdl's trim_coverage, with the CI figures of c373d09 (README).
min and max are over the five corners and both edges; "tt" is the typical figure (rising /
falling edge where the bench gives two); "mismatch" is CI's 8 samples at tt (docs/mismatch.md
has 30). Stretch rows gate nothing.

| row | what | limit | unit | min (corner) | tt | max (corner) | mismatch samples | result |
|---|---|---|---|---|---|---|---|---|
| modes_spurious | Peak-to-peak at PORT on ring entry and exit (fastest and slowest codes; TRIG low and high; MUTE low) and EN edges, over the reference wavelet's | <= 0.1 |  | 0.02188 (ss_cold) | 0.02229 | 0.0331 (ff_hot) | - | met |
| ring_range | Ring frequency at the fastest code over the slowest | >= 3.75 |  | 2.442 (ss_cold) | 2.633 | 2.806 (ff_hot) | - | **missed** at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| ring_step | Step of the ring frequency across each coarse band boundary, code 32k-1 to 32k | <= 2 | % | 1.581 (ff_hot) | 5.751 | 10.53 (ss_cold) | - | **missed** at tt, ss_cold, ss_hot, ff_cold |
| ring_overlap | Bands overlap: the ring speeds up across each band boundary, code 32k-1 to 32k | >= 0 | % | -10.53 (ss_cold) | -5.751 | -1.581 (ff_hot) | - | **missed** at tt, ss_cold, ss_hot, ff_cold, ff_hot |
| trim_step | Step of the ring frequency from the found code to either neighbour | <= 2 | % | 0.19 (ff_cold) | 0.274 | 0.415 (ff_hot) | - | met |
| edge_split | Centre frequency of the falling edge's wavelet against the rising edge's, after trim | <= 5 | MHz | 0.77 (ss_hot) | 1.5 | 1.86 (ff_cold) | - | met |
| net_area | Net area of each wavelet over its positive area, both edges, after trim | <= 5 | % | 0.74 (ff_cold) | 1.14 / 3.74 | 3.74 (tt) | - | met |
| transmit_mask (stretch) | Margin of each wavelet's spectrum to the IEEE 802.15.4 HRP UWB channel-0 transmit mask | >= 0 | dB | -3.65 (ss_cold) | 1.02 / 1.07 | 1.07 (tt) | - | **missed** at ss_cold, ss_hot, ff_cold, ff_hot |
| wake_quiet | Largest Vpp before the wake settles, over the settled Vpp: nothing comes out before the hold-off ends | <= 0.1 |  | 0.0224 (ss_hot) | 0.0226 | 0.0286 (ff_hot) | - | met |
| ring_model_error | The model's ring frequency against the transistors', at the found code | <= 0.3 | % | - | no figure | - | - | **no figure**: the real-number model is not built (pending) |
| cell_idle_history | Delay of a line cell after 4 ns, 10 ns and 10 us idle, both edges, largest change against 4 ns | <= 1 | % | 2.93 (tt) | 2.93 | 2.93 (tt) | - | **missed** at tt |
| dac_settle | VCTRL within 1/2 LSB after EN rising and after full-scale code changes | <= 50 | ns | 23.37 (tt) | 23.37 | 23.37 (tt) | - | met (tt only) |
| centre_frequency | Centre frequency (midpoint of the -10 dB band), after trim | >= 474.2 <= 524.2 | MHz | 326 (ss_cold) | 500.4 / 498.9 | 503.7 (ff_cold) | - | **missed** at ss_cold, ss_hot |
| peak_to_peak | Peak-to-peak voltage into 50 ohm, after trim | >= 0.55 <= 0.9 | V | 0.6024 (ss_hot) | 0.7042 / 0.703 | 0.8378 (ff_cold) | - | met |
| bandwidth_10db | -10 dB bandwidth, after trim | >= 400 | MHz | 373.6 (ss_cold) | 584.1 / 580.3 | 584.1 (tt) | - | **missed** at ss_cold, ss_hot |
| wake_time | Enable to a wavelet within 10 % of settled Vpp and 25 MHz of settled centre, code held | <= 200 | ns | 70 (ff_cold, ff_hot) | 90 | 100 (ss_cold, ss_hot) | - | met |
| function_typical | Wavelets of the right polarity, Vpp and centre, of 8 trigger edges at 100 MHz, typical | >= 8 <= 8 |  | 8 (tt) | 8 | 8 (tt) | - | met (tt only) |
| function | Wavelets of the right polarity, Vpp and centre, of 8 trigger edges at 100 MHz | >= 8 <= 8 |  | 0 (ss_cold, ss_hot) | 8 | 8 (tt, ff_cold, ff_hot) | - | **missed** at ss_cold, ss_hot |
| energy_per_pulse | Energy per pulse at 100 MHz pulse rate, all supplies and the reference | <= 50 | pJ | 21.07 (tt) | 21.07 | 21.07 (tt) | - | met (tt only) |
| powerdown_current | Supply current in power-down, from a transient | <= 5 | uA | 3.176 (ff_hot) | - | 3.176 (ff_hot) | - | met (ff_hot only) |
| ring_startup | Test-mode ring at the slowest code: periods from ring enable until the period at tap 5 is within 1 % of its settled value | <= 3 | periods | 0 (all) | 0 | 0 (all) | - | met |
| ring_code_lowest (stretch) | Ring frequency at the fastest code (all code bits 0) | none | MHz | 75.75 (ss_cold) | 153.7 | 277.3 (ff_hot) | - | figure only (no limit) |
| ring_code_middle (stretch) | Ring frequency at the middle code (the top coarse bit alone set) | none | MHz | 43.44 (ss_cold) | 85.53 | 152.2 (ff_hot) | - | figure only (no limit) |
| ring_code_highest (stretch) | Ring frequency at the slowest code (all code bits 1) | none | MHz | 31.02 (ss_cold) | 58.37 | 99.33 (ff_cold) | - | figure only (no limit) |
| centre_frequency_mismatch | Centre frequency after trim, 8 mismatch samples | >= 474.2 <= 524.2 | MHz | 486.9 | - | 512.5 | 486.9 to 512.5, 16 values, all met | met |
| peak_to_peak_mismatch | Peak-to-peak voltage after trim, 8 mismatch samples | >= 0.55 <= 0.9 | V | 0.7002 | - | 0.7067 | 0.7002 to 0.7067, 15 values, all met | met |
| bandwidth_10db_mismatch | -10 dB bandwidth after trim, 8 mismatch samples | >= 400 | MHz | 572.3 | - | 600.8 | 572.3 to 600.8, 16 values, all met | met |
| model_agreement | Model centre frequency against the transistors with the core extracted, same code | <= 15 | MHz | - | no figure | - | - | **no figure**: the real-number model is not built (pending) |
| logic_bench | Trim search: failed checks of its self-checking bench around the model | <= 0 |  | - | 0 | - | - | met (one run, no corner) |
| logic_reset | Trim logic: outputs unknown after reset, in Icarus | <= 0 |  | - | 0 | - | - | met (one run, no corner) |
| flow_routed | Trim logic through the stock flow: violations after detailed routing | <= 0 |  | - | 0 | - | - | met (one run, no corner) |
| flow_setup_slack | Worst setup slack, slow and fast corners, 5 % derate | >= 0 | ns | - | 0.361 | - | - | met (one run, no corner) |
| flow_hold_slack | Worst hold slack, slow and fast corners, 5 % derate | >= 0 | ns | - | 0.121 | - | - | met (one run, no corner) |
| centre_frequency_tight (stretch) | Centre frequency after trim within 499.2 +/- 10 MHz | >= 489.2 <= 509.2 | MHz | 326 (ss_cold) | 500.4 / 498.9 | 503.7 (ff_cold) | - | **missed** at ss_cold, ss_hot, ff_hot |
| energy_per_pulse_low (stretch) | Energy per pulse at 100 MHz pulse rate, at most 30 pJ | <= 30 | pJ | 21.07 (tt) | 21.07 | 21.07 (tt) | - | met (tt only) |
| trim_coverage | Extracted core alone: margin of f_ring* inside the ring's range (code 0 over f_ring*, f_ring* over code 255; the smaller, less 1) | >= 8 | % | -54.34 (ss_cold) | -14.17 | 42.98 (ff_cold) | - | **missed** at tt, ss_cold, ss_hot (extracted core) |

## Plots

![wavelet at PORT and its energy spectrum at tt with the channel-0 mask](ds_wavelet.png)

Wavelet at PORT for both trigger edges and their energy spectra against the IEEE 802.15.4 HRP
UWB channel-0 transmit mask (relative to the spectrum's peak: -10 dBr from 325 MHz and
-18 dBr from 400 MHz off 499.2 MHz, Tp = 2 ns; meas/pulse.py). Source: the tt run of
`python3 tools/wavelet.py tt 52` above (schematic). The worst margin, +1.02 / +1.07 dB, is the
side lobe at 1.59 / 1.60 GHz against the -18 dBr floor.

The plots are drawn by `make datasheet` (python3 tools/plot_datasheet.py) from the run
folders build/wavelet/tt-52/run and build/ring/tt; it fails when either is missing.
The drawn core: docs/bp_vcdl_layout.png (layout/plot.py).

## Model

A real-number SystemVerilog model of the macro, model/bp_model.sv (docs/model.md), runs with the
trim logic in Icarus: the code-to-ring curve, the five taps, the four lobes and PORT as the
50 ohm / 40 pF high-pass of their sum. Its parameters come from block simulations of the
**extracted core** at the same corner (bench `model`: 9 ring runs, one tap-timing run, one
combiner run). Figures below are the **model's**, against the **extracted core's** where named:

| corner | run | code found by the search on the model | model f0 rise / fall (MHz) | extracted transistors at that code (MHz) |
|---|---|---|---|---|
| tt | hand run `python3 benches/bp_bench.py model --corner tt`, 2026-12-23 | 0 (range_err: the extracted core's fastest ring, 105.1 MHz, is below f_ring*) | 462.0 / 465.4 | 466.1 / 463.4 (f0 error 4.08 MHz, limit 15) |
| ff_hot | `signoff sim signoff/bospulse.toml model --corner ff_hot`, 2026-12-23 | 95 (ring 125.6 MHz on the model: f_ring* falls in the gap between bands 2 and 3) | 526.2 / 531.2 | 535.6 / 530.9 (`BP_CORE=extracted python3 tools/wavelet.py ff_hot 95`) |
| every corner | CI's bench `model` (`.ci/run` on a clean clone of 0b726fb, 2026-12-23) | tt 0, ss_cold 0, ss_hot 0 (range_err); ff_cold 96; ff_hot 95 | tt 462.0 / 465.4; ss_cold 262.6 / 264.5; ss_hot 273.1 / 273.8; ff_cold 512.8 / 518.3; ff_hot 524.5 / 531.1 | tt: 466.0 / 463.4, f0 error 4.02 MHz (row model_agreement, limit 15); ring error 0.243 % (limit 0.3) |

The model's ring is within 0.244 % of the extracted transistors' at code 52, off its grid (tt).
Its Vpp is low against the transistors' (tt 0.58 / 0.51 V; ff_hot 0.63 / 0.55 V against 0.81 V
at code 95): its lobes are rounded rectangles of the right area, the transistors' are peaked;
no row is taken on the model's Vpp. The other corners are in the CI run's table (README).

## What is missed

From CI's run of c373d09 and signoff/pending:
- **centre_frequency, bandwidth_10db, function at ss_cold and ss_hot**: the line's fastest
  code is below f_ring* there, so the trim stops at code 0 with range_err and the wavelets
  centre at 326 to 346 MHz (design notes 25, 26). Met at tt, ff_cold and ff_hot.
- **ring_range** 2.44 to 2.81 against 3.75 : 1, **ring_step** up to 10.5 % and
  **ring_overlap**: gaps of 1.6 to 10.5 % between coarse bands at every corner (the tt plot
  above shows them at codes 31/32 and the other band ends).
- **cell_idle_history** 2.93 % at tt against 1 % (design notes 24).
- **trim_coverage** on the extracted core: -14.2 % at tt, -54.3 / -51.9 % at ss, met at ff:
  the extraction's wiring bounds the fastest code (design notes 26). The whole circuit here
  still runs the core's schematic; with the extraction put back tt would miss as well.
- **transmit_mask** (stretch) missed at ss (the centre is off) and at ff (-0.67 to -3.39 dB).
- **centre_frequency_tight** (stretch) missed at ss and at ff_hot's falling edge (489.0 MHz).
- **model_agreement, ring_model_error**: the real-number model is not built yet.
- Crossings (docs/crossings.md): sleep's operating point fails at ss_cold; pulse at
  ss_hot_bcs also misses the centre (400 / 402 MHz).
