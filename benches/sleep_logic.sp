* sleep_logic: the sleep deck with the trim logic in both cases (hand deck, outside CI; it does
* not run to its end yet). As benches/sleep.sp, but case B holds the logic as well: EN rises at
* 5 ns and start at 100 ns, for the logic to raise RING itself (about 234 ns) and run the ring;
* EN falls at 320 ns, within the ring window, and the logic must clear RING, MUTE and busy by
* itself (design review R7, R9). ring_run_b (RING_OUT's peak-to-peak, 250 to 315 ns) shows that
* the ring ran, ringb_late and muteb_late that EN low stopped it, vddc_b_min the core's supply
* at its lowest while it trims.
* State (ff_hot, hand runs of case B alone, 2026-12-23): the transient stops with "timestep too
* small" as EN rises (6.2 ns) or at one of the logic's first clock edges (109, 125 or 156 ns),
* by solver setting (docs/design-notes.md 94). Run: python3 tools/hsim.py ff_hot
* benches/sleep_logic.sp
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
* VREF decoupled at the pin, 1 nF in each case: without it case B stopped at 6.2 ns as EN's rise
* turned the DAC string on (timestep too small at vrefb, ff_hot, hand runs; with Gear
* integration instead, at 109 ns, the logic's first clock edges); no DC path, so no figure moves
crefa vrefa 0 1n
crefb vrefb 0 1n
vlo lo_s 0 0
rlo lo_s lo 1k
* REFCLK, 32 MHz, starts low (the clock gate's latch is open and takes GATE low at t = 0)
vclk clk_s 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
rclka clk_s clka 100
rclkb clk_s clkb 100
* rst_n: low for the first 50 ns
vrst rst_s 0 pwl(0 0 50n 0 50.1n {vdd})
rrsta rst_s rsta 1k
rrstb rst_s rstb 1k
* case A: EN low, start low, TARGET = 491 = 0001 1110 1011 (bit 0 first below)
xa vdda 0 vrefa lo mutea ringa lo codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 roa porta bospulse
xla clka rsta lo lo vdda vdda 0 vdda 0 vdda vdda vdda vdda 0 0 0 roa
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 ringa mutea busya donea rerra vla 0 bp_trim_logic
* the logic's share of case A's VDD current (0 V: a meter, the supply is still va)
vsla vdda vla 0
rla porta 0 50
cpa porta 0 0.3p
* case B: EN high from 5 ns to 320 ns, start at 100 ns, the same TARGET
venb enb_s 0 pwl(0 0 5n 0 5.1n {vdd} 320n {vdd} 320.1n 0)
renb enb_s enb 1k
vstb startb_s 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)
rstb startb_s startb 1k
xb vddb 0 vrefb enb muteb ringb lo codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 rob portb bospulse
xlb clkb rstb enb startb vddb vddb 0 vddb 0 vddb vddb vddb vddb 0 0 0 rob
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 ringb muteb busyb doneb rerrb vlb 0 bp_trim_logic
vslb vddb vlb 0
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
.save i(va) i(vb) i(vrefa) i(vrefb) i(vsla) i(vslb) v(rob) v(ringb) v(muteb) v(ringa) v(xlb.vddc) v(xla.vddc) v(busyb) v(doneb)
.tran 1n 2u 0 4n
.meas tran ia avg i(va) from=1.5u to=2u
.meas tran ira avg i(vrefa) from=1.5u to=2u
.meas tran ib avg i(vb) from=1.5u to=2u
.meas tran irb avg i(vrefb) from=1.5u to=2u
.meas tran ring_edges_late pp v(rob) from=1.5u to=2u
* case B's ring under the logic's RING before EN falls, and RING and MUTE after it
.meas tran ring_run_b pp v(rob) from=250n to=315n
.meas tran vddc_b_min min v(xlb.vddc) from=250n to=315n
.meas tran vddc_a_late avg v(xla.vddc) from=1.5u to=2u
.meas tran ringb_late max v(ringb) from=1.5u to=2u
.meas tran muteb_late max v(muteb) from=1.5u to=2u
.meas tran ila avg i(vsla) from=1.5u to=2u
.meas tran ilb avg i(vslb) from=1.5u to=2u
.meas tran idd_a_ua param='-1e6*(ia + ira)'
.meas tran idd_b_ua param='-1e6*(ib + irb)'
.meas tran logic_a_ua param='1e6*ila'
.meas tran logic_b_ua param='1e6*ilb'
.meas tran idd_ua param='-1e6*min(ia + ira, ib + irb)'
