* bp_edge: the edge combiner. Four gates of one type turn each adjacent tap pair into one
* elementary pulse of width tau (one cell delay):
*   P1B = XNOR(T1,T2)  active low  -> pMOS branch +0.26
*   P2  = XOR (T2,T3)  active high -> nMOS branch -1
*   P3B = XNOR(T3,T4)  active low  -> pMOS branch +1
*   P4  = XOR (T4,T5)  active high -> nMOS branch -0.26
* One gate, bp_edge_xor, serves all four: an XNOR is the same XOR with the second input's true
* and complement swapped. The gate is symmetric in its two inputs and in true/complement: every
* series stack is built twice at half width, once in each order (A over B and B over A; true
* over complement and complement over true), so a pulse starts and ends through devices in the
* same stack positions whichever input moves and whichever way (design review F4). The taps'
* true and complement arrive together (bp_vcdl_tap's phase splitter), so the gate switches on
* the input pair that moved, not on whichever of the two came first.
* Each gate drives the same buffer into the same load (bp_comb's gating: equal input on P1B..P4).
* Phantom gates: T2..T4 drive two gates each; T1 and T5 drive one real gate and one phantom,
* in the other input position, so every tap and its complement see the same load.
*
* Ports: T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B P1B P2 P3B P4 VDD VSS

.subckt bp_edge T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B P1B P2 P3B P4 VDD VSS
xg1 T1 T1B T2B T2 x1 VDD VSS bp_edge_xor
xg2 T2 T2B T3 T3B x2 VDD VSS bp_edge_xor
xg3 T3 T3B T4B T4 x3 VDD VSS bp_edge_xor
xg4 T4 T4B T5 T5B x4 VDD VSS bp_edge_xor
xb1 x1 P1B VDD VSS bp_edge_buf
xb2 x2 P2 VDD VSS bp_edge_buf
xb3 x3 P3B VDD VSS bp_edge_buf
xb4 x4 P4 VDD VSS bp_edge_buf
* phantoms: T1 in the B position, T5 in the A position, the other input held
xd1 VSS VDD T1 T1B d1 VDD VSS bp_edge_xor
xd5 T5 T5B VSS VDD d5 VDD VSS bp_edge_xor
* phantom outputs carry a buffer's input, as the real ones do
xdb1 d1 d1o VDD VSS bp_edge_buf
xdb5 d5 d5o VDD VSS bp_edge_buf
* Complement taps held back: in the whole circuit each tap's complement crossed VDD/2 about 10 ps
* before its true (t - tb +7 to +13 ps at tt, +3 to +13 at ff_hot, +7 to +17 at ss_hot, both
* edges), and an XOR lobe is timed by the complement at one end and the true at the other, so
* the XNOR lobes came out 40 to 60 ps longer than the XOR ones on a falling edge and about as
* long on a rising one: net area -3.0 / +5.1 % at ss_hot (docs/design-notes.md 42). About
* 8.3 fF on each complement (MIM 2.3u x 2.3u: 1.5 fF/um2 and 0.04 fF/um of edge) evens the two:
* +8 fF left t - tb at 0 to 8 ps at tt, +14 fF turned the split round (scratch decks of the
* whole circuit at the trimmed code, both edges, at tt, ss_hot and ff_hot; not kept).
xk1 T1B VSS cap_cmim w=2.3u l=2.3u
xk2 T2B VSS cap_cmim w=2.3u l=2.3u
xk3 T3B VSS cap_cmim w=2.3u l=2.3u
xk4 T4B VSS cap_cmim w=2.3u l=2.3u
xk5 T5B VSS cap_cmim w=2.3u l=2.3u
.ends bp_edge

* XOR from true and complement inputs, y = A ^ B.
* pull-down when A = B: (A.B) | (A'.B'); pull-up when A != B: (A'|B') in series with (A|B).
* Each nMOS stack is two parallel half stacks in opposite orders; the pMOS series pair is two
* parallel copies in opposite orders (inner nodes kept apart: merged, they would make a sneak
* path). 1u nMOS and 2u pMOS per device (each path is two copies in parallel, as a 2u/4u
* gate): about equal rise and fall into the buffer, twice the old gate's area (F7).
.subckt bp_edge_xor a ab b bb y vdd vss
* A.B, both orders
xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 y b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 n2 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* A'.B', both orders
xn5 y ab n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 n3 bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn7 y bb n4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn8 n4 ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* (A'|B') at the rail, (A|B) at the output
xp1 p1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 p1 b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3 y ab p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4 y bb p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* (A|B) at the rail, (A'|B') at the output
xp5 p2 ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp6 p2 bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp7 y a p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp8 y b p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bp_edge_xor

* Output buffer: two inverters, 1u/2.4u then 2u/4.8u, into bp_comb's gating input (the same
* gate on every P line) and the wire between the blocks.
.subckt bp_edge_buf a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 y m vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bp_edge_buf
