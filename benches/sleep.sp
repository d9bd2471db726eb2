* sleep: power-down supply current of the whole macro, from a transient.
* Case A: EN=0 from the start, TRIG, RING, MUTE and the code held still.
* Case B: the trim is running (RING=1, ring oscillating) when EN falls at 100 ns; EN must stop
* the ring by itself (design review R7), and the current settles to the same power-down level.
* Each case is its own copy of the macro with its own supply. The figure is the larger of the
* two cases' currents drawn from VDD and VREF together over the late window 1.5 to 2.0 us.
* Not included yet: the trim logic's standard cells with REFCLK running (R9); they are not
* synthesised into this deck.
.include spice/bospulse.spice
* vdd and vref: from the corner's header (signoff, tools/hsim.py), never set here (a later .param wins)
va vdda 0 {vdd}
vb vddb 0 {vdd}
vrefa vrefa_s 0 {vref}
rrefa vrefa_s vrefa 10
vrefb vrefb_s 0 {vref}
rrefb vrefb_s vrefb 10
vlo lo_s 0 0
rlo lo_s lo 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
* case A: everything still, EN low, code 128
xa vdda 0 vrefa lo lo lo lo lo lo lo lo lo lo lo hi roa porta bospulse
rla porta 0 50
cpa porta 0 0.3p
* case B: EN high, RING rises at 20 ns (code 128), EN falls at 100 ns with RING still high
venb enb_s 0 pwl(0 0 5n 0 5.1n {vdd} 100n {vdd} 100.1n 0)
renb enb_s enb 1k
vringb ringb_s 0 pwl(0 0 20n 0 20.1n {vdd})
rringb ringb_s ringb 100
xb vddb 0 vrefb enb lo ringb lo lo lo lo lo lo lo lo hi rob portb bospulse
rlb portb 0 50
cpb portb 0 0.3p
.save i(va) i(vb) i(vrefa) i(vrefb) v(rob)
.tran 1n 2u
.meas tran ia avg i(va) from=1.5u to=2u
.meas tran ira avg i(vrefa) from=1.5u to=2u
.meas tran ib avg i(vb) from=1.5u to=2u
.meas tran irb avg i(vrefb) from=1.5u to=2u
.meas tran ring_edges_late pp v(rob) from=1.5u to=2u
.meas tran idd_ua param='-1e6*min(ia + ira, ib + irb)'
