* sleep, case A: power-down with the trim logic as the kit's cells, REFCLK running
* Run by benches/sleep.py together with benches/sleep_b.sp (the bench's figure is the larger of
* the two cases' supply currents); the header (corner, vdd, vref) and the leaves come first.
* EN low throughout, REFCLK running (32 MHz, 1 ns edges, 100 ohm source), rst_n low for the first
* 10 ns (power-up), no start, TARGET 486 (f_ring* 121.310 MHz), TRIG low. The trim logic is
* bp_trim_logic (spice/bp_trim_logic.spice: the synthesised rtl/bp_trim.sv of
* spice/bp_trim_gates.spice, its core unpowered behind the header while EN is low); its code,
* RING and MUTE drive the macro's pins and RING_OUT is its ring_clk. Its VDD current passes its
* own 0 V meter, vsla: logic_a, which case B adds to its macro's current.
* One transient from the power-down operating point (EN low); the currents are averaged over its
* last two REFCLK periods (tstop; benches/sleep.py --long runs it ten times longer).
.include $ROOT/spice/bospulse.spice
.include $ROOT/spice/bp_trim_gates.spice
.include $ROOT/spice/bp_trim_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* vdd and vref come from the corner's header, never set here (a later .param wins)
.param tstop=109.375n
.param tw0={tstop-62.5n}
va vdda 0 {vdd}
vrefa vrefa_s 0 {vref}
rrefa vrefa_s vrefa 10
vlo lo_s 0 0
rlo lo_s lo 1k
* REFCLK, 32 MHz, starts low (the clock gate's latch is open and takes GATE low at t = 0)
vclk clk_s 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
rclka clk_s clka 100
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrsta rst_s rsta 1k
* TARGET = 486 = 0001 1110 0110 (bit 0 first below)
* bospulse's pins: VDD VSS VREF EN MUTE RING TRIG D0..D4 CS0..CS4 RING_OUT PORT; code[9:0] =
* {CS[4:0], D[4:0]}, so code bits 0 to 4 drive D0..D4 and bits 5 to 9 CS0..CS4
xa vdda 0 vrefa lo mutea ringa lo codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 codea8 codea9
+ roa porta bospulse
xla clka rsta lo lo 0 vdda vdda 0 0 vdda vdda vdda vdda 0 0 0 roa
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 codea8 codea9 ringa mutea busya donea rerra
+ vla 0 bp_trim_logic
* the logic's share of the VDD current (0 V: a meter, the supply is still va)
vsla vdda vla 0
rla porta 0 50
cpa porta 0 0.3p
* the operating point is the power-down state: VCTRL at VSS, the DAC's enable inverters, the
* static line (TRIG and RING low); as in benches/modes.sp, without it ss_cold's failed
* (docs/crossings.md)
* (the core is its flat extraction: a cell's inner output xcK.a is the net xcK_a)
.nodeset v(xa.vctrl)=0 v(xa.xdac.enb)={vdd} v(xa.xvcdl.lin)=0 v(xa.xvcdl.lb)={vdd} v(xa.xvcdl.n0)=0 v(xa.xvcdl.xc0_a)={vdd}
.nodeset v(xa.xvcdl.n1)=0 v(xa.xvcdl.xc1_a)={vdd} v(xa.xvcdl.n2)=0 v(xa.xvcdl.xc2_a)={vdd} v(xa.xvcdl.n3)=0 v(xa.xvcdl.xc3_a)={vdd} v(xa.xvcdl.n4)=0 v(xa.xvcdl.xc4_a)={vdd}
* noopiter: the plain Newton start never converged here (about 9 000 devices from 0 V), so the
* operating point goes straight to gmin stepping (76 s against 21 s at ff_hot with it, hand runs)
* No .option klu: with the macro and the logic in one matrix KLU took 2 to 3 s a time step,
* Sparse 1.3 (ngspice's other solver) about 0.4 s (docs/design-notes.md 94)
.option noopiter
.save i(va) i(vrefa) i(vsla) v(roa) v(ringa) v(mutea) v(xla.vddc)
.tran 1n {tstop} 0 15n
.meas tran ia avg i(va) from={tw0} to={tstop}
.meas tran ira avg i(vrefa) from={tw0} to={tstop}
.meas tran ila avg i(vsla) from={tw0} to={tstop}
* the logic holds RING and MUTE low, the core's supply stays off, no ring
.meas tran ringa_max max v(ringa) from=0 to={tstop}
.meas tran mutea_max max v(mutea) from=0 to={tstop}
.meas tran vddc_a_max max v(xla.vddc) from=0 to={tstop}
.meas tran ring_out_a_pp pp v(roa) from=0 to={tstop}
.meas tran idd_a_ua param='-1e6*(ia + ira)'
.meas tran logic_a_ua param='1e6*ila'
.end
