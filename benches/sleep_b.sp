* sleep, case B: EN falls while the trim logic holds RING = 1; the logic is rtl/bp_trim.sv in Icarus
* Run by benches/sleep.py together with benches/sleep_a.sp; the header (corner, vdd, vref) and
* the leaves come first. benches/sleep.py builds the logic's Icarus model bp_trim_cosim.vvp
* (rtl/bp_trim.sv behind benches/bp_trim_cosim.sv, with the kit's cell models) into the run's own
* folder before ngspice starts.
* EN rises at 5 ns, start at 20 ns; the logic raises RING itself (about 203 ns: power good after
* two REFCLK edges, start through its two-flop synchroniser, the two clear cycles; REFCLK sets
* this time at every corner) and EN falls at 228 ns, while it holds RING = 1 in the first ring
* window (RING_OUT's first rise comes at 207 ns at ff_hot, at 215 ns at ss_cold, hand runs
* 2026-12-24: an 11 ns window showed no ring at ss_cold, docs/design-notes.md 101). The logic
* must clear RING and MUTE itself and the ring must stop (design review R7).
* Which path: the logic's function here is ngspice's d_cosim running rtl/bp_trim.sv in Icarus
* (simulation="ivlng"), not the kit's cells (design review G9): with its transistor gates this
* case stopped with 'timestep too small' (docs/design-notes.md 94). Its leakage still counts:
* benches/sleep.py adds case A's logic current (the cells, EN low, benches/sleep_a.sp) at the
* same corner in the same run to this macro's current.
* One transient from the power-down operating point (EN low); the current is averaged over its
* last two REFCLK periods, 53 to 116 ns after EN falls (tstop; benches/sleep.py --long runs it
* ten times longer).
* Bridges (XSPICE): each input at VDD/2 with 1 ps delay (sampling only); the logic's outputs 100
* ps after their cause (d_cosim's delay: about a kit flop's clock to Q plus an AND at ff_hot);
* outputs with 100 ps edges, an unknown output at VDD/2 (so an X would show as a wrong current or
* a failed pin check, not as a clean 0).
.include $ROOT/spice/bospulse.spice
* vdd and vref come from the corner's header, never set here (a later .param wins)
.param tstop=343.75n
.param tw0={tstop-62.5n}
vb vddb 0 {vdd}
vrefb vrefb_s 0 {vref}
rrefb vrefb_s vrefb 10
vlo lo_s 0 0
rlo lo_s lo 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
* REFCLK, 32 MHz, as in case A
vclk clk_s 0 pulse(0 {vdd} 15n 1n 1n 14.625n 31.25n)
rclkb clk_s clkb 100
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrstb rst_s rstb 1k
venb enb_s 0 pwl(0 0 5n 0 5.1n {vdd} 228n {vdd} 228.1n 0)
renb enb_s enb 1k
vstb stb_s 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rstb stb_s stb 1k
* bospulse's pins: VDD VSS VREF EN MUTE RING TRIG D0..D4 CS0..CS4 RING_OUT PORT; code[9:0] =
* {CS[4:0], D[4:0]}, so code bits 0 to 4 drive D0..D4 and bits 5 to 9 CS0..CS4
xb vddb 0 vrefb enb muteb ringb lo codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9
+ rob portb bospulse
rlb portb 0 50
cpb portb 0 0.3p
* ring_clk's load in the cells: the toggle flop's and the two stop flops' CLK pins
cclkb rob 0 6f
* d_cosim's ports in benches/bp_trim_cosim.sv's order: clk rst_n en start target[0..11] ring_clk,
* and code[0..9] ring mute busy done range_err; TARGET = 486 = 0001 1110 0110 (bit 0 first)
abin [clkb rstb enb stb lo hi hi lo lo hi hi hi hi lo lo lo rob]
+ [dclk drst den dstart dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dring_clk] bin
.model bin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alb [dclk drst den dstart dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dring_clk]
+ [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dring dmute dbusy ddone drerr] null bp_trim_rtl
.model bp_trim_rtl d_cosim simulation="ivlng" sim_args=["bp_trim_cosim.vvp"] delay=100p
about [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dring dmute dbusy ddone drerr]
+ [codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 ringb muteb busyb doneb rerrb] bout
.model bout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
* the operating point is the power-down state (EN low at t = 0): VCTRL at VSS, the DAC's enable
* inverters, the static line (TRIG and RING low); as in benches/modes.sp
* (the core is its flat extraction: a cell's inner output xcK.a is the net xcK_a)
.nodeset v(xb.vctrl)=0 v(xb.xdac.enb)={vdd} v(xb.xvcdl.lin)=0 v(xb.xvcdl.lb)={vdd} v(xb.xvcdl.n0)=0 v(xb.xvcdl.xc0_a)={vdd}
.nodeset v(xb.xvcdl.n1)=0 v(xb.xvcdl.xc1_a)={vdd} v(xb.xvcdl.n2)=0 v(xb.xvcdl.xc2_a)={vdd} v(xb.xvcdl.n3)=0 v(xb.xvcdl.xc3_a)={vdd} v(xb.xvcdl.n4)=0 v(xb.xvcdl.xc4_a)={vdd}
.save i(vb) i(vrefb) v(rob) v(ringb) v(muteb) v(busyb) v(xb.outd)
.tran 1n {tstop} 0 15n
.meas tran ib avg i(vb) from={tw0} to={tstop}
.meas tran irb avg i(vrefb) from={tw0} to={tstop}
* RING rises, the ring runs (RING_OUT's peak-to-peak from 204 ns until EN falls, and its first
* rise, which benches/sleep.py holds before EN's fall), EN low clears RING, MUTE and busy, and
* the ring stops
.meas tran ring_b_rise when v(ringb)={vdd/2} rise=1
.meas tran ring_run_b pp v(rob) from=204n to=228n
.meas tran ring_out_b_rise1 when v(rob)={vdd/2} rise=1
.meas tran ring_b_fall when v(ringb)={vdd/2} fall=1
.meas tran ringb_late max v(ringb) from=243n to={tstop}
.meas tran muteb_late max v(muteb) from=243n to={tstop}
.meas tran busyb_late max v(busyb) from=243n to={tstop}
.meas tran ring_out_b_late pp v(rob) from=243n to={tstop}
.meas tran macro_b_ua param='-1e6*(ib + irb)'
* XSPICE lowers trtol from 7 to 1 for the whole circuit when it holds an 'A' device; xtrtol keeps
* ngspice's default, as in case A (idd_ua moved by 0.03 % at ff_hot, hand runs). Set before the
* analysis: in batch mode the control section runs first. The deck holds one analysis only: a
* second one in the same session finds d_cosim with no ports (docs/design-notes.md 97).
.control
set xtrtol=7
.endc
.end
