* bospulse: the macro's top level (not a listed cell: benches .include it).
* The five leaves and the estimated wire loads between them. Every C element below is an
* estimated wire load (marked WIRE), about 0.1 fF per um of Metal2/Metal3 over the plan's
* floorplan (line and taps about 60 um, taps to combiner about 80 um, combiner to bias and
* DC block about 100 um of a wide strap). The core bp_vcdl is drawn (layout/bp_vcdl.py):
* signoff/bospulse.toml simulates its extraction, which carries the wire on its own nodes, so
* none is estimated on them here (docs/design-notes.md 147).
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
* WIRE: VCTRL from the DAC to the core (about 200 um; its run along the line is in the core's extraction)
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
.ends bospulse
