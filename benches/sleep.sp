* sleep: power-down supply current of the whole macro, from a transient, with REFCLK running.
* Case A: EN low throughout, no start, and the trim logic in (bp_trim_logic,
*   spice/bp_trim_logic.spice: the synthesised rtl/bp_trim.sv on the kit's standard cells, its
*   core on a supply switched by EN): its code, RING and MUTE drive the macro's pins, RING_OUT is
*   its ring_clk; REFCLK at 32 MHz (1 ns edges, 100 ohm source), rst_n low for the first 50 ns
*   (power-up), TARGET tied to 491 (f_ring* 122.614 MHz), TRIG held low. The core unpowered,
*   the always-on part's clock stopped by EN.
* Case B: the macro alone, code 128: EN high at 5 ns, RING (from a source) at 20 ns, EN falls at
*   100 ns with RING still high, and EN must stop the ring by itself (design review R7).
*   The trim logic is not in case B: with it (the logic raising RING itself and EN falling in
*   its ring window) the deck stopped at the logic's clock edges (timestep too small) under
*   every solver setting tried (docs/design-notes.md 94); that case stays open in
*   signoff/pending (sleep_logic).
* Each case is its own copy on its own supply. The figure is the larger of the two cases'
* currents drawn from VDD and VREF together over the late window 1.5 to 2.0 us (16 REFCLK
* cycles); logic_a_ua is the logic's share in case A.
.include spice/bospulse.spice
.include spice/bp_trim_gates.spice
.include spice/bp_trim_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* vdd and vref: from the corner's header (signoff, tools/hsim.py), never set here (a later .param wins)
va vdda 0 {vdd}
vb vddb 0 {vdd}
vrefa vrefa_s 0 {vref}
rrefa vrefa_s vrefa 10
vrefb vrefb_s 0 {vref}
rrefb vrefb_s vrefb 10
vlo lo_s 0 0
rlo lo_s lo 1k
* REFCLK, 32 MHz, starts low (the clock gate's latch is open and takes GATE low at t = 0)
vclk clk_s 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
rclka clk_s clka 100
* rst_n: low for the first 50 ns
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
rrsta rst_s rsta 1k
* case A: EN low, start low, TARGET = 491 = 0001 1110 1011 (bit 0 first below)
xa vdda 0 vrefa lo mutea ringa lo codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 roa porta bospulse
xla clka rsta lo lo vdda vdda 0 vdda 0 vdda vdda vdda vdda 0 0 0 roa
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 ringa mutea busya donea rerra vla 0 bp_trim_logic
* the logic's share of case A's VDD current (0 V: a meter, the supply is still va)
vsla vdda vla 0
rla porta 0 50
cpa porta 0 0.3p
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
* case B: EN high, RING rises at 20 ns (code 128), EN falls at 100 ns with RING still high
venb enb_s 0 pwl(0 0 5n 0 5.1n {vdd} 100n {vdd} 100.1n 0)
renb enb_s enb 1k
vringb ringb_s 0 pwl(0 0 20n 0 20.1n {vdd})
rringb ringb_s ringb 100
xb vddb 0 vrefb enb lo ringb lo lo lo lo lo lo lo lo hi rob portb bospulse
rlb portb 0 50
cpb portb 0 0.3p
* the operating point is the power-down state (EN low at t = 0 in both cases): VCTRL at VSS, the
* DAC's enable inverters, the static line (TRIG and RING low); as in benches/modes.sp, without
* it ss_cold's failed (docs/crossings.md)
.nodeset v(xa.vctrl)=0 v(xa.xdac.enb)={vdd} v(xa.xvcdl.lin)=0 v(xa.xvcdl.lb)={vdd} v(xa.xvcdl.n0)=0 v(xa.xvcdl.xc0.a)={vdd}
.nodeset v(xa.xvcdl.n1)=0 v(xa.xvcdl.xc1.a)={vdd} v(xa.xvcdl.n2)=0 v(xa.xvcdl.xc2.a)={vdd} v(xa.xvcdl.n3)=0 v(xa.xvcdl.xc3.a)={vdd} v(xa.xvcdl.n4)=0 v(xa.xvcdl.xc4.a)={vdd}
.nodeset v(xb.vctrl)=0 v(xb.xdac.enb)={vdd} v(xb.xvcdl.lin)=0 v(xb.xvcdl.lb)={vdd} v(xb.xvcdl.n0)=0 v(xb.xvcdl.xc0.a)={vdd}
.nodeset v(xb.xvcdl.n1)=0 v(xb.xvcdl.xc1.a)={vdd} v(xb.xvcdl.n2)=0 v(xb.xvcdl.xc2.a)={vdd} v(xb.xvcdl.n3)=0 v(xb.xvcdl.xc3.a)={vdd} v(xb.xvcdl.n4)=0 v(xb.xvcdl.xc4.a)={vdd}
* No .option klu: with the macro and the logic in one matrix KLU took 2 to 3 s a time step (a
* case-A copy had reached 3 ns after 2 minutes, ff_hot, hand run), Sparse 1.3 (ngspice's other
* solver) reached 196 ns in 100 s including the operating point
.save i(va) i(vb) i(vrefa) i(vrefb) i(vsla) v(rob) v(ringa) v(mutea) v(xla.vddc)
.tran 1n 2u 0 4n
.meas tran ia avg i(va) from=1.5u to=2u
.meas tran ira avg i(vrefa) from=1.5u to=2u
.meas tran ib avg i(vb) from=1.5u to=2u
.meas tran irb avg i(vrefb) from=1.5u to=2u
.meas tran ring_edges_late pp v(rob) from=1.5u to=2u
.meas tran ila avg i(vsla) from=1.5u to=2u
.meas tran ringa_max max v(ringa) from=1.5u to=2u
.meas tran vddc_a_late avg v(xla.vddc) from=1.5u to=2u
.meas tran idd_a_ua param='-1e6*(ia + ira)'
.meas tran idd_b_ua param='-1e6*(ib + irb)'
.meas tran logic_a_ua param='1e6*ila'
.meas tran idd_ua param='-1e6*min(ia + ira, ib + irb)'
