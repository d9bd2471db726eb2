* Test input written here for tests/test_compact.py: an extraction-style subcircuit with three
* parallel fingers of one nMOS (one drawn the other way round), a single pMOS, a dummy with its
* four terminals on VSS, a MIM, and a schematic-style device without junction geometry.
.subckt cell a y VDD VSS
X0 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 VSS a y VSS sg13_lv_nmos ad=57f pd=0.68u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X2 y a VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u w=0.3u l=0.13u pre_layout=0
X3 y a VDD VDD sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=0.6u l=0.13u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=0.5n ps=1.8m w=0.3u l=0.13u pre_layout=0
X5 y VSS cap_cmim l=9u w=9u
X6 y a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends cell
