* bp_vcdl: the voltage-controlled delay line, its ring-mode mux and its taps (bospulse core).
*
* Five equal cells C0..C4. A cell is an inverter pair; BOTH inverter outputs carry the same
* shunt load, so a rising and a falling edge of the line see the same delay (one loaded rise
* and one loaded fall per cell either way). A shunt load is
*   - a base section: output - cap_cmim - x - NMOS(gate VCTRL) - VSS. The switched node x has a
*     DC path to VSS through the NMOS, so after every edge it returns to 0 V within the window's
*     RC (<< 4 ns) and the delay does not depend on how long the line idled (design review R5).
*     VCTRL (fine trim, from bp_dac) sets how much of the MIM the edge sees.
*   - three coarse units (one on CS0, two on CS1: binary weights by repeated instances), each a
*     transmission gate in series with a cap_cmim to VSS. A unit switched on is a plain 16 fF
*     load (the gate passes both rails, so its plate follows the output and keeps no memory); a
*     unit switched off leaves only the gate's junctions on the node. The coarse step is smaller
*     than the fine span of the base section in every band, so the bands overlap and an MSB-first
*     search over {CS, D} is valid (R3).
* Mux (R7): the line's input is TRIG, or ~C4 when RING=1 and EN=1; EN=0 makes the ring
* impossible. Taps T1..T5 are C0..C4 through equal tap buffers (complement first, true second);
* phantom loads make every cell output see the same load: C0..C3 each carry a copy of the
* loopback inverter's input, C4 carries a copy of a cell's input.
* RING_OUT = C4 polarity, buffered for the trim logic's ring_clk.
*
* Ports: TRIG EN RING VCTRL CS0 CS1 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS

.subckt bp_vcdl TRIG EN RING VCTRL CS0 CS1 T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B RING_OUT VDD VSS
* ring select: sel = RING & EN
xsel1 selb RING EN VDD VSS bp_vcdl_nand2
xsel2 sel selb VDD VSS bp_vcdl_inv
* coarse-trim control lines, buffered once for all ten nodes
xcs0a cs0b CS0 VDD VSS bp_vcdl_inv
xcs0b cs0t cs0b VDD VSS bp_vcdl_inv
xcs1a cs1b CS1 VDD VSS bp_vcdl_inv
xcs1b cs1t cs1b VDD VSS bp_vcdl_inv
* mux: lin = TRIG when sel=0, ~C4 (lb) when sel=1; NAND-NAND so both edges pass two gates
xm1 m1 TRIG selb VDD VSS bp_vcdl_nand2
xm2 m2 lb sel VDD VSS bp_vcdl_nand2
xm3 lin m1 m2 VDD VSS bp_vcdl_nand2
* the five cells
xc0 lin n0 VCTRL cs0t cs0b cs1t cs1b VDD VSS bp_vcdl_cell
xc1 n0 n1 VCTRL cs0t cs0b cs1t cs1b VDD VSS bp_vcdl_cell
xc2 n1 n2 VCTRL cs0t cs0b cs1t cs1b VDD VSS bp_vcdl_cell
xc3 n2 n3 VCTRL cs0t cs0b cs1t cs1b VDD VSS bp_vcdl_cell
xc4 n3 n4 VCTRL cs0t cs0b cs1t cs1b VDD VSS bp_vcdl_cell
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
.subckt bp_vcdl_cell in out vctrl c0 c0b c1 c1b vdd vss
xh1 in a vctrl c0 c0b c1 c1b vdd vss bp_vcdl_half
xh2 a out vctrl c0 c0b c1 c1b vdd vss bp_vcdl_half
.ends bp_vcdl_cell

* One loaded inverter: the inverter, its base section and three coarse units.
.subckt bp_vcdl_half in out vctrl c0 c0b c1 c1b vdd vss
* inverter: 0.6u/1.5u gives equal rise and fall into the shunt load (PMOS about 2.5x weaker per um)
xp out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* base section, split in two halves whose switches turn on at different VCTRL (staggered), so
* that the delay moves over the whole DAC window (0.70 to 1.0 V) instead of a 0.15 V part of it;
* both switched nodes have the DC path of R5:
*   a: 4.9u x 4.9u cap_cmim (36 fF), 0.66u/0.13u NMOS: its RC passes the edge time near 0.75 V
*   b: 4.9u x 4.9u cap_cmim (36 fF), 0.3u/0.4u NMOS (about a seventh of a): near 0.9 V
xcba out xba cap_cmim w=4.9u l=4.9u
xsba xba vctrl vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1
xcbb out xbb cap_cmim w=4.9u l=4.9u
xsbb xbb vctrl vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
* coarse units: CS0 one, CS1 two (binary weight by repetition)
xu0 out c0 c0b vdd vss bp_vcdl_unit
xu1 out c1 c1b vdd vss bp_vcdl_unit
xu2 out c1 c1b vdd vss bp_vcdl_unit
.ends bp_vcdl_half

* Coarse unit: a transmission gate and a 3.3u x 3.3u cap_cmim (16 fF) to VSS. The gate (1u/2u,
* a few hundred ohms) is small against the cell's inverter, so an enabled unit loads the node
* with nearly all of its 16 fF.
.subckt bp_vcdl_unit node on onb vdd vss
xtn node on y vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp node onb y vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcu y vss cap_cmim w=3.3u l=3.3u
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
