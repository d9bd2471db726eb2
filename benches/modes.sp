* modes: no wavelet at PORT on entering or leaving ring mode, nor on EN rising or falling
* (design review R1). Two copies of the whole macro, at codes 0 (fastest ring) and 1023
* (slowest). MUTE is held LOW, so only bp_comb's RING hold-off keeps the output quiet, and RING
* falls at a moment not retimed to the ring (harder than the trim logic, which retimes it and
* holds MUTE high as well).
*   10 ns   EN rises (TRIG low)
*   40 ns   RING rises, TRIG low           100 ns  RING falls
*   130 ns  TRIG rises: the reference wavelet
*   170 ns  RING rises, TRIG high          230 ns  RING falls
*   260 ns  EN falls
* spurious_frac = peak-to-peak at PORT inside 5..125 ns and 160..300 ns, over the peak-to-peak
* of the reference wavelet of the same copy.
.include spice/bospulse.spice
* vdd and vref: from the corner's header (signoff, tools/hsim.py), never set here (a later .param wins)
vdd vdd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
ven en_s 0 pwl(0 0 10n 0 10.1n {vdd} 260n {vdd} 260.1n 0)
ren en_s en 1k
vring ring_s 0 pwl(0 0 40n 0 40.1n {vdd} 100n {vdd} 100.1n 0 170n 0 170.1n {vdd} 230n {vdd} 230.1n 0)
rring ring_s ring 100
vtrig trig_s 0 pwl(0 0 130n 0 130.1n {vdd})
rtrig trig_s trig 100
vlo lo_s 0 0
rlo lo_s lo 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
x0 vdd 0 vref en lo ring trig lo lo lo lo lo lo lo lo lo lo ro0 port0 bospulse
x1023 vdd 0 vref en lo ring trig hi hi hi hi hi hi hi hi hi hi ro1023 port1023 bospulse
rl0 port0 0 50
cp0 port0 0 0.3p
rl1023 port1023 0 50
cp1023 port1023 0 0.3p
* the operating point is the power-down state (EN low): VCTRL at VSS, the DAC's enable
* inverters, the static line (TRIG low); without it ss_cold's failed (design notes 11, 23). Also
* the combiner's latch reset (q low) and its TRIG and idle filters settled (TRIG low, the P lines
* idle), and VDD's nodes at {vdd}: with the line's alone, at 1.2 V at every corner, ss_cold's
* failed in CI's run of e0677be, after the filters came (docs/design-notes.md 43)
.nodeset v(x0.vctrl)=0 v(x0.xdac.enb)={vdd} v(x0.xdac.enbuf)=0 v(x0.xvcdl.lin)=0 v(x0.xvcdl.lb)={vdd} v(x0.xvcdl.n0)=0 v(x0.xvcdl.xc0.a)={vdd}
.nodeset v(x0.xvcdl.n1)=0 v(x0.xvcdl.xc1.a)={vdd} v(x0.xvcdl.n2)=0 v(x0.xvcdl.xc2.a)={vdd} v(x0.xvcdl.n3)=0 v(x0.xvcdl.xc3.a)={vdd} v(x0.xvcdl.n4)=0 v(x0.xvcdl.xc4.a)={vdd} v(x1023.vctrl)=0 v(x1023.xdac.enb)={vdd}
.nodeset v(x1023.xdac.enbuf)=0 v(x1023.xvcdl.lin)=0 v(x1023.xvcdl.lb)={vdd} v(x1023.xvcdl.n0)=0 v(x1023.xvcdl.xc0.a)={vdd} v(x1023.xvcdl.n1)=0 v(x1023.xvcdl.xc1.a)={vdd} v(x1023.xvcdl.n2)=0 v(x1023.xvcdl.xc2.a)={vdd}
.nodeset v(x1023.xvcdl.n3)=0 v(x1023.xvcdl.xc3.a)={vdd} v(x1023.xvcdl.n4)=0 v(x1023.xvcdl.xc4.a)={vdd}
.nodeset v(x0.xcomb.q)=0 v(x0.xcomb.qb)={vdd} v(x0.xcomb.trc)=0 v(x0.xcomb.trd)=0 v(x0.xcomb.quiet)={vdd} v(x0.xcomb.idr)={vdd} v(x0.xcomb.idld)={vdd}
.nodeset v(x1023.xcomb.q)=0 v(x1023.xcomb.qb)={vdd} v(x1023.xcomb.trc)=0 v(x1023.xcomb.trd)=0 v(x1023.xcomb.quiet)={vdd} v(x1023.xcomb.idr)={vdd} v(x1023.xcomb.idld)={vdd}
.save v(port0) v(port1023)
.tran 0.1n 300n
.meas tran ref0 pp v(port0) from=129n to=145n
.meas tran ref1023 pp v(port1023) from=129n to=145n
.meas tran s0a pp v(port0) from=5n to=125n
.meas tran s0b pp v(port0) from=160n to=300n
.meas tran s1023a pp v(port1023) from=5n to=125n
.meas tran s1023b pp v(port1023) from=160n to=300n
.meas tran spurious_frac param='max(max(s0a, s0b)/ref0, max(s1023a, s1023b)/ref1023)'
