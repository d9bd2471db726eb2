* bospulse: the macro's top level (not a listed cell: benches .include it).
* The five leaves and the estimated wire loads between them. Every C element below is an
* estimated wire load (marked WIRE), about 0.1 fF per um of Metal2/Metal3 over the plan's
* floorplan (line and taps about 60 um, taps to combiner about 80 um, combiner to bias and
* DC block about 100 um of a wide strap); they go once the core is extracted.
*
* Ports: VDD VSS VREF EN MUTE RING TRIG D0 D1 D2 D3 D4 CS0 CS1 CS2 CS3 CS4 RING_OUT PORT

.subckt bospulse VDD VSS VREF EN MUTE RING TRIG D0 D1 D2 D3 D4 CS0 CS1 CS2 CS3 CS4 RING_OUT PORT
xvcdl TRIG EN RING vctrl CS0 CS1 CS2 CS3 CS4 t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b RING_OUT VDD VSS bp_vcdl
xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 VDD VSS bp_edge
* bp_dac third: a mismatch sample draws its devices in the order of instances, and the trim's
* ring runs and their DAC operating points (benches/bp_bench.py ring_circuit) hold bp_vcdl,
* bp_edge and bp_dac in this order, so the line they trim is the line of the whole circuit
xdac VREF EN D0 D1 D2 D3 D4 vctrl VDD VSS bp_dac
xcomb p1b p2 p3b p4 EN MUTE RING TRIG outd VDD VSS bp_comb
xbias outd PORT EN VDD VSS bp_bias
* WIRE: VCTRL from the DAC along the line (about 200 um)
cw_vctrl vctrl VSS 20f
* WIRE: taps to the edge combiner (about 60 um each)
cw_t1 t1 VSS 6f
cw_t2 t2 VSS 6f
cw_t3 t3 VSS 6f
cw_t4 t4 VSS 6f
cw_t5 t5 VSS 6f
cw_t1b t1b VSS 6f
cw_t2b t2b VSS 6f
cw_t3b t3b VSS 6f
cw_t4b t4b VSS 6f
cw_t5b t5b VSS 6f
* WIRE: pulses to the combiner (about 80 um each)
cw_p1 p1b VSS 8f
cw_p2 p2 VSS 8f
cw_p3 p3b VSS 8f
cw_p4 p4 VSS 8f
* WIRE: drain node strap to the DC block (about 100 um, 10 um wide)
cw_outd outd VSS 50f
* WIRE: RING_OUT to the trim logic (about 100 um)
cw_ro RING_OUT VSS 10f
* CORE WIRE: the core's own nodes, as the extraction of its first drawing (a 0.8 mm row)
* loaded them (docs/design-notes.md 26): each cell output n0..n4 27.5 fF, each cell's inner node
* 22.1 fF, the loopback 39.5 fF. Named through the instance (ngspice names a subcircuit's inner
* node xvcdl.n0), since a wire estimate is no device of the drawn core. The ring runs of
* benches/bp_bench.py take these lines from here.
cw_n0 xvcdl.n0 VSS 27.5f
cw_n1 xvcdl.n1 VSS 27.5f
cw_n2 xvcdl.n2 VSS 27.5f
cw_n3 xvcdl.n3 VSS 27.5f
cw_n4 xvcdl.n4 VSS 27.5f
cw_a0 xvcdl.xc0.a VSS 22.1f
cw_a1 xvcdl.xc1.a VSS 22.1f
cw_a2 xvcdl.xc2.a VSS 22.1f
cw_a3 xvcdl.xc3.a VSS 22.1f
cw_a4 xvcdl.xc4.a VSS 22.1f
cw_lb xvcdl.lb VSS 39.5f
.ends bospulse
