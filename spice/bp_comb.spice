* bp_comb: the push-pull pulse combiner.
* Four branches on the drain node OUTD (held at VDD/2 by bp_bias), in the wavelet's order:
*   MP1 (P1B) +0.26   pMOS from VDD, two halves of rppd 412 ohm
*   MN2 (P2)  -1      nMOS to VSS,  two halves of rppd 46 ohm
*   MP3 (P3B) +1      pMOS from VDD, two halves of rppd 68 ohm
*   MN4 (P4)  -0.26   nMOS to VSS,  two halves of rppd 452 ohm
* Each branch is a MOS switch at the rail in series with rppd toward OUTD. The weak branches use
* the same MOS as the main branch of their polarity (pMOS 2 x 180u, nMOS 2 x 70u), so each pair has the
* same gate load and the same driver chain (design review F5): the +0.26 and +1 lobes, and the
* -1 and -0.26 lobes, switch through identical chains. The MOS is at most about 20 % of a main
* branch at tt (R10: nMOS half 9.9 ohm against 46, pMOS half 11.9 against 68, each alone at
* VDD/2; 24 % and 19 % at ss_hot) and about 3 % of a weak one, so the weights are set by the
* rppd values (contacts
* included: rppd = rsh l / w plus two heads of 35 ohm um / w) and the swing moves with rppd and
* VDD rather than with the MOS corner. Weights: (R_main + 47.6)/(R_weak + 47.6) with 47.6 ohm
* = 50 ohm port || 1 kOhm bias. The sizes below are set by lobe AREA at PORT (tools/wavelet.py
* tt 41: 0.26 / 1 / 0.97 / 0.25), not by this formula alone: the DC block takes area from the
* second lobe, so MN2 is stronger than MP3.
* Driver chains: the P line enters a NOR2 (pMOS branches, with ~ON) or a NAND2 (nMOS branches,
* with ON) of the same input capacitance (4.4 um of gate on every P line), then two inverters
* and a weak inverter whose slow edges (150 to 250 ps) round each lobe (F6).
* Enable: the output devices switch only while
*   - EN has been high for the hold-off: EN is delayed by rppd 50 kOhm into a 2.2 pF cap_cmim
*     (RC about 110 ns, about 75 ns to the inverter's threshold at tt), so VCTRL (settled to
*     1/2 LSB within 50 ns) and OUTD have settled before the first wavelet (F10). An nMOS empties
*     the cap while EN is low, so every wake waits the whole hold-off;
*   - MUTE = 0;
*   - RING has been low for at least 10 ns: RING is delayed by rppd 20 kOhm into a 1.1 pF
*     cap_cmim (tau 22 ns, about 15 ns to the inverter's threshold at tt) (R1).
* ON = EN & EN_delayed & ~MUTE & ~RING & ~RING_delayed, taking effect between wavelets only
* (no runt when a hold-off ends mid-wavelet). EN falling or RING rising turns the branches off
* at once; EN or RING only turn them on after their delay. A branch gate is held off
* (nMOS gate low, pMOS gate high) whenever ON is low, so turning off cannot make a pulse.
*
* Ports: P1B P2 P3B P4 EN MUTE RING TRIG OUTD VDD VSS

.subckt bp_comb P1B P2 P3B P4 EN MUTE RING TRIG OUTD VDD VSS
* --- ring hold-off ---
xrd RING rc VSS rppd w=0.5u l=38u b=0 m=1
xcd rc VSS cap_cmim w=27u l=27u
xi1 rcb rc VDD VSS bp_comb_inv
xi2 rd rcb VDD VSS bp_comb_inv
* --- enable hold-off: 0.5u x 96u rppd (50 kOhm), 38.3u x 38.3u cap_cmim (2.2 pF) ---
xre EN ec VSS rppd w=0.5u l=96u b=0 m=1
xce ec VSS cap_cmim w=38.3u l=38.3u
xenb enb EN VDD VSS bp_comb_inv
* discharge while EN = 0 (1u: empties 2.2 pF in a few ns; off while EN = 1)
xde ec enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xi3 ecb ec VDD VSS bp_comb_inv
xi4 ed ecb VDD VSS bp_comb_inv
* --- ON ---
* raw enable: onr = EN & EN_delayed & ~MUTE & ~RING & ~RING_delayed
xno x RING rd MUTE VDD VSS bp_comb_nor3
xna onrb x EN ed VDD VSS bp_comb_nand3
xnr onr onrb VDD VSS bp_comb_inv
* A hold-off that ends while a wavelet is in flight would cut a runt out of it. So onr takes
* effect only while no lobe is active: q = SR latch, set by onr & idle & quiet (below), reset by
* ~onr (at once); ON = onr & q. idle = P1B & ~P2 & P3B & ~P4, each P line loaded by one small
* inverter.
xq1 q1 P1B VDD VSS bp_comb_inv
xq2 q2 P2 VDD VSS bp_comb_inv
xq3 q3 P3B VDD VSS bp_comb_inv
xq4 q4 P4 VDD VSS bp_comb_inv
xi13 n13 q1 q3 VDD VSS bp_comb_nor2
xid idleb n13 q2 q4 VDD VSS bp_comb_nand3
xsi idle idleb VDD VSS bp_comb_inv
* The latch is set only while no wavelet is under way or on its way:
*   - idle has lasted about 0.7 ns: at the boundary of two lobes the next P line moves a few ps
*     after this one (252.178 / 252.181 ns at ss_hot), a glitch of idle. rppd 0.5u x 19u (about
*     10 kOhm) into an 8.2u cap_cmim (about 100 fF), two inverters;
*   - TRIG has not moved for about 3 ns (quiet): a wavelet reaches the P lines 1.4 ns after its
*     TRIG edge at ss_hot (lin, cell C0, tap, XOR, buffer), and a hold-off that ended in that
*     time set the latch while lobe 1 was already on its way: ON rose 0.57 ns into lobe 1 and cut
*     it (the wake at ss_hot: first wavelet at 448.7 MHz, full Vpp; docs/design-notes.md 41).
*     rppd 0.5u x 38u (20 kOhm) into a 12u cap_cmim (about 220 fF): tau 4.3 ns, about 3 ns to the
*     inverter's threshold, far more than the 1.4 ns and far less than the 10 ns between edges
*     of a 100 MHz burst. quiet = TRIG & trd | ~TRIG & ~trd.
xrid idle idr VSS rppd w=0.5u l=19u b=0 m=1
xcid idr VSS cap_cmim w=8.2u l=8.2u
xid1 idrb idr VDD VSS bp_comb_inv
xid2 idld idrb VDD VSS bp_comb_inv
xrt TRIG trc VSS rppd w=0.5u l=38u b=0 m=1
xct trc VSS cap_cmim w=12u l=12u
xt1 trcb trc VDD VSS bp_comb_inv
xt2 trd trcb VDD VSS bp_comb_inv
xt3 trigb TRIG VDD VSS bp_comb_inv
xt4 tqa TRIG trd VDD VSS bp_comb_nand2
xt5 tqb trigb trcb VDD VSS bp_comb_nand2
xt6 quiet tqa tqb VDD VSS bp_comb_nand2
xsa sab idle idld quiet VDD VSS bp_comb_nand3
xsb sa sab VDD VSS bp_comb_inv
xss setb onr sa VDD VSS bp_comb_nand2
xsr set setb VDD VSS bp_comb_inv
xl1 q onrb qb VDD VSS bp_comb_nor2
xl2 qb set q VDD VSS bp_comb_nor2
xna2 onb onr q VDD VSS bp_comb_nand2
xon on onb VDD VSS bp_comb_invx4
* --- pMOS chains: g = P1B | ~ON (low while the lobe is active); two gates a, b ---
xc1 P1B onb g1a g1b VDD VSS bp_comb_pchain
xc3 P3B onb g3a g3b VDD VSS bp_comb_pchain
* --- nMOS chains: g = P & ON (high while the lobe is active) ---
xc2 P2 on g2a g2b VDD VSS bp_comb_nchain
xc4 P4 on g4a g4b VDD VSS bp_comb_nchain
* --- output branches: each is two equal halves, half b switching a step Delta after half a ---
* The current of a lobe then rises and falls in two steps; two equal steps Delta apart weight
* the spectrum by |cos(pi f Delta)|: with Delta = 250 ps, -0.7 dB at 500 MHz and -12 dB near
* 1.7 GHz, where flat-topped lobes with 100 ps current edges put the spectrum over the -18 dBr
* mask (F6). Delta at tt is about 210 ps on the lobe's leading edge and 290 ps on its trailing
* one (gate crossings, tools/wavelet.py tt 42), 135 / 205 ps at ff_cold, 337 / 438 at ss_hot.
* MP1 +0.26: 2 x (180u pMOS, rppd 2u x 2.9u: 376 + 35 = 411 ohm)
xmp1a d1a g1a VDD VDD sg13_lv_pmos w=180u l=0.13u ng=36
xr1a d1a OUTD VSS rppd w=2u l=2.9u b=0 m=1
xmp1b d1b g1b VDD VDD sg13_lv_pmos w=180u l=0.13u ng=36
xr1b d1b OUTD VSS rppd w=2u l=2.9u b=0 m=1
* MN2 -1: 2 x (70u nMOS, about 10 ohm, rppd 13.4u x 2.1u: 40.7 + 5.2 = 46 ohm)
xr2a OUTD d2a VSS rppd w=13.4u l=2.1u b=0 m=1
xmn2a d2a g2a VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14
xr2b OUTD d2b VSS rppd w=13.4u l=2.1u b=0 m=1
xmn2b d2b g2b VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14
* MP3 +1: 2 x (180u pMOS, about 12 ohm, rppd 9u x 2.1u: 60.7 + 7.8 = 68.5 ohm)
xmp3a d3a g3a VDD VDD sg13_lv_pmos w=180u l=0.13u ng=36
xr3a d3a OUTD VSS rppd w=9u l=2.1u b=0 m=1
xmp3b d3b g3b VDD VDD sg13_lv_pmos w=180u l=0.13u ng=36
xr3b d3b OUTD VSS rppd w=9u l=2.1u b=0 m=1
* MN4 -0.26: 2 x (70u nMOS, rppd 2u x 3.22u: 417 + 35 = 452 ohm)
xr4a OUTD d4a VSS rppd w=2u l=3.22u b=0 m=1
xmn4a d4a g4a VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14
xr4b OUTD d4b VSS rppd w=2u l=3.22u b=0 m=1
xmn4b d4b g4b VSS VSS sg13_lv_nmos w=70u l=0.13u ng=14
.ends bp_comb

* pMOS branch chain: NOR2 (P, ~ON) -> inverter -> inverter h2 -> weak inverter -> gate a;
* h2 -> step delay bp_comb_dly -> weak inverter -> gate b. Fan-out about 2.5 a
* stage up to the weak inverters, which drive 180u of pMOS gate each with 300 ps edges.
.subckt bp_comb_pchain p onb ga gb vdd vss
xpa n p vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1
xpb h onb n vdd sg13_lv_pmos w=3.6u l=0.13u ng=1
xna h p vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xnb h onb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xp1 h1 h vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1
xn1 h1 h vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xp2 h2 h1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xn2 h2 h1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xd h2 h4 vdd vss bp_comb_dly
xpwa ga h2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xnwa ga h2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpwb gb h4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xnwb gb h4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
.ends bp_comb_pchain

* nMOS branch chain: NAND2 (P, ON) -> inverter -> inverter h2 -> weak inverter -> gate a;
* h2 -> the same delay -> weak inverter -> gate b.
.subckt bp_comb_nchain p on ga gb vdd vss
xpa h p vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpb h on vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xna h p m vss sg13_lv_nmos w=2u l=0.13u ng=1
xnb m on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp1 h1 h vdd vdd sg13_lv_pmos w=2.9u l=0.13u ng=1
xn1 h1 h vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xp2 h2 h1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xn2 h2 h1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xd h2 h4 vdd vss bp_comb_dly
xpwa ga h2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnwa ga h2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpwb gb h4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnwb gb h4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_comb_nchain

* Step delay: a 0.6u long inverter, then one sized as h2's driver so that gate b's edge has the
* shape of gate a's. Its two edges differ (about 210 and 290 ps at tt); a symmetric one (0.7u,
* pMOS 2.3u) and an rppd/cap_cmim one both did worse (docs/design-notes.md, 32).
.subckt bp_comb_dly a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=1.5u l=0.6u ng=1
xn1 m a vss vss sg13_lv_nmos w=0.5u l=0.6u ng=1
xp2 y m vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bp_comb_dly

.subckt bp_comb_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_comb_inv

* ON drives four gate inputs and a wire
.subckt bp_comb_invx4 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bp_comb_invx4

.subckt bp_comb_nand3 y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpc y c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xna y a n1 vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xnb n1 b n2 vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xnc n2 c vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1
.ends bp_comb_nand3

.subckt bp_comb_nor3 y a b c vdd vss
xpa n1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpb n2 b n1 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xpc y c n2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_comb_nor3

.subckt bp_comb_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xna y a n vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bp_comb_nand2

.subckt bp_comb_nor2 y a b vdd vss
xpa n a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpb y b n vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_comb_nor2
