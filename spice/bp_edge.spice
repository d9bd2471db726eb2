* bp_edge: the edge combiner. Four XOR-type gates turn each adjacent tap pair into one
* elementary pulse of width tau (one cell delay):
*   P1B = XNOR(T1,T2)  active low  -> pMOS branch +0.26
*   P2  = XOR (T2,T3)  active high -> nMOS branch -1
*   P3B = XNOR(T3,T4)  active low  -> pMOS branch +1
*   P4  = XOR (T4,T5)  active high -> nMOS branch -0.26
* XOR and XNOR are the same complementary gate on true and complement taps (only the
* complement inputs swap), so all four have one structure and one delay; each is symmetric
* in its two inputs, and is followed by the same two-inverter buffer. Either trigger edge
* (rising or falling taps) gives the same pulse.
* Phantom gates: T2..T4 drive two gates each; T1 and T5 drive one real gate and one phantom,
* in the other input position, so every tap sees the same load.
*
* Ports: T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B P1B P2 P3B P4 VDD VSS

.subckt bp_edge T1 T2 T3 T4 T5 T1B T2B T3B T4B T5B P1B P2 P3B P4 VDD VSS
xg1 T1 T1B T2 T2B x1 VDD VSS bp_edge_xnor
xg2 T2 T2B T3 T3B x2 VDD VSS bp_edge_xor
xg3 T3 T3B T4 T4B x3 VDD VSS bp_edge_xnor
xg4 T4 T4B T5 T5B x4 VDD VSS bp_edge_xor
xb1 x1 P1B VDD VSS bp_edge_buf
xb2 x2 P2 VDD VSS bp_edge_buf
xb3 x3 P3B VDD VSS bp_edge_buf
xb4 x4 P4 VDD VSS bp_edge_buf
* phantoms: T1 in the B position, T5 in the A position, the other input held low
xd1 VSS VDD T1 T1B d1 VDD VSS bp_edge_xor
xd5 T5 T5B VSS VDD d5 VDD VSS bp_edge_xor
.ends bp_edge

* XOR from true and complement inputs, 8 transistors.
* pull-down when A=B: (A.B) | (A'.B'); pull-up when A!=B: (A'|B') series (A|B), as pMOS.
* 1u nMOS and 2u pMOS in stacks of two: about equal rise and fall into the buffer.
.subckt bp_edge_xor a ab b bb y vdd vss
xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 y ab n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 n2 bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 p a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 p b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3 y ab p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4 y bb p vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bp_edge_xor

* XNOR: the same gate with the complement inputs of B swapped in.
* pull-down when A!=B: (A.B') | (A'.B); pull-up when A=B: (A'|B) series (A|B').
.subckt bp_edge_xnor a ab b bb y vdd vss
xn1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn2 n1 bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 y ab n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 n2 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 p a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp2 p bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp3 y ab p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xp4 y b p vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bp_edge_xnor

* Output buffer: two inverters, 0.6u/1.5u then 1.2u/3u, to drive bp_comb's gate inputs and
* the wire between the blocks.
.subckt bp_edge_buf a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xn1 m a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp2 y m vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn2 y m vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends bp_edge_buf
