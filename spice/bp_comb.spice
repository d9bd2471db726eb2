* bp_comb: the push-pull pulse combiner.
* Four branches on the drain node OUTD (held at VDD/2 by bp_bias), in the wavelet's order:
*   MP1 (P1B) +0.26   pMOS from VDD, rppd 280 ohm
*   MN2 (P2)  -1      nMOS to VSS,  rppd 30 ohm
*   MP3 (P3B) +1      pMOS from VDD, rppd 30 ohm
*   MN4 (P4)  -0.26   nMOS to VSS,  rppd 280 ohm
* Each branch is a MOS switch at the rail in series with rppd toward OUTD; the MOS is sized to
* at most about 20 % of its branch (R10), so the weights are set by the resistor ratio and the
* swing moves with rppd and VDD rather than with the MOS corner. A branch of about 38 ohm into
* 50 ohm (through 40 pF) from the 0.6 V half-supply gives about 0.35 V peak: 0.70 V peak to
* peak. Weights: (R_main + 47.6)/(R_weak + 47.6) = 0.26.
* Weak buffers (NAND or NOR, then a sized inverter) drive each output gate with 150 to 250 ps
* edges, which rounds the elementary pulses.
* Enable (R1): the output devices switch only while EN=1, MUTE=0 and RING has been low for at
* least 10 ns: RING is delayed by rppd 20 kOhm into a 1.1 pF cap_cmim (tau 22 ns, about 15 ns to
* the inverter's threshold at typical); ON = EN & ~MUTE & ~RING & ~RING_delayed. RING rising
* turns the branches off at once; RING falling turns them on only after the delay. A branch
* gate is held off (nMOS gate low, pMOS gate high) whenever ON is low, so turning off cannot
* make a pulse.
*
* Ports: P1B P2 P3B P4 EN MUTE RING OUTD VDD VSS

.subckt bp_comb P1B P2 P3B P4 EN MUTE RING OUTD VDD VSS
* --- ring hold-off and enable ---
xrd RING rc VSS rppd w=0.5u l=38u b=0 m=1
xcd rc VSS cap_cmim w=27u l=27u
xi1 rcb rc VDD VSS bp_comb_inv
xi2 rd rcb VDD VSS bp_comb_inv
xno x RING rd MUTE VDD VSS bp_comb_nor3
xna onb x EN VDD VSS bp_comb_nand2
xon on onb VDD VSS bp_comb_inv
* --- gating: nMOS branches take P & ON, pMOS branches take P1B | ~ON ---
xg1 h1 P1B onb VDD VSS bp_comb_nor2
xg2 h2 P2 on VDD VSS bp_comb_nand2
xg3 h3 P3B onb VDD VSS bp_comb_nor2
xg4 h4 P4 on VDD VSS bp_comb_nand2
* --- weak buffers: sized for 150 to 250 ps edges into each output gate ---
* g1 = ~h1 (low while P1B active): small pMOS gate (90u), 3u/7u inverter
xw1p g1 h1 VDD VDD sg13_lv_pmos w=7u l=0.13u ng=2
xw1n g1 h1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
* g2 = ~h2 (high while P2 active): 140u nMOS gate, 5u/12u inverter
xw2p g2 h2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2
xw2n g2 h2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
* g3: 360u pMOS gate, 12u/28u inverter
xw3p g3 h3 VDD VDD sg13_lv_pmos w=28u l=0.13u ng=4
xw3n g3 h3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
* g4: 36u nMOS gate, 1.5u/3.5u inverter
xw4p g4 h4 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1
xw4n g4 h4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* --- output branches ---
* MP1 +0.26: 90u pMOS (about 26 ohm at typical, under 20 % of 280 ohm + its share)
xmp1 d1 g1 VDD VDD sg13_lv_pmos w=90u l=0.13u ng=18
xr1 d1 OUTD VSS rppd w=2u l=2.1u b=0 m=1
* MN2 -1: 140u nMOS (about 6.7 ohm), rppd 20u wide: 30 ohm
xr2 OUTD d2 VSS rppd w=20u l=2.1u b=0 m=1
xmn2 d2 g2 VSS VSS sg13_lv_nmos w=140u l=0.13u ng=28
* MP3 +1: 360u pMOS (about 7 ohm)
xmp3 d3 g3 VDD VDD sg13_lv_pmos w=360u l=0.13u ng=72
xr3 d3 OUTD VSS rppd w=20u l=2.1u b=0 m=1
* MN4 -0.26: 36u nMOS
xr4 OUTD d4 VSS rppd w=2u l=2.1u b=0 m=1
xmn4 d4 g4 VSS VSS sg13_lv_nmos w=36u l=0.13u ng=8
.ends bp_comb

.subckt bp_comb_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_comb_inv

.subckt bp_comb_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xna y a n vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xnb n b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends bp_comb_nand2

.subckt bp_comb_nor2 y a b vdd vss
xpa n a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpb y b n vdd sg13_lv_pmos w=3u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends bp_comb_nor2

.subckt bp_comb_nor3 y a b c vdd vss
xpa n1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpb n2 b n1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpc y c n2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_comb_nor3
