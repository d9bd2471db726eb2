* bp_trim_logic: the trim logic on the kit's standard cells (spice/bp_trim_gates.spice, generated
* from rtl/bp_trim.sv by tools/gates_spice.py) with the header switch of its core's supply.
* The always-on part (REFCLK gated by EN, power good, start catcher, clock gate, held code and
* range_err, isolation) is on VDD; the core (the search, 102 flops and about 710 gates) on VDDC,
* which the header connects to VDD only while EN is high (design review R9: in power-down the
* core's leakage, about 5 uA at ff_hot, would exceed the macro's whole budget).
* Ports: the RTL's, buses from bit 0 up, then VDD VSS. The kit's stdcell SPICE is included by
* the deck ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).
.subckt bp_trim_logic clk rst_n en start target_0 target_1 target_2 target_3 target_4 target_5
+ target_6 target_7 target_8 target_9 target_10 target_11 ring_clk code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 ring mute busy done range_err VDD VSS
xg clk rst_n en start target_0 target_1 target_2 target_3 target_4 target_5
+ target_6 target_7 target_8 target_9 target_10 target_11 ring_clk code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7 code_8 code_9 ring mute busy done range_err VDD vddc VSS bp_trim_gates
* header gate: low (switch on) while EN is high; the kit's smallest inverter, on VDD
xpg enb en VDD VSS sg13g2_inv_1
* header switch, w=20u l=0.2u ng=8: on, about 140 ohm at ff_hot and 180 ohm at ss_cold (hand
* op runs of one device at 50 mV), so the core's 100 to 200 uA while it trims drop 20 to 40 mV
* and VDDC (the cells' own 5 to 10 pF) comes up within a few ns, well inside the power-good
* delay of one REFCLK period (31 ns), with an in-rush under 10 mA; off, about 16 nA at ff_hot
* with 1.2 V across it (l=0.2u: a quarter of the leakage of l=0.13u for 1.7 times the
* resistance)
xmh vddc enb VDD VDD sg13_lv_pmos w=20u l=0.2u ng=8
* VDDC clamp, on while EN is low: holds the unpowered core at VSS, so its outputs sit at 0 V at
* the isolation cells (not at a level that its leakage and the header's set) and every core node
* starts a wake from 0 V; also gives the operating point a defined core (without it the power-
* down operating point ran gmin stepping for minutes). Minimum size: it only carries the header's
* off current, and it fights the header for the few ps that both gates cross mid-rail at EN's edge
xmc vddc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bp_trim_logic
