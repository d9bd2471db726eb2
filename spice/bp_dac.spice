* bp_dac: 5-bit fine-trim DAC of bospulse (hand-written)
*
* An rppd string from VREF to a diode-connected replica of the delay line's fine switch; the
* string's enable switch (pMOS) at the VREF end. A static 1-of-32 decoder of D[4:0] closes ONE
* pMOS switch, between its tap and VCTRL (no tree of series switches, R8). No buffer amplifier:
* VCTRL settles through the tap resistance and one switch into the line's ten switch gates.
*
* The decoder is a 4 x 8 array (docs/design-notes.md 144): four column lines from D1 D0 (a<i>
* and its complement ab<i>), eight row lines from D4 D3 D2 (h<j>). Tap k = 4j + i has one
* three-device gate, a NAND of h<j> and a<i> whose nMOS stack's lower device is the column
* line's own driver: two pull-ups (gates h<j> and a<i>) and one nMOS from the gate node to ab<i>
* (gate h<j>). Its output g<k> is low only at the selected tap, and full swing in every state
* (with h<j> high and a<i> low, both ends of the nMOS are high). Four devices a tap, switch
* included, against eight for a NAND2, an inverter and a transmission gate: the decoder is
* static in every deck after EN, yet each of its devices costs a whole-circuit deck as much
* time as a switching one (docs/design-notes.md 129).
*
* The window follows the switch's threshold (design review G2, G5): tap 0 is the gate of the
* replica xrep (0.5u, the fine switch's length; the switch is 1.2u) carrying the string current,
* so at D = 0 each fine switch of bp_vcdl carries about 2.4 times the string current in saturation,
* whatever the corner: that current empties the switch's plate within one ring half period
* after an edge (no idle history). The taps above add I x R of the string: the overdrive grows
* to the top of the window, which sits near VREF (the EN switch and the top section's drop).
*   string current (VREF - Vgs(xrep)) / 13.5 kOhm: about 30 uA at tt (limit 40 uA)
*   steps finer at the bottom, where the delay falls fastest with VCTRL (F3):
*     codes  1..6:  1 unit each
*     codes  7..14: 2 units
*     codes 15..31: 3 units    (73 units, 12.0 kOhm, from tap 0 to tap 31)
*   top section: 9 units (1.48 kOhm) from the EN switch to tap 31, so that tap 31 stays below
*   VREF by about 45 mV
* Unit bp_dac_u: rppd w=2u l=1u, 164 Ohm tt (178 ss_cold, 151 ff_hot).
*
* Ports: VREF EN D0 D1 D2 D3 D4 VCTRL VDD VSS (D0 the LSB). D = 0: tap 0, VCTRL lowest (fastest
* ring); D = 31: tap 31, highest. EN = 0: string open at the VREF end (the replica then empties
* it), VCTRL pulled to VSS; the decoder keeps the code's switch closed (its tap falls with the
* string, so no current flows through it); only leakage flows.
.subckt bp_dac VREF EN D0 D1 D2 D3 D4 VCTRL VDD VSS
* enable: enb drives the EN switch and the VCTRL pull-down
xen1 enb EN VDD VSS bp_dac_inv
* EN switch at the VREF end, w=16u ng=4: about 0.2 kOhm on (Vsg = VREF), a 6 mV drop at 30 uA;
* in power-down its gate is at VDD, above VREF, and VREF draws only junction leakage
xmen ttop enb VREF VDD sg13_lv_pmos w=16u l=0.13u ng=4
* VCTRL pull-down, on in power-down: empties the line's gates in a few ns; off, its leakage across
* the tap resistance moves VCTRL by well under 1 mV
xmpd VCTRL enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* replica of the fine switch (bp_vcdl_half xsf, 1.2u/0.13u): 0.5u, diode-connected
xrep t0 t0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
*
* top section, EN switch to tap 31
xrt1 ttop tp1 VSS bp_dac_u
xrt2 tp1 tp2 VSS bp_dac_u
xrt3 tp2 tp3 VSS bp_dac_u
xrt4 tp3 tp4 VSS bp_dac_u
xrt5 tp4 tp5 VSS bp_dac_u
xrt6 tp5 tp6 VSS bp_dac_u
xrt7 tp6 tp7 VSS bp_dac_u
xrt8 tp7 tp8 VSS bp_dac_u
xrt9 tp8 t31 VSS bp_dac_u
* string, top down: tap k sits steps(k) units above tap k-1
xr31a t31 t31_1 VSS bp_dac_u
xr31b t31_1 t31_2 VSS bp_dac_u
xr31c t31_2 t30 VSS bp_dac_u
xr30a t30 t30_1 VSS bp_dac_u
xr30b t30_1 t30_2 VSS bp_dac_u
xr30c t30_2 t29 VSS bp_dac_u
xr29a t29 t29_1 VSS bp_dac_u
xr29b t29_1 t29_2 VSS bp_dac_u
xr29c t29_2 t28 VSS bp_dac_u
xr28a t28 t28_1 VSS bp_dac_u
xr28b t28_1 t28_2 VSS bp_dac_u
xr28c t28_2 t27 VSS bp_dac_u
xr27a t27 t27_1 VSS bp_dac_u
xr27b t27_1 t27_2 VSS bp_dac_u
xr27c t27_2 t26 VSS bp_dac_u
xr26a t26 t26_1 VSS bp_dac_u
xr26b t26_1 t26_2 VSS bp_dac_u
xr26c t26_2 t25 VSS bp_dac_u
xr25a t25 t25_1 VSS bp_dac_u
xr25b t25_1 t25_2 VSS bp_dac_u
xr25c t25_2 t24 VSS bp_dac_u
xr24a t24 t24_1 VSS bp_dac_u
xr24b t24_1 t24_2 VSS bp_dac_u
xr24c t24_2 t23 VSS bp_dac_u
xr23a t23 t23_1 VSS bp_dac_u
xr23b t23_1 t23_2 VSS bp_dac_u
xr23c t23_2 t22 VSS bp_dac_u
xr22a t22 t22_1 VSS bp_dac_u
xr22b t22_1 t22_2 VSS bp_dac_u
xr22c t22_2 t21 VSS bp_dac_u
xr21a t21 t21_1 VSS bp_dac_u
xr21b t21_1 t21_2 VSS bp_dac_u
xr21c t21_2 t20 VSS bp_dac_u
xr20a t20 t20_1 VSS bp_dac_u
xr20b t20_1 t20_2 VSS bp_dac_u
xr20c t20_2 t19 VSS bp_dac_u
xr19a t19 t19_1 VSS bp_dac_u
xr19b t19_1 t19_2 VSS bp_dac_u
xr19c t19_2 t18 VSS bp_dac_u
xr18a t18 t18_1 VSS bp_dac_u
xr18b t18_1 t18_2 VSS bp_dac_u
xr18c t18_2 t17 VSS bp_dac_u
xr17a t17 t17_1 VSS bp_dac_u
xr17b t17_1 t17_2 VSS bp_dac_u
xr17c t17_2 t16 VSS bp_dac_u
xr16a t16 t16_1 VSS bp_dac_u
xr16b t16_1 t16_2 VSS bp_dac_u
xr16c t16_2 t15 VSS bp_dac_u
xr15a t15 t15_1 VSS bp_dac_u
xr15b t15_1 t15_2 VSS bp_dac_u
xr15c t15_2 t14 VSS bp_dac_u
xr14a t14 t14_1 VSS bp_dac_u
xr14b t14_1 t13 VSS bp_dac_u
xr13a t13 t13_1 VSS bp_dac_u
xr13b t13_1 t12 VSS bp_dac_u
xr12a t12 t12_1 VSS bp_dac_u
xr12b t12_1 t11 VSS bp_dac_u
xr11a t11 t11_1 VSS bp_dac_u
xr11b t11_1 t10 VSS bp_dac_u
xr10a t10 t10_1 VSS bp_dac_u
xr10b t10_1 t9 VSS bp_dac_u
xr9a t9 t9_1 VSS bp_dac_u
xr9b t9_1 t8 VSS bp_dac_u
xr8a t8 t8_1 VSS bp_dac_u
xr8b t8_1 t7 VSS bp_dac_u
xr7a t7 t7_1 VSS bp_dac_u
xr7b t7_1 t6 VSS bp_dac_u
xr6a t6 t5 VSS bp_dac_u
xr5a t5 t4 VSS bp_dac_u
xr4a t4 t3 VSS bp_dac_u
xr3a t3 t2 VSS bp_dac_u
xr2a t2 t1 VSS bp_dac_u
xr1a t1 t0 VSS bp_dac_u
*
* input inverters: each D pin sees one small gate; dN and dNb feed the predecoders
xi0 d0b D0 VDD VSS bp_dac_inv
xj0 d0 d0b VDD VSS bp_dac_inv
xi1 d1b D1 VDD VSS bp_dac_inv
xj1 d1 d1b VDD VSS bp_dac_inv
xi2 d2b D2 VDD VSS bp_dac_inv
xj2 d2 d2b VDD VSS bp_dac_inv
xi3 d3b D3 VDD VSS bp_dac_inv
xj3 d3 d3b VDD VSS bp_dac_inv
xi4 d4b D4 VDD VSS bp_dac_inv
xj4 d4 d4b VDD VSS bp_dac_inv
*
* column lines: a<i> = (D1 D0 == i), ab<i> its complement (the NAND's output; it sinks the
* selected tap's gate)
xa0 a0 ab0 d1b d0b VDD VSS bp_dac_and2
xa1 a1 ab1 d1b d0 VDD VSS bp_dac_and2
xa2 a2 ab2 d1 d0b VDD VSS bp_dac_and2
xa3 a3 ab3 d1 d0 VDD VSS bp_dac_and2
*
* row lines: h<j> = (D4 D3 D2 == j)
xh0 h0 d4b d3b d2b VDD VSS bp_dac_and3
xh1 h1 d4b d3b d2 VDD VSS bp_dac_and3
xh2 h2 d4b d3 d2b VDD VSS bp_dac_and3
xh3 h3 d4b d3 d2 VDD VSS bp_dac_and3
xh4 h4 d4 d3b d2b VDD VSS bp_dac_and3
xh5 h5 d4 d3b d2 VDD VSS bp_dac_and3
xh6 h6 d4 d3 d2b VDD VSS bp_dac_and3
xh7 h7 d4 d3 d2 VDD VSS bp_dac_and3
*
* taps: code k = 4j + i closes switch k when h<j> and a<i>
xs0 t0 VCTRL h0 a0 ab0 VDD VSS bp_dac_sw
xs1 t1 VCTRL h0 a1 ab1 VDD VSS bp_dac_sw
xs2 t2 VCTRL h0 a2 ab2 VDD VSS bp_dac_sw
xs3 t3 VCTRL h0 a3 ab3 VDD VSS bp_dac_sw
xs4 t4 VCTRL h1 a0 ab0 VDD VSS bp_dac_sw
xs5 t5 VCTRL h1 a1 ab1 VDD VSS bp_dac_sw
xs6 t6 VCTRL h1 a2 ab2 VDD VSS bp_dac_sw
xs7 t7 VCTRL h1 a3 ab3 VDD VSS bp_dac_sw
xs8 t8 VCTRL h2 a0 ab0 VDD VSS bp_dac_sw
xs9 t9 VCTRL h2 a1 ab1 VDD VSS bp_dac_sw
xs10 t10 VCTRL h2 a2 ab2 VDD VSS bp_dac_sw
xs11 t11 VCTRL h2 a3 ab3 VDD VSS bp_dac_sw
xs12 t12 VCTRL h3 a0 ab0 VDD VSS bp_dac_sw
xs13 t13 VCTRL h3 a1 ab1 VDD VSS bp_dac_sw
xs14 t14 VCTRL h3 a2 ab2 VDD VSS bp_dac_sw
xs15 t15 VCTRL h3 a3 ab3 VDD VSS bp_dac_sw
xs16 t16 VCTRL h4 a0 ab0 VDD VSS bp_dac_sw
xs17 t17 VCTRL h4 a1 ab1 VDD VSS bp_dac_sw
xs18 t18 VCTRL h4 a2 ab2 VDD VSS bp_dac_sw
xs19 t19 VCTRL h4 a3 ab3 VDD VSS bp_dac_sw
xs20 t20 VCTRL h5 a0 ab0 VDD VSS bp_dac_sw
xs21 t21 VCTRL h5 a1 ab1 VDD VSS bp_dac_sw
xs22 t22 VCTRL h5 a2 ab2 VDD VSS bp_dac_sw
xs23 t23 VCTRL h5 a3 ab3 VDD VSS bp_dac_sw
xs24 t24 VCTRL h6 a0 ab0 VDD VSS bp_dac_sw
xs25 t25 VCTRL h6 a1 ab1 VDD VSS bp_dac_sw
xs26 t26 VCTRL h6 a2 ab2 VDD VSS bp_dac_sw
xs27 t27 VCTRL h6 a3 ab3 VDD VSS bp_dac_sw
xs28 t28 VCTRL h7 a0 ab0 VDD VSS bp_dac_sw
xs29 t29 VCTRL h7 a1 ab1 VDD VSS bp_dac_sw
xs30 t30 VCTRL h7 a2 ab2 VDD VSS bp_dac_sw
xs31 t31 VCTRL h7 a3 ab3 VDD VSS bp_dac_sw
.ends bp_dac

* Unit step of the string's fine section: rppd w=2u l=1u (164 Ohm tt). Its bulk terminal at VSS.
.subckt bp_dac_u a b vss
xr a b vss rppd w=2u l=1u b=0 m=1
.ends bp_dac_u

* Tap switch: g = NAND(h, a) closes a pMOS from the tap to VCTRL.
*   xph, xpa: the gate's pull-ups (row off, column off), 0.3u: static, and their leakage is the
*   power-down current.
*   xn: the pull-down to the column line ab (low only in the selected column), gate h.
*   xsw: pMOS 4u ng=2, sized at ss_cold, where it carried the bottom taps (0.73 V) alone in the
*   transmission gate it replaces (the nMOS there had 0.35 V of Vgs); its source is the tap,
*   the higher end, from EN rising on, so Vsg is the tap's voltage whatever VCTRL is. Wider
*   loses, as the 31 open switches' drains load VCTRL (ng=2 puts one shared drain on VCTRL;
*   design notes 6).
.subckt bp_dac_sw tap vctrl h a ab vdd vss
xph g h vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpa g a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn g h ab vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsw vctrl g tap vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends bp_dac_sw

* Decoder gates. Every logic device near minimum: they switch in about 1 ns against a 50 ns
* budget, and their leakage is the power-down current.
.subckt bp_dac_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bp_dac_inv

* AND2 = NAND2 + inverter (column lines): y and its complement yb
.subckt bp_dac_and2 y yb a b vdd vss
xpa yb a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xpb yb b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
xna yb a n vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xnb n b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xi y yb vdd vss bp_dac_inv
.ends bp_dac_and2

* AND3 = NAND3 (series nMOS 0.5u) + inverter (row lines)
.subckt bp_dac_and3 y a b c vdd vss
xpa yb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpb yb b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpc yb c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xna yb a n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnb n1 b n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnc n2 c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi y yb vdd vss bp_dac_inv
.ends bp_dac_and3
