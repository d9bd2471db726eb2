# bospulse

A trimmed sub-GHz impulse-radio UWB pulse generator macro in IHP SG13G2 (sg13_lv devices,
1.2 V nominal, 1.08 to 1.32 V, -40 to 85 C). Each trigger edge, rising or falling, gives one
four-lobe wavelet (+0.26, -1, +1, -0.26) centred on 499.2 MHz (IEEE 802.15.4 HRP UWB
channel 0) into a 50 ohm port. An on-macro trim owns the centre frequency: the delay line runs
as a ring, its cycles are counted against the reference clock, and a binary search sets the
7-bit code {CS[1:0], D[4:0]} (2 coarse bits of switched capacitance, 5 fine bits of a
resistor-string DAC on the shunt switches' gates). The microcontroller runs the trim at wake
whenever temperature or supply has moved, and the code is held between bursts.

```
 EN MUTE RING  CS[1:0]                       VREF D[4:0]  EN
  |   |   |      |                             |    |     |
TRIG -> bp_vcdl: mux - C0 - C1 - C2 - C3 - C4   bp_dac -- VCTRL --> shunt NMOS of C0..C4
        (EN gates RING)  |T1   |T2   |T3   |T4  |T5          (fine trim, 5 bits)
                         v     v     v     v    v   loopback ~C4 -> mux ; RING_OUT -> bp_trim
        bp_edge:  P1=T1^T2  P2=T2^T3  P3=T3^T4  P4=T4^T5
        bp_comb:  weak buffers -> MP1(+0.26) MN2(-1) MP3(+1) MN4(-0.26) -> OUTD  (on: EN & ~MUTE & RING low >= 10 ns)
        bp_bias:  OUTD held at VDD/2 -- 40 pF cap_cmim --> PORT --> 50 ohm antenna
bp_trim (REFCLK 32 MHz, gated): per step clear, RING=1 for 256 cycles, stop on a ring edge,
        hold, read, compare with TARGET -> CODE[6:0] held; MUTE high during the trim
```

| block | file | what it is |
|---|---|---|
| bp_dac | spice/bp_dac.spice (written by tools/gen_bp_dac.py) | 5-bit rppd string, 0.70 to 1.0 V window, one transmission gate to VCTRL, EN switch at the VREF end |
| bp_vcdl | spice/bp_vcdl.spice | five shunt-capacitor cells (both outputs loaded), staggered VCTRL sections, 2-bit coarse bank, mux gated by EN, taps, phantom loads, RING_OUT |
| bp_edge | spice/bp_edge.spice | four symmetric XOR/XNOR gates with buffers |
| bp_comb | spice/bp_comb.spice | weak buffers, rppd-degenerated push-pull branches (0.26 : 1), enable with a 15 ns RING hold-off |
| bp_bias | spice/bp_bias.spice | rhigh keeper, enabled 1 kOhm divider at VDD/2, 40 pF DC block |
| top | spice/bospulse.spice | the five leaves and estimated wire loads |
| bp_trim | rtl/bp_trim.sv | the trim search (SystemVerilog), with tb/ and flow/ |
| measurement | meas/pulse.py | centre frequency (midpoint of the -10 dB band), -10 dB bandwidth, Vpp, polarity |

## Results

RESULTS_TABLE

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys,
OpenROAD-flow-scripts in `$FLOW_HOME`, and `signoff`, the project's sign-off tool. Then:

```
python3 -m pip install pytest numpy
make test
```

`make test` runs the unit tests, then `signoff run` on each configuration in signoff/ (today
one: signoff/bospulse.toml, of kind models, which includes the project's copy of the locked
limits), and prints signoff/pending, the list of what is not met or not built yet. `signoff`'s
last line is its verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed is on the pending list.

Other targets: `make pulse` (trim at tt and one wavelet of each trigger edge, printing f0, Vpp,
bandwidth and the code), `make bench BENCH=ring CORNER=ss_hot` (one bench at one corner),
`make trim CORNER=...`, `make fring` (f_ring*), `make tb`, `make reset`, `make flow`.

## The trim

TARGET = f_ring* x 256 / 32 MHz, where f_ring* is the ring frequency at which the typical
transistor wavelet centres on 499.2 MHz. `make fring` finds it at tt: ring runs and the wavelets of
both trigger edges at codes 24 to 48, their mean f0 interpolated in log ring frequency; it wrote
129.471 MHz (signoff/fring_mhz.txt, schematic at tt with estimated wire loads, docs/fring.md),
so TARGET = 1036 counts. The benches trim at their
own corner: transistor ring runs of bp_dac + bp_vcdl give the ring frequency at each code that
bp_trim's search visits in Icarus, until every visited code is a transistor figure; the code
found drives the whole circuit.

## Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/review.md: the findings of the design reviews, with the test or run that shows each fix.
