* idle: the delay line's cell delay must not depend on how long the line idled (design review
* R5). bp_dac (D = 1) sets VCTRL for bp_vcdl (CS = 011): code 97, where the trim lands for
* f_ring* near 130 MHz at tt (tools/ring_sweep.py tt); taps loaded by bp_edge. TRIG edges with idle gaps of 4 ns, 10 ns and 10 us before rising and falling edges:
*   rise 100n (long idle), fall 104n (4 ns), rise 108n (4 ns), fall 118n (10 ns),
*   rise 128n (10 ns), fall 10128n (10 us), rise 20128n (10 us)
* The delay of four cells (T1 to T5) of each edge is compared with the edge of the same sense
* after 4 ns: history_pct is the largest change, in percent.
* vdd and vref: from the corner's header (signoff, tools/hsim.py), never set here (a later .param wins)
vdd vdd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
ven en_s 0 {vdd}
ren en_s en 1k
vring ring_s 0 0
rring ring_s ring 1k
vtrig trig_s 0 pwl(0 0 100n 0 100.1n {vdd} 104n {vdd} 104.1n 0 108n 0 108.1n {vdd} 118n {vdd} 118.1n 0 128n 0 128.1n {vdd} 10128n {vdd} 10128.1n 0 20128n 0 20128.1n {vdd})
rtrig trig_s trig 100
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
vlo lo_s 0 0
rlo lo_s lo 1k
xdac vref en hi lo lo lo lo vctrl vdd 0 bp_dac
xv trig en ring vctrl hi hi lo t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
xe t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge
cwv vctrl 0 20f
cwr ro 0 15f
* the line is static in the operating point: TRIG low, so lin and every cell output low
.nodeset v(xv.n0)=0 v(xv.xc0.a)=1.2 v(xv.n1)=0 v(xv.xc1.a)=1.2 v(xv.n2)=0 v(xv.xc2.a)=1.2 v(xv.n3)=0 v(xv.xc3.a)=1.2 v(xv.n4)=0 v(xv.xc4.a)=1.2 v(xv.lin)=0 v(xv.lb)=1.2 v(ro)=0
.save v(t1) v(t5)
.tran 0.1n 20140n 0 2n
.meas tran dr2 trig v(t1) val={vdd/2} rise=2 targ v(t5) val={vdd/2} rise=2
.meas tran dr3 trig v(t1) val={vdd/2} rise=3 targ v(t5) val={vdd/2} rise=3
.meas tran dr4 trig v(t1) val={vdd/2} rise=4 targ v(t5) val={vdd/2} rise=4
.meas tran df1 trig v(t1) val={vdd/2} fall=1 targ v(t5) val={vdd/2} fall=1
.meas tran df2 trig v(t1) val={vdd/2} fall=2 targ v(t5) val={vdd/2} fall=2
.meas tran df3 trig v(t1) val={vdd/2} fall=3 targ v(t5) val={vdd/2} fall=3
.meas tran cell_delay_ns param='dr2/4*1e9'
.meas tran history_pct param='100*max(max(abs(dr3/dr2-1), abs(dr4/dr2-1)), max(abs(df2/df1-1), abs(df3/df1-1)))'
