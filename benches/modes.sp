* modes: no wavelet at PORT on entering or leaving ring mode, nor on EN rising or falling
* (design review R1). One copy of the whole macro, at code 0 (fastest ring, code_high = 0) or
* 1023 (slowest, code_high = 1); bench modes (benches/bp_bench.py modes) runs this deck at both,
* each in a run of its own: the two copies in one deck stepped together at the union of both
* rings' time steps: 421 s of analysis at tt against 291 CPU-s for both apart (hand runs,
* 2026-12-24, the same figures; docs/design-notes.md 124). MUTE is held LOW, so only
* bp_comb's RING hold-off keeps the output quiet, and RING falls at a moment not retimed to the
* ring (harder than the trim logic, which retimes it and holds MUTE high as well).
*   10 ns   EN rises (TRIG low)
*   40 ns   RING rises, TRIG low           40 ns + ring_w   RING falls
*   130 ns  TRIG rises: the reference wavelet
*   170 ns  RING rises, TRIG high          170 ns + ring_w  RING falls
*   260 ns  EN falls
* ring_w, how long RING stays high: 70 ns at code 1023 (the slowest ring, 29 MHz at the slow
* corners: two periods), 20 ns at code 0 (the fastest, 192 to 731 MHz: 3.8 to 14.6 periods). Entry
* and exit are the two edges of RING; the steady ringing between them adds no case, and at code 0
* it was most of the deck's time: 20 ns against 60 ns read the same spurious_frac within 0.0001
* in half the time (tt and ss_hot, docs/design-notes.md 145).
* spurious_frac = peak-to-peak at PORT inside 5..125 ns and 160..300 ns, over the peak-to-peak
* of the reference wavelet.
.include spice/bospulse.spice
.param code_high=0
.param ring_w={20n + 50n*code_high}
* vdd and vref: from the corner's header (signoff, tools/hsim.py), never set here (a later .param wins)
vdd vdd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
ven en_s 0 pwl(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)
ren en_s en 1k
vring ring_s 0 pwl(0 0 40n 0 40.1n {vdd} {40n+ring_w} {vdd} {40.1n+ring_w} 0 170n 0 170.1n {vdd} {170n+ring_w} {vdd} {170.1n+ring_w} 0)
rring ring_s ring 100
vtrig trig_s 0 pwl(0 0 130n 0 130.1n {vdd})
rtrig trig_s trig 100
vlo lo_s 0 0
rlo lo_s lo 1k
* the code's ten pins, all low (code 0) or all high (code 1023)
vcode code_s 0 {code_high*vdd}
rcode code_s code 1k
xm vdd 0 vref en lo ring trig code code code code code code code code code code ro port bospulse
rl port 0 50
cp port 0 0.3p
* the operating point is the power-down state (EN low): VCTRL at VSS, the DAC's enable
* inverters, the static line (TRIG low); without it ss_cold's failed (design notes 11, 23). Also
* the combiner's latch reset (q low) and its TRIG and idle filters settled (TRIG low, the P lines
* idle), and VDD's nodes at {vdd}: with the line's alone, at 1.2 V at every corner, ss_cold's
* failed in CI's run of e0677be, after the filters came (docs/design-notes.md 43)
.nodeset v(xm.vctrl)=0 v(xm.xdac.enb)={vdd} v(xm.xvcdl.lin)=0 v(xm.xvcdl.lb)={vdd}
.nodeset v(xm.xvcdl.n0)=0 v(xm.xvcdl.n1)=0 v(xm.xvcdl.n2)=0 v(xm.xvcdl.n3)=0 v(xm.xvcdl.n4)=0
* (the core is its flat extraction: a cell's inner output xcK.a is the net xcK_a)
.nodeset v(xm.xvcdl.xc0_a)={vdd} v(xm.xvcdl.xc1_a)={vdd} v(xm.xvcdl.xc2_a)={vdd} v(xm.xvcdl.xc3_a)={vdd} v(xm.xvcdl.xc4_a)={vdd}
.nodeset v(xm.xcomb.q)=0 v(xm.xcomb.qb)={vdd} v(xm.xcomb.trc)=0 v(xm.xcomb.trd)=0 v(xm.xcomb.quiet)={vdd} v(xm.xcomb.idr)={vdd} v(xm.xcomb.idld)={vdd}
.save v(port)
* ngspice's own truncation error, the step free up to 1 ns in the quiet stretches (a 0.1 ns cap
* made 3000 steps of nothing; the same figures within 0.001, docs/design-notes.md 128)
.tran 0.1n 300n 0 1n
.meas tran ref pp v(port) from=129n to=145n
.meas tran sa pp v(port) from=5n to=125n
.meas tran sb pp v(port) from=160n to=300n
.meas tran spurious_frac param='max(sa, sb)/ref'
