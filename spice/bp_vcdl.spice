* bp_vcdl: the voltage-controlled delay line, its ring-mode mux and its taps (bospulse core).
*
* Five equal cells C0..C4. A cell is an inverter pair; BOTH inverter outputs carry the same
* load, so a rising and a falling edge of the line see the same delay (one loaded rise and one
* loaded fall per cell either way). The load of an inverter output:
*   - coarse bank, five bits, digital and memory-free: bit k is ONE cap_cmim of 2^k unit areas
*     behind ONE transmission gate of 2^k unit fingers on the buffered line CSk (cs<k>t, cs<k>b).
*     Off, the gate is open and the MIM's plate y<k> is tied to VSS by an nMOS on cs<k>b (every
*     plate has a DC path, design review F1). No VCTRL in the bank: a band's load does not depend
*     on VCTRL, corner or history (design review G2).
*   - fine section, the specification's shunt cell: out - cap_cmim - xf - nMOS (gate VCTRL) -
*     VSS. While out rises, xf follows it as far as the switch lets it and the MIM is partly
*     hidden; a stronger switch (VCTRL higher) shows more of it. The switch works in moderate to
*     strong inversion: bp_dac's window starts at the threshold of a replica of this switch
*     carrying a set current (design review G2), so xf falls back to VSS within one ring half
*     period after an edge (no idle history, design review R5) at every corner.
* Code {CS4..CS0 D4..D0}: more code, more delay. Ring at code 0 / 1023 on the extracted core
* (bench ring, hand runs 2026-12-25; docs/design-notes.md 131 to 135 and 148): 424.8 / 51.3 MHz
* at tt, 200.2 / 29.2 ss_cold, 191.8 / 29.0 ss_hot, 731.4 / 87.0 ff_cold, 666.9 / 80.3 ff_hot.
* Sizes hold against the drawn row's wire (layout/bp_vcdl.py), which its extraction carries.
* Ring (R7, design review J6): the line's input is TRIG, or ~C4 when RING=1 and EN=1 (EN=0
* makes the ring impossible). The inversion is C4's next half (xlb), loaded like every half, so
* the ring is five cells and a half whose delays the trim sets alike; the mux is two
* transmission gates. Taps T1..T5 are C0..C4 through equal tap buffers (bp_vcdl_tap); every
* cell output drives the next half (C4's: the loopback half) and its tap, the same load.
* RING_OUT = C4 polarity, buffered for the trim logic's ring_clk.
*
* Ports: TRIG EN RING VCTRL CS0 CS1 CS2 CS3 CS4 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS

.subckt bp_vcdl TRIG EN RING VCTRL CS0 CS1 CS2 CS3 CS4 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS
* ring select: sel = RING & EN
xsel1 selb RING EN VDD VSS bp_vcdl_nand2
xsel2 sel selb VDD VSS bp_vcdl_inv
* enb: ties the fine plates to VSS while EN = 0 (VCTRL is then at VSS)
xenb enb EN VDD VSS bp_vcdl_inv
* coarse-trim control lines, buffered once for all ten outputs (static: they settle within the
* trim's clear phase, whatever the gate load of bit 4's transmission gates)
xcs0a cs0b CS0 VDD VSS bp_vcdl_inv
xcs0b cs0t cs0b VDD VSS bp_vcdl_inv
xcs1a cs1b CS1 VDD VSS bp_vcdl_inv
xcs1b cs1t cs1b VDD VSS bp_vcdl_inv
xcs2a cs2b CS2 VDD VSS bp_vcdl_inv
xcs2b cs2t cs2b VDD VSS bp_vcdl_inv
xcs3a cs3b CS3 VDD VSS bp_vcdl_inv
xcs3b cs3t cs3b VDD VSS bp_vcdl_inv
xcs4a cs4b CS4 VDD VSS bp_vcdl_inv
xcs4b cs4t cs4b VDD VSS bp_vcdl_inv
* mux: lin = TRIG when sel=0, lb (~C4) when sel=1, each through one transmission gate. TRIG
* through two inverters (the pin sees a small one; the second drives lin through its gate)
xtg1 trigb TRIG VDD VSS bp_vcdl_inv
xtg2 trigd trigb VDD VSS bp_vcdl_invx2
xgt trigd lin selb sel VDD VSS bp_vcdl_tg
xgl lb lin sel selb VDD VSS bp_vcdl_tg
* the five cells
xc0 lin n0 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_cell
xc1 n0 n1 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_cell
xc2 n1 n2 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_cell
xc3 n2 n3 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_cell
xc4 n3 n4 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_cell
* loopback from C4: C4's next half, drawn as the row's last half. Its output lb drives the
* loop's wire back to the mux (about 440 um on Metal5: 59 fF of wire on lb in all, against 26 fF
* on a cell's inner node), the mux's gate and RING_OUT's inverter. With an
* unloaded inverter here (and a NAND-NAND mux) the gates outside the cells took 2.0 % of the
* ring's half period at tt and 6.8 % at ss_cold, so the trim set the slow corners' cells 5 %
* fast and their wavelets high (527.9 MHz at ss with best-case passives; docs/design-notes.md 148)
xlb n4 lb VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b cs3t cs3b cs4t cs4b VDD VSS bp_vcdl_half
xro RING_OUT lb VDD VSS bp_vcdl_invx2
* taps
xt1 n0 T1 T1B VDD VSS bp_vcdl_tap
xt2 n1 T2 T2B VDD VSS bp_vcdl_tap
xt3 n2 T3 T3B VDD VSS bp_vcdl_tap
xt4 n3 T4 T4B VDD VSS bp_vcdl_tap
xt5 n4 T5 T5B VDD VSS bp_vcdl_tap
.ends bp_vcdl

* One delay cell: two loaded inverters.
.subckt bp_vcdl_cell in out vctrl enb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b vdd vss
xh1 in a vctrl enb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b vdd vss bp_vcdl_half
xh2 a out vctrl enb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b vdd vss bp_vcdl_half
.ends bp_vcdl_cell

* One loaded inverter: the inverter, its fine section and its five coarse bits.
.subckt bp_vcdl_half in out vctrl enb c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b vdd vss
* inverter 2u/5u (two fingers each): about equal rise and fall (pMOS about 2.5x weaker per um);
* 2.0/5.0 rather than 1.5/3.75 put code 0 at ss_hot at 220 MHz instead of about 190 with the
* cell nodes' wire (27.5 and 22.1 fF) on it, far above f_ring* + 8 %
xp out in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* fine section: 9u x 9u cap_cmim (about 125 fF), its top plate on xf. Switch 1.2u/0.13u, ONE
* short device: a series pair of 2u devices (the same W/L, four times the area) had the upper
* device's body effect, so the window (which cannot rise above VREF, 0.98 V at ss_cold) was
* 60 mV narrower and the fine span at band 15 at ss_hot 2 % against a 3.4 % coarse step (a gap
* at the MSB carry); a 2u switch at half the current density added its junction to xf and lost
* a third of the span (docs/design-notes.md 133). The switch's Vth mismatch is held down by its overdrive instead (bp_dac).
* The MIM: with 8u and a 1u switch the carries of bands 26 to 28 gapped by 0.01 to 0.24 % at
* ss_hot; 9u with a 1.2u switch (the same current per fF, the replica unchanged) overlap there by
* +0.3 to +0.6 % (docs/design-notes.md 135).
xcf xf out cap_cmim w=9u l=9u
xsf xf vctrl vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* xf to VSS while EN = 0 (minimum nMOS: only its junction is on xf while EN = 1)
xpf xf enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* coarse bank: bit k = cap_cmim of 2^k units of 3.2u x 3.2u (about 16 fF each), behind a
* transmission gate of 2^k fingers of 0.3u nMOS and 0.6u pMOS (one device each, scaled by its
* finger count: the gate's RC is the same for every bit, about 3 kOhm x 16 fF per unit); y<k>
* tied to VSS when off. The unit sets the range: 3.0u gave ff_cold's slowest code 113.4 MHz,
* only 8 % under f_ring*; 3.2u moves it to about 106 MHz.
xtn0 out c0 y0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp0 out c0b y0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpd0 y0 c0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcc0 y0 vss cap_cmim w=3.2u l=3.2u
xtn1 out c1 y1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2
xtp1 out c1b y1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
xpd1 y1 c1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcc1 y1 vss cap_cmim w=4.525u l=4.525u
xtn2 out c2 y2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xtp2 out c2b y2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
xpd2 y2 c2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcc2 y2 vss cap_cmim w=6.4u l=6.4u
xtn3 out c3 y3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8
xtp3 out c3b y3 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8
xpd3 y3 c3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcc3 y3 vss cap_cmim w=9.05u l=9.05u
xtn4 out c4 y4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16
xtp4 out c4b y4 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16
xpd4 y4 c4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcc4 y4 vss cap_cmim w=12.8u l=12.8u
.ends bp_vcdl_half

* Tap buffer: a balanced phase splitter, so that true and complement leave through paths of
* equal depth and load (each XOR/XNOR then sees both inputs of a pair change together).
*   in -> input inverter -> x; true:  x -> TG (always on) -> y -> inverter -> t
*                               compl: x -> inverter   -> z -> inverter -> tb
* The TG (0.7u/2.4u) is sized so that y and z cross at the same time: splitter deck
* (build/tap, input ramp 300 ps, t and tb each loaded by two XOR inputs and 6 fF): t minus tb
* crossing 0.5 / 1.0 ps (rising / falling input) at tt, 3.6 / -0.1 ps at ss_hot, 1.0 / 1.8 ps
* at ff_cold; 150 to 500 ps input ramps move it by less than 3 ps. In the whole circuit the
* XOR inputs load t and tb unequally while they switch (Miller), and skews of up to 10 ps
* remained; cross-coupled inverters of 0.6u/1.4u (0.3u/0.7u left 5 % of net area at tt, code
* 41, tools/wavelet.py) pull the two crossings together.
* Devices are 2x to 4x the old minimum ones (matching, design review F7): the input inverter
* 1u/2.4u is a small load next to the cell node's inverter, wire and fine MIM.
.subckt bp_vcdl_tap in t tb vdd vss
xpa x in vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xna x in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* true path: TG (gates tied on) then the output inverter
xtn x vdd y vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xtp x vss y vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpt t y vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1
xnt t y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* complement path: an inverter of the input inverter's size, then the same output inverter
xpz z x vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnz z x vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpb tb z vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1
xnb tb z vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* cross-coupled pair: 40 % of the output inverters
xpc1 tb t vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xnc1 tb t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpc2 t tb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xnc2 t tb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends bp_vcdl_tap

* Plain inverter, 0.5u/1.2u: control lines and enables.
.subckt bp_vcdl_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_vcdl_inv

* Inverter 1u/2.4u: RING_OUT drives the wire to the trim logic.
.subckt bp_vcdl_invx2 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_vcdl_invx2

* Transmission gate a-b, on while gn is high (gp its complement). Two fingers each, as wide as
* the mux's rows hold them: lb's edge reaches lin 49 ps later at tt, 151 ps at ss_cold with
* best-case passives and 26 ps at ff_cold (hand runs of the ring near the trimmed codes); with
* lb's extra wire and C0's answer to lin's edge, the part of the ring that the trim does not set.
.subckt bp_vcdl_tg a b gn gp vdd vss
xn a gn b vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xp a gp b vdd sg13_lv_pmos w=5u l=0.13u ng=2
.ends bp_vcdl_tg

* NAND2 0.8u/1.2u (series NMOS doubled).
.subckt bp_vcdl_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a n vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_vcdl_nand2
