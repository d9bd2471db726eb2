* bp_vcdl: the voltage-controlled delay line, its ring-mode mux and its taps (bospulse core).
*
* Five equal cells C0..C4. A cell is an inverter pair; BOTH inverter outputs carry the same
* shunt load, so a rising and a falling edge of the line see the same delay (one loaded rise
* and one loaded fall per cell either way). A shunt load is
*   - a base section: two halves, each output - cap_cmim - x - NMOS(gate VCTRL) - VSS. The
*     switched node x has a DC path to VSS through its NMOS (R5) and, while EN = 0 (VCTRL at
*     VSS), through a small NMOS on enb (F1). VCTRL (fine trim, from bp_dac) sets how much of the
*     MIM an edge sees: a switch whose RC is long against the edge hides its MIM.
*   - seven coarse units (one on CS0, two on CS1, four on CS2: binary weights by repeated
*     instances). A unit is a transmission gate from the output to a plate y, and from y a MIM
*     and a weak VCTRL switch to VSS: a small copy of a base half. So a unit adds delay that
*     VCTRL also trims, and the fine span of a band grows with the coarse code instead of
*     shrinking as the edges slow down; this is what lets the bands overlap up to code 255.
*     Off, the gate is open and y is tied to VSS by an NMOS on the complement of its CS line
*     (F1); the output then sees only the gate's junctions.
*   Code {CS2 CS1 CS0 D4..D0}: more code, more delay. The delay falls steeply with VCTRL just
*   below the point where the base switches' RC matches the edge (a cliff near 0.72 V at
*   ss_hot, lower at fast corners): bp_dac's window starts above it and is denser at its bottom.
*   Ring with bp_dac (bench ring, taps on bp_edge, CI run of c373d09, this schematic): code
*   0 / 128 / 255 at tt 153.7 / 85.53 / 58.37 MHz, ss_cold 75.75 / 43.44 / 31.02, ss_hot
*   82.87 / 46.8 / 32.3, ff_cold 261.2 / 145.2 / 99.33, ff_hot 277.3 / 152.2 / 98.82; the bands
*   leave gaps of 1.6 to 10.5 % at their boundaries (ring_overlap, signoff/pending).
* Mux (R7): the line's input is TRIG, or ~C4 when RING=1 and EN=1; EN=0 makes the ring
* impossible. Taps T1..T5 are C0..C4 through equal tap buffers (bp_vcdl_tap);
* phantom loads make every cell output see the same load: C0..C3 each carry a copy of the
* loopback inverter's input, C4 carries a copy of a cell's input.
* RING_OUT = C4 polarity, buffered for the trim logic's ring_clk.
*
* Ports: TRIG EN RING VCTRL CS0 CS1 CS2 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS

.subckt bp_vcdl TRIG EN RING VCTRL CS0 CS1 CS2 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS
* ring select: sel = RING & EN
xsel1 selb RING EN VDD VSS bp_vcdl_nand2
xsel2 sel selb VDD VSS bp_vcdl_inv
* enb: ties the base sections' plates to VSS while EN = 0 (VCTRL is then at VSS)
xenb enb EN VDD VSS bp_vcdl_inv
* coarse-trim control lines, buffered once for all ten nodes
xcs0a cs0b CS0 VDD VSS bp_vcdl_inv
xcs0b cs0t cs0b VDD VSS bp_vcdl_inv
xcs1a cs1b CS1 VDD VSS bp_vcdl_inv
xcs1b cs1t cs1b VDD VSS bp_vcdl_inv
xcs2a cs2b CS2 VDD VSS bp_vcdl_inv
xcs2b cs2t cs2b VDD VSS bp_vcdl_inv
* mux: lin = TRIG when sel=0, ~C4 (lb) when sel=1; NAND-NAND so both edges pass two gates
xm1 m1 TRIG selb VDD VSS bp_vcdl_nand2
xm2 m2 lb sel VDD VSS bp_vcdl_nand2
xm3 lin m1 m2 VDD VSS bp_vcdl_nand2
* the five cells
xc0 lin n0 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b VDD VSS bp_vcdl_cell
xc1 n0 n1 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b VDD VSS bp_vcdl_cell
xc2 n1 n2 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b VDD VSS bp_vcdl_cell
xc3 n2 n3 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b VDD VSS bp_vcdl_cell
xc4 n3 n4 VCTRL enb cs0t cs0b cs1t cs1b cs2t cs2b VDD VSS bp_vcdl_cell
* loopback from C4 only, and RING_OUT
xlb lb n4 VDD VSS bp_vcdl_inv
xro RING_OUT lb VDD VSS bp_vcdl_invx2
* phantom loads: the loopback inverter's input on C0..C3, a cell's input on C4
xph0 ph0 n0 VDD VSS bp_vcdl_inv
xph1 ph1 n1 VDD VSS bp_vcdl_inv
xph2 ph2 n2 VDD VSS bp_vcdl_inv
xph3 ph3 n3 VDD VSS bp_vcdl_inv
xph4 ph4 n4 VDD VSS bp_vcdl_cellinv
* taps
xt1 n0 T1 T1B VDD VSS bp_vcdl_tap
xt2 n1 T2 T2B VDD VSS bp_vcdl_tap
xt3 n2 T3 T3B VDD VSS bp_vcdl_tap
xt4 n3 T4 T4B VDD VSS bp_vcdl_tap
xt5 n4 T5 T5B VDD VSS bp_vcdl_tap
.ends bp_vcdl

* One delay cell: two loaded inverters.
.subckt bp_vcdl_cell in out vctrl enb c0 c0b c1 c1b c2 c2b vdd vss
xh1 in a vctrl enb c0 c0b c1 c1b c2 c2b vdd vss bp_vcdl_half
xh2 a out vctrl enb c0 c0b c1 c1b c2 c2b vdd vss bp_vcdl_half
.ends bp_vcdl_cell

* One loaded inverter: the inverter, its base section and seven coarse units.
.subckt bp_vcdl_half in out vctrl enb c0 c0b c1 c1b c2 c2b vdd vss
* inverter: 0.6u/1.5u gives equal rise and fall into the shunt load (PMOS about 2.5x weaker per um)
xp out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* base section, two halves of 4.9u x 4.9u cap_cmim (36 fF) whose switches differ about 2.3x in
* strength, so the second is seen only higher in the window (staggered):
*   a: W/L 0.3/0.13 (a 0.66u switch put the base's cliff inside the window at ss_hot)
*   b: W/L 0.3/0.3
* The switches work near threshold, where their Vth mismatch sets how much of the MIM each
* node hides, differently for the two inverters of a cell: 0.3u/0.13u switches split the
* rising and falling edges' wavelets by up to 52 MHz over 8 mismatch samples at tt. Each is
* drawn at 16 times the area for the same W/L (sigma of Vth a quarter): a 1.2u/0.52u,
* b 1.2u/1.2u.
xcba out xba cap_cmim w=4.9u l=4.9u
xsba xba vctrl vss vss sg13_lv_nmos w=1.2u l=0.52u ng=1
xcbb out xbb cap_cmim w=4.9u l=4.9u
xsbb xbb vctrl vss vss sg13_lv_nmos w=1.2u l=1.2u ng=1
* x nodes to VSS while EN = 0 (minimum NMOS: only its junction is on x while EN = 1)
xpda xba enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdb xbb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* coarse units: CS0 one, CS1 two, CS2 four
xu0 out c0 c0b vctrl enb vdd vss bp_vcdl_unit
xu1 out c1 c1b vctrl enb vdd vss bp_vcdl_unit
xu2 out c1 c1b vctrl enb vdd vss bp_vcdl_unit
xu3 out c2 c2b vctrl enb vdd vss bp_vcdl_unit
xu4 out c2 c2b vctrl enb vdd vss bp_vcdl_unit
xu5 out c2 c2b vctrl enb vdd vss bp_vcdl_unit
xu6 out c2 c2b vctrl enb vdd vss bp_vcdl_unit
.ends bp_vcdl_half

* Coarse unit: transmission gate, plate y, 3.5u x 3.5u cap_cmim (19 fF) to x, weak VCTRL switch.
* Gate 0.3u/0.3u: a few kOhm, small against the weak switch, and its junctions are all an off
* unit leaves on the output. Switch 0.3u/1u: weak, so that even in the slow bands (slow edges)
* part of the unit's MIM is hidden at the bottom of the window; with 0.3u/0.4u or 0.3u/0.5u the
* top of band 6 stayed faster than the bottom of band 7 at tt (a gap).
.subckt bp_vcdl_unit node on onb vctrl enb vdd vss
xtn node on y vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtp node onb y vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* off: y to VSS (F1)
xpd y onb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xcs y x cap_cmim w=3.5u l=3.5u
* (drawn 0.6u/2u: four times the area of 0.3u/1u for the same W/L, for matching as the base's)
xsw x vctrl vss vss sg13_lv_nmos w=0.6u l=2u ng=1
* EN = 0: x to VSS (F1)
xpx x enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bp_vcdl_unit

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
* 1u/2.4u is still a small load next to the cell's 72 fF shunt.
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

* Plain inverter, 0.5u/1.2u: control lines, loopback, phantoms.
.subckt bp_vcdl_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_vcdl_inv

* Inverter 1u/2.4u: RING_OUT drives the wire to the trim logic.
.subckt bp_vcdl_invx2 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_vcdl_invx2

* A cell's input inverter without its load: the phantom of a next cell on C4.
.subckt bp_vcdl_cellinv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends bp_vcdl_cellinv

* NAND2 0.8u/1.2u (series NMOS doubled).
.subckt bp_vcdl_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a n vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_vcdl_nand2
