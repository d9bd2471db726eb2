* bp_trim_gates: the trim logic rtl/bp_trim.sv on the kit's standard cells, in two supply
* domains: bp_trim_gates (always on, VDD) and its core bp_trim_core_gates (on VDDC).
* GENERATED FILE, DO NOT EDIT: written by tools/gates_spice.py (`make gates`) with
* Yosys 0.69+post from rtl/bp_trim.sv, mapped at sg13g2_stdcell_typ_1p20V_25C.lib (cells from
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, which a deck includes).
* Edit the RTL or the generator and run `make gates`; tests/test_gates_spice.py fails when
* this file differs from a fresh run. spice/bp_trim_logic.spice adds VDDC's header switch.
* bp_trim_core_gates: 757 cells: 20 sg13g2_a21o_1, 52 sg13g2_a21oi_1, 8 sg13g2_a221oi_1, 22 sg13g2_a22oi_1, 18 sg13g2_and2_1, 3 sg13g2_and3_1, 1 sg13g2_and4_1, 1 sg13g2_buf_1, 26 sg13g2_buf_2, 2 sg13g2_buf_8, 1 sg13g2_dfrbp_1, 96 sg13g2_dfrbpq_1, 39 sg13g2_inv_1, 46 sg13g2_mux2_1, 89 sg13g2_nand2_1, 45 sg13g2_nand2b_1, 19 sg13g2_nand3_1, 11 sg13g2_nand4_1, 70 sg13g2_nor2_1, 33 sg13g2_nor2b_1, 27 sg13g2_nor3_1, 10 sg13g2_nor4_1, 63 sg13g2_o21ai_1, 12 sg13g2_or2_1, 1 sg13g2_or3_1, 2 sg13g2_or4_1, 24 sg13g2_xnor2_1, 16 sg13g2_xor2_1
* bp_trim_gates: 66 cells: 1 sg13g2_a21oi_1, 25 sg13g2_and2_1, 4 sg13g2_buf_2, 12 sg13g2_dfrbpq_1, 1 sg13g2_inv_1, 1 sg13g2_lgcp_1, 15 sg13g2_mux2_1, 1 sg13g2_nand2_1, 1 sg13g2_nor2_1, 1 sg13g2_nor2b_1, 1 sg13g2_o21ai_1, 2 sg13g2_or2_1, 1 sg13g2_tiehi
* Pins: the RTL's ports in order, buses from bit 0 up, then the supplies.

.subckt bp_trim_core_gates clk target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk ring busy done req code_q_0 code_q_1 code_q_2 code_q_3 code_q_4 code_q_5 code_q_6 code_q_7 arst_n mute_q trial_0 trial_1 trial_2 trial_3 trial_4 trial_5 trial_6 trial_7 fin fin_err fin_code_0 fin_code_1 fin_code_2 fin_code_3 fin_code_4 fin_code_5 fin_code_6 fin_code_7 VDD VSS
x0 n49 ph_5 VDD VSS sg13g2_inv_1
x1 n51 cnt_3 VDD VSS sg13g2_inv_1
x2 n53 cnt_7 VDD VSS sg13g2_inv_1
x3 n55 cnt_10 VDD VSS sg13g2_inv_1
x4 n57 cnt_11 VDD VSS sg13g2_inv_1
x5 n59 tgt_11 VDD VSS sg13g2_inv_1
x6 n61 tgt_10 VDD VSS sg13g2_inv_1
x7 n63 cnt_rd_2 VDD VSS sg13g2_inv_1
x8 n65 acc_0 VDD VSS sg13g2_inv_1
x9 n67 acc_2 VDD VSS sg13g2_inv_1
x10 n69 stage_2 VDD VSS sg13g2_inv_1
x11 n70 trial_6 VDD VSS sg13g2_inv_1
x12 n72 bitn_1 VDD VSS sg13g2_inv_1
x13 n74 bitn_0 VDD VSS sg13g2_inv_1
x14 n75 trial_3 VDD VSS sg13g2_inv_1
x15 n76 trial_1 VDD VSS sg13g2_inv_1
x16 n78 cyc_1 VDD VSS sg13g2_inv_1
x17 n80 fail VDD VSS sg13g2_inv_1
x18 n81 code_q_6 VDD VSS sg13g2_inv_1
x19 n83 acc_7 VDD VSS sg13g2_inv_1
x20 n85 cnt_f_0 VDD VSS sg13g2_inv_1
x21 n87 stage_1 VDD VSS sg13g2_inv_1
x22 n88 code_q_5 VDD VSS sg13g2_inv_1
x23 n89 code_q_4 VDD VSS sg13g2_inv_1
x24 n90 code_q_3 VDD VSS sg13g2_inv_1
x25 n91 code_q_2 VDD VSS sg13g2_inv_1
x26 n92 code_q_1 VDD VSS sg13g2_inv_1
x27 n93 code_q_0 VDD VSS sg13g2_inv_1
x28 n94 code_q_7 VDD VSS sg13g2_inv_1
x29 n95 trial_7 VDD VSS sg13g2_inv_1
x30 n96 done VDD VSS sg13g2_inv_1
x31 n98 stop_req VDD VSS sg13g2_inv_1
x32 n100 n59 cnt_rd_11 VDD VSS sg13g2_nand2_1
x33 n102 n61 cnt_rd_10 VDD VSS sg13g2_nand2_1
x34 n105 tgt_8 cnt_rd_8 VDD VSS sg13g2_nand2b_1
x35 n106 cnt_rd_8 tgt_8 VDD VSS sg13g2_nand2b_1
x36 n107 n105 n106 VDD VSS sg13g2_nand2_1
x37 n110 tgt_9 cnt_rd_9 VDD VSS sg13g2_nand2b_1
x38 n111 cnt_rd_9 tgt_9 VDD VSS sg13g2_nand2b_1
x39 n112 n110 n111 VDD VSS sg13g2_nand2_1
x40 n113 n105 n110 VDD VSS sg13g2_nand2_1
x41 n114 n106 n111 VDD VSS sg13g2_nand2_1
x42 n115 n107 n112 VDD VSS sg13g2_nor2_1
x43 n118 tgt_7 cnt_rd_7 VDD VSS sg13g2_nor2b_1
x44 n119 cnt_rd_7 tgt_7 VDD VSS sg13g2_nand2b_1
x45 n120 n118 n119 VDD VSS sg13g2_nor2b_1
x46 n123 tgt_6 cnt_rd_6 VDD VSS sg13g2_nor2b_1
x47 n124 cnt_rd_6 tgt_6 VDD VSS sg13g2_nor2b_1
x48 n125 cnt_rd_6 tgt_6 VDD VSS sg13g2_nand2b_1
x49 n126 n123 n124 VDD VSS sg13g2_nor2_1
x50 n127 n120 n126 VDD VSS sg13g2_nand2_1
x51 n130 tgt_5 cnt_rd_5 VDD VSS sg13g2_nor2b_1
x52 n131 tgt_5 cnt_rd_5 VDD VSS sg13g2_nand2b_1
x53 n134 tgt_4 cnt_rd_4 VDD VSS sg13g2_nand2b_1
x54 n137 cnt_rd_3 tgt_3 VDD VSS sg13g2_nand2b_1
x55 n138 tgt_3 cnt_rd_3 VDD VSS sg13g2_nand2b_1
x56 n140 cnt_rd_2 tgt_2 VDD VSS sg13g2_nor2b_1
x57 n141 n63 tgt_2 VDD VSS sg13g2_nor2_1
x58 n144 tgt_1 cnt_rd_1 VDD VSS sg13g2_nand2b_1
x59 n145 cnt_rd_1 tgt_1 VDD VSS sg13g2_nor2b_1
x60 n146 cnt_rd_1 tgt_1 VDD VSS sg13g2_nand2b_1
x61 n149 cnt_rd_0 tgt_0 VDD VSS sg13g2_nor2b_1
x62 n150 n144 n149 n145 VDD VSS sg13g2_a21oi_1
x63 n151 n63 tgt_2 n144 n149 n145 VDD VSS sg13g2_a221oi_1
x64 n152 n141 n151 VDD VSS sg13g2_nor2_1
x65 n153 n141 n151 n137 VDD VSS sg13g2_o21ai_1
x66 n154 n138 n153 VDD VSS sg13g2_nand2_1
x67 n155 n134 n138 n153 VDD VSS sg13g2_nand3_1
x68 n156 cnt_rd_5 tgt_5 VDD VSS sg13g2_nor2b_1
x69 n157 cnt_rd_4 tgt_4 VDD VSS sg13g2_nor2b_1
x70 n158 cnt_rd_4 tgt_4 VDD VSS sg13g2_nand2b_1
x71 n159 n156 n157 VDD VSS sg13g2_nor2_1
x72 n160 n131 n134 n138 n153 VDD VSS sg13g2_and4_1
x73 n161 n130 n159 VDD VSS sg13g2_nor2_1
x74 n162 n160 n161 VDD VSS sg13g2_or2_1
x75 n163 n127 n160 n161 VDD VSS sg13g2_or3_1
x76 n164 n119 n123 n118 VDD VSS sg13g2_a21oi_1
x77 n165 n163 n164 VDD VSS sg13g2_nand2_1
x78 n166 n111 n113 VDD VSS sg13g2_and2_1
x79 n167 n115 n165 n166 VDD VSS sg13g2_a21oi_1
x80 n168 n61 cnt_rd_10 n115 n165 n166 VDD VSS sg13g2_a221oi_1
x81 n169 n144 n146 VDD VSS sg13g2_nand2_1
x82 n170 tgt_0 cnt_rd_0 VDD VSS sg13g2_nor2b_1
x83 n171 n149 n170 VDD VSS sg13g2_or2_1
x84 n172 n137 n138 VDD VSS sg13g2_nand2_1
x85 n173 cnt_rd_10 tgt_10 VDD VSS sg13g2_nand2b_1
x86 n174 n102 n173 VDD VSS sg13g2_nand2_1
x87 n175 n130 n156 VDD VSS sg13g2_or2_1
x88 n176 n134 n158 VDD VSS sg13g2_nand2_1
x89 n177 n175 n176 VDD VSS sg13g2_nor2_1
x90 n178 cnt_rd_11 tgt_11 VDD VSS sg13g2_nand2b_1
x91 n179 n100 n178 VDD VSS sg13g2_and2_1
x92 n180 n140 n141 VDD VSS sg13g2_nor2_1
x93 n181 n144 n146 n177 n179 VDD VSS sg13g2_nand4_1
x94 n182 n140 n141 n171 n174 VDD VSS sg13g2_or4_1
x95 n183 n127 n172 n181 n182 VDD VSS sg13g2_nor4_1
x96 n184 n115 n183 VDD VSS sg13g2_nand2_1
x97 n185 n173 n178 n184 VDD VSS sg13g2_nand3_1
x98 n186 n168 n185 VDD VSS sg13g2_nor2_1
x99 n187 n186 VDD VSS sg13g2_inv_1
x100 n188 n59 cnt_rd_11 n186 VDD VSS sg13g2_a21oi_1
x101 n189 n168 n185 n100 VDD VSS sg13g2_o21ai_1
x102 n192 acc_4 acc_6 stage_2 acc_7 VDD VSS sg13g2_nand4_1
x103 n195 acc_3 acc_1 acc_0 acc_2 VDD VSS sg13g2_nand4_1
x104 n196 n192 n195 VDD VSS sg13g2_nor2_1
x105 n198 acc_5 n189 n196 VDD VSS sg13g2_nand3_1
x106 n199 acc_7 n189 VDD VSS sg13g2_nor2_1
x107 n200 acc_5 acc_1 acc_4 acc_6 VDD VSS sg13g2_nor4_1
x108 n201 acc_0 n69 VDD VSS sg13g2_nor2_1
x109 n202 acc_3 acc_2 VDD VSS sg13g2_nor2_1
x110 n203 n199 n200 n201 n202 VDD VSS sg13g2_nand4_1
x111 n204 n198 n203 VDD VSS sg13g2_nand2_1
x112 n206 ph_4 n204 VDD VSS sg13g2_nand2_1
x113 n211 cyc_4 cyc_5 cyc_6 cyc_7 VDD VSS sg13g2_or4_1
x114 n214 cyc_2 cyc_3 n211 VDD VSS sg13g2_nor3_1
x115 n216 cyc_0 cyc_1 n214 VDD VSS sg13g2_and3_1
x116 n218 ph_1 fail n216 VDD VSS sg13g2_nand3_1
x117 fin_err n206 n218 VDD VSS sg13g2_nand2_1
x118 n219 ph_1 fail n216 VDD VSS sg13g2_nand3_1
x119 fin ph_4 stage_1 fin_err VDD VSS sg13g2_a21o_1
x120 n220 n72 n74 VDD VSS sg13g2_nand2_1
x121 n222 bitn_2 ph_4 VDD VSS sg13g2_nand2b_1
x122 n223 n220 n222 VDD VSS sg13g2_nor2_1
x123 n224 fin n223 VDD VSS sg13g2_nor2b_1
x124 n227 n225 req_s2 VDD VSS sg13g2_nor2b_1
x125 n228 n225 req_s2 VDD VSS sg13g2_nand2b_1
x126 n230 n225 n224 n229 VDD VSS sg13g2_a21oi_1
x127 n231 n227 n230 VDD VSS sg13g2_nor2_1
x128 n232 req_s2 n225 VDD VSS sg13g2_nor2_1
x129 n233 ph_4 fin n232 VDD VSS sg13g2_a21oi_1
x130 n234 n233 VDD VSS sg13g2_inv_1
x131 n235 n219 n233 VDD VSS sg13g2_and2_1
x132 n236 ph_4 n219 VDD VSS sg13g2_nand2_1
x133 n237 n236 n198 VDD VSS sg13g2_nor2b_1
x134 n238 n81 stage_1 VDD VSS sg13g2_nor2_1
x135 n239 n146 n170 VDD VSS sg13g2_nand2_1
x136 n240 n144 n239 VDD VSS sg13g2_and2_1
x137 n241 n140 n240 VDD VSS sg13g2_nor2_1
x138 n242 n141 n241 VDD VSS sg13g2_or2_1
x139 n243 n137 n242 VDD VSS sg13g2_nand2_1
x140 n244 n138 n243 VDD VSS sg13g2_and2_1
x141 n245 n177 n244 n161 VDD VSS sg13g2_a21oi_1
x142 n246 n127 n245 VDD VSS sg13g2_nor2_1
x143 n247 n118 n125 n119 VDD VSS sg13g2_o21ai_1
x144 n248 n246 n247 VDD VSS sg13g2_or2_1
x145 n249 n110 n114 n115 n248 VDD VSS sg13g2_a22oi_1
x146 n250 n173 n249 VDD VSS sg13g2_nand2_1
x147 n251 tgt_11 n102 n250 VDD VSS sg13g2_nand3_1
x148 n252 n187 n251 n179 VDD VSS sg13g2_a21oi_1
x149 n254 n59 cnt_f_11 VDD VSS sg13g2_nand2_1
x150 n255 cnt_f_11 tgt_11 VDD VSS sg13g2_nand2b_1
x151 n256 n254 n255 VDD VSS sg13g2_and2_1
x152 n258 tgt_10 cnt_f_10 VDD VSS sg13g2_nor2b_1
x153 n260 tgt_9 cnt_f_9 VDD VSS sg13g2_nand2b_1
x154 n261 cnt_f_9 tgt_9 VDD VSS sg13g2_nand2b_1
x155 n262 n260 n261 VDD VSS sg13g2_nand2_1
x156 n264 tgt_8 cnt_f_8 VDD VSS sg13g2_nand2b_1
x157 n265 cnt_f_8 tgt_8 VDD VSS sg13g2_nand2b_1
x158 n266 n264 n265 VDD VSS sg13g2_nand2_1
x159 n267 n260 n264 VDD VSS sg13g2_nand2_1
x160 n268 n261 n265 VDD VSS sg13g2_nand2_1
x161 n269 n262 n266 VDD VSS sg13g2_nor2_1
x162 n271 tgt_7 cnt_f_7 VDD VSS sg13g2_nor2b_1
x163 n272 cnt_f_7 tgt_7 VDD VSS sg13g2_nand2b_1
x164 n273 n271 n272 VDD VSS sg13g2_nor2b_1
x165 n275 tgt_6 cnt_f_6 VDD VSS sg13g2_nor2b_1
x166 n276 tgt_6 cnt_f_6 VDD VSS sg13g2_nand2b_1
x167 n277 cnt_f_6 tgt_6 VDD VSS sg13g2_nor2b_1
x168 n278 cnt_f_6 tgt_6 VDD VSS sg13g2_nand2b_1
x169 n279 n275 n277 VDD VSS sg13g2_nor2_1
x170 n280 n273 n279 VDD VSS sg13g2_nand2_1
x171 n282 tgt_4 cnt_f_4 VDD VSS sg13g2_nand2b_1
x172 n283 n282 VDD VSS sg13g2_inv_1
x173 n284 cnt_f_4 tgt_4 VDD VSS sg13g2_nand2b_1
x174 n285 n282 n284 VDD VSS sg13g2_nand2_1
x175 n287 tgt_5 cnt_f_5 VDD VSS sg13g2_nand2b_1
x176 n288 cnt_f_5 tgt_5 VDD VSS sg13g2_nand2b_1
x177 n289 n287 n288 VDD VSS sg13g2_nand2_1
x178 n290 n282 n287 VDD VSS sg13g2_nand2_1
x179 n291 n284 n288 VDD VSS sg13g2_nand2_1
x180 n292 n285 n289 VDD VSS sg13g2_nor2_1
x181 n294 cnt_f_3 tgt_3 VDD VSS sg13g2_nor2b_1
x182 n295 tgt_3 cnt_f_3 VDD VSS sg13g2_nand2b_1
x183 n297 cnt_f_2 tgt_2 VDD VSS sg13g2_nand2b_1
x184 n298 tgt_2 cnt_f_2 VDD VSS sg13g2_nor2b_1
x185 n300 tgt_1 cnt_f_1 VDD VSS sg13g2_nand2b_1
x186 n301 cnt_f_1 tgt_1 VDD VSS sg13g2_nor2b_1
x187 n302 cnt_f_0 tgt_0 VDD VSS sg13g2_nor2b_1
x188 n303 n300 n302 n301 VDD VSS sg13g2_a21oi_1
x189 n304 n297 n303 n298 VDD VSS sg13g2_a21oi_1
x190 n305 n294 n304 n295 VDD VSS sg13g2_o21ai_1
x191 n306 n288 n290 n292 n305 VDD VSS sg13g2_a22oi_1
x192 n307 n272 n275 n271 VDD VSS sg13g2_a21oi_1
x193 n308 n280 n306 n307 VDD VSS sg13g2_o21ai_1
x194 n309 n261 n267 n269 n308 VDD VSS sg13g2_a22oi_1
x195 n310 n261 n267 n269 n308 n258 VDD VSS sg13g2_a221oi_1
x196 n311 cnt_f_10 tgt_10 VDD VSS sg13g2_nand2b_1
x197 n312 n258 n311 VDD VSS sg13g2_nor2b_1
x198 n313 tgt_0 n85 VDD VSS sg13g2_nor2_1
x199 n314 n302 n313 VDD VSS sg13g2_nor2_1
x200 n315 n312 n314 VDD VSS sg13g2_nand2_1
x201 n316 n294 n295 VDD VSS sg13g2_nand2b_1
x202 n317 tgt_2 cnt_f_2 VDD VSS sg13g2_xor2_1
x203 n318 n315 n316 n317 VDD VSS sg13g2_nor3_1
x204 n319 tgt_1 cnt_f_1 VDD VSS sg13g2_xor2_1
x205 n320 n280 n285 n289 n319 VDD VSS sg13g2_nor4_1
x206 n321 n256 n269 n318 n320 VDD VSS sg13g2_nand4_1
x207 n322 n255 n311 n321 VDD VSS sg13g2_nand3_1
x208 n323 n310 n322 VDD VSS sg13g2_nor2_1
x209 n324 tgt_0 n85 n300 VDD VSS sg13g2_o21ai_1
x210 n325 n301 n324 VDD VSS sg13g2_nand2b_1
x211 n326 n325 n297 VDD VSS sg13g2_nand2b_1
x212 n327 n298 n326 VDD VSS sg13g2_nand2b_1
x213 n328 n327 n295 VDD VSS sg13g2_nand2b_1
x214 n329 n294 n328 VDD VSS sg13g2_nand2b_1
x215 n330 n287 n291 n292 n329 VDD VSS sg13g2_a22oi_1
x216 n331 n280 n330 VDD VSS sg13g2_nor2_1
x217 n332 n271 n278 n272 VDD VSS sg13g2_o21ai_1
x218 n333 n331 n332 VDD VSS sg13g2_or2_1
x219 n334 n260 n268 n269 n333 VDD VSS sg13g2_a22oi_1
x220 n335 n59 cnt_f_11 n311 n334 n258 VDD VSS sg13g2_a221oi_1
x221 n336 n323 n335 VDD VSS sg13g2_nor2_1
x222 n337 n256 n336 VDD VSS sg13g2_or2_1
x223 n338 n252 n337 VDD VSS sg13g2_nor2_1
x224 n339 n252 n337 VDD VSS sg13g2_or2_1
x225 n340 n167 n249 n188 VDD VSS sg13g2_mux2_1
x226 n341 n174 n340 VDD VSS sg13g2_xnor2_1
x227 n342 n310 n322 n254 VDD VSS sg13g2_o21ai_1
x228 n343 n334 n309 n342 VDD VSS sg13g2_mux2_1
x229 n344 n312 n343 VDD VSS sg13g2_xnor2_1
x230 n345 n341 n344 VDD VSS sg13g2_nand2_1
x231 n346 n165 n248 n188 VDD VSS sg13g2_mux2_1
x232 n347 n107 n346 VDD VSS sg13g2_xnor2_1
x233 n348 n333 n308 n342 VDD VSS sg13g2_mux2_1
x234 n349 n266 n348 VDD VSS sg13g2_xor2_1
x235 n350 n347 n349 VDD VSS sg13g2_and2_1
x236 n351 n264 n333 VDD VSS sg13g2_nand2_1
x237 n352 n308 n264 VDD VSS sg13g2_nand2b_1
x238 n353 n265 n351 n342 VDD VSS sg13g2_a21oi_1
x239 n354 n265 n342 n352 VDD VSS sg13g2_nand3_1
x240 n355 n353 n354 VDD VSS sg13g2_nor2b_1
x241 n356 n262 n355 VDD VSS sg13g2_xor2_1
x242 n357 n105 n163 n164 VDD VSS sg13g2_nand3_1
x243 n358 n106 n357 VDD VSS sg13g2_and2_1
x244 n359 n105 n248 VDD VSS sg13g2_nand2_1
x245 n360 n106 n188 n359 VDD VSS sg13g2_nand3_1
x246 n361 n188 n358 n360 VDD VSS sg13g2_o21ai_1
x247 n362 n112 n361 VDD VSS sg13g2_xnor2_1
x248 n363 n350 n356 n362 VDD VSS sg13g2_nor3_1
x249 n364 n275 n330 n278 VDD VSS sg13g2_o21ai_1
x250 n365 n276 n306 n277 VDD VSS sg13g2_a21oi_1
x251 n366 n364 n365 n342 VDD VSS sg13g2_mux2_1
x252 n367 n273 n366 VDD VSS sg13g2_xnor2_1
x253 n368 n124 n162 VDD VSS sg13g2_nor2_1
x254 n369 n123 n368 VDD VSS sg13g2_nor2_1
x255 n370 n123 n245 n125 VDD VSS sg13g2_o21ai_1
x256 n371 n188 n370 VDD VSS sg13g2_nand2_1
x257 n372 n188 n369 n371 VDD VSS sg13g2_o21ai_1
x258 n373 n120 n372 VDD VSS sg13g2_xor2_1
x259 n374 n367 n373 VDD VSS sg13g2_nor2_1
x260 n375 n245 n162 n189 VDD VSS sg13g2_mux2_1
x261 n376 n126 n375 VDD VSS sg13g2_xor2_1
x262 n377 n330 n306 n342 VDD VSS sg13g2_mux2_1
x263 n378 n279 n377 VDD VSS sg13g2_xnor2_1
x264 n379 n376 n378 VDD VSS sg13g2_nor2_1
x265 n380 n171 n314 VDD VSS sg13g2_nor2_1
x266 n381 n313 n302 n342 VDD VSS sg13g2_mux2_1
x267 n382 n319 n381 VDD VSS sg13g2_xor2_1
x268 n383 n170 n149 n189 VDD VSS sg13g2_mux2_1
x269 n384 n169 n383 VDD VSS sg13g2_xnor2_1
x270 n385 n380 n382 n384 VDD VSS sg13g2_o21ai_1
x271 n386 n240 n150 n189 VDD VSS sg13g2_mux2_1
x272 n387 n180 n386 VDD VSS sg13g2_xnor2_1
x273 n388 n325 n303 n342 VDD VSS sg13g2_mux2_1
x274 n389 n317 n388 VDD VSS sg13g2_xnor2_1
x275 n390 n380 n382 n387 n389 VDD VSS sg13g2_a22oi_1
x276 n391 n242 n152 n189 VDD VSS sg13g2_mux2_1
x277 n392 n172 n391 VDD VSS sg13g2_xor2_1
x278 n393 n327 n304 n342 VDD VSS sg13g2_mux2_1
x279 n394 n316 n393 VDD VSS sg13g2_xnor2_1
x280 n395 n387 n389 VDD VSS sg13g2_nor2_1
x281 n396 n385 n390 n392 n394 n395 VDD VSS sg13g2_a221oi_1
x282 n397 n329 n305 n342 VDD VSS sg13g2_mux2_1
x283 n398 n285 n397 VDD VSS sg13g2_xnor2_1
x284 n399 n244 n154 n189 VDD VSS sg13g2_mux2_1
x285 n400 n176 n399 VDD VSS sg13g2_xor2_1
x286 n401 n398 n400 VDD VSS sg13g2_nand2_1
x287 n402 n392 n394 n401 VDD VSS sg13g2_o21ai_1
x288 n403 n282 n329 VDD VSS sg13g2_nand2_1
x289 n404 n284 n403 VDD VSS sg13g2_nand2_1
x290 n405 n283 n305 n284 VDD VSS sg13g2_o21ai_1
x291 n406 n342 n405 VDD VSS sg13g2_nand2_1
x292 n407 n342 n404 n406 VDD VSS sg13g2_o21ai_1
x293 n408 n289 n407 VDD VSS sg13g2_xnor2_1
x294 n409 n155 n158 VDD VSS sg13g2_nand2_1
x295 n410 n134 n244 n157 VDD VSS sg13g2_a21oi_1
x296 n411 n410 n409 n189 VDD VSS sg13g2_mux2_1
x297 n412 n175 n411 VDD VSS sg13g2_xor2_1
x298 n413 n398 n400 VDD VSS sg13g2_nor2_1
x299 n414 n408 n412 n413 VDD VSS sg13g2_a21oi_1
x300 n415 n396 n402 n414 VDD VSS sg13g2_o21ai_1
x301 n416 n408 n412 VDD VSS sg13g2_nor2_1
x302 n417 n376 n378 n416 VDD VSS sg13g2_a21oi_1
x303 n418 n415 n417 n379 VDD VSS sg13g2_a21oi_1
x304 n419 n347 n349 n367 n373 VDD VSS sg13g2_a22oi_1
x305 n420 n374 n418 n419 VDD VSS sg13g2_o21ai_1
x306 n421 n347 n349 VDD VSS sg13g2_nor2_1
x307 n422 n356 n362 n421 VDD VSS sg13g2_a21oi_1
x308 n423 n420 n422 n363 VDD VSS sg13g2_a21o_1
x309 n424 n252 n337 VDD VSS sg13g2_nand2_1
x310 n425 n341 n344 n424 VDD VSS sg13g2_o21ai_1
x311 n426 n345 n423 n425 VDD VSS sg13g2_a21oi_1
x312 n427 n345 n423 n425 VDD VSS sg13g2_a21o_1
x313 n428 n339 n427 trial_6 VDD VSS sg13g2_a21oi_1
x314 n429 acc_6 n338 n426 VDD VSS sg13g2_nor3_1
x315 n430 n87 n428 n429 VDD VSS sg13g2_nor3_1
x316 n431 n238 n430 n203 VDD VSS sg13g2_o21ai_1
x317 fin_code_6 n81 n236 n237 n431 VDD VSS sg13g2_a22oi_1
x318 n432 stage_1 n88 VDD VSS sg13g2_nor2_1
x319 n433 n339 n427 trial_5 VDD VSS sg13g2_a21oi_1
x320 n434 acc_5 n338 n426 VDD VSS sg13g2_nor3_1
x321 n435 n87 n433 n434 VDD VSS sg13g2_nor3_1
x322 n436 n432 n435 n203 VDD VSS sg13g2_o21ai_1
x323 fin_code_5 n88 n236 n237 n436 VDD VSS sg13g2_a22oi_1
x324 n437 stage_1 n89 VDD VSS sg13g2_nor2_1
x325 n438 n339 n427 trial_4 VDD VSS sg13g2_a21oi_1
x326 n439 acc_4 n338 n426 VDD VSS sg13g2_nor3_1
x327 n440 n87 n438 n439 VDD VSS sg13g2_nor3_1
x328 n441 n437 n440 n203 VDD VSS sg13g2_o21ai_1
x329 fin_code_4 n89 n236 n237 n441 VDD VSS sg13g2_a22oi_1
x330 n442 stage_1 n90 VDD VSS sg13g2_nor2_1
x331 n443 n339 n427 trial_3 VDD VSS sg13g2_a21oi_1
x332 n444 acc_3 n338 n426 VDD VSS sg13g2_nor3_1
x333 n445 n87 n443 n444 VDD VSS sg13g2_nor3_1
x334 n446 n442 n445 n203 VDD VSS sg13g2_o21ai_1
x335 fin_code_3 n90 n236 n237 n446 VDD VSS sg13g2_a22oi_1
x336 n447 stage_1 n91 VDD VSS sg13g2_nor2_1
x337 n448 n339 n427 trial_2 VDD VSS sg13g2_a21oi_1
x338 n449 acc_2 n338 n426 VDD VSS sg13g2_nor3_1
x339 n450 n87 n448 n449 VDD VSS sg13g2_nor3_1
x340 n451 n447 n450 n203 VDD VSS sg13g2_o21ai_1
x341 fin_code_2 n91 n236 n237 n451 VDD VSS sg13g2_a22oi_1
x342 n452 stage_1 n92 VDD VSS sg13g2_nor2_1
x343 n453 n339 n427 trial_1 VDD VSS sg13g2_a21oi_1
x344 n454 acc_1 n338 n426 VDD VSS sg13g2_nor3_1
x345 n455 n87 n453 n454 VDD VSS sg13g2_nor3_1
x346 n456 n452 n455 n203 VDD VSS sg13g2_o21ai_1
x347 fin_code_1 n92 n236 n237 n456 VDD VSS sg13g2_a22oi_1
x348 n457 stage_1 n93 VDD VSS sg13g2_nor2_1
x349 n458 n339 n427 trial_0 VDD VSS sg13g2_a21oi_1
x350 n459 acc_0 n338 n426 VDD VSS sg13g2_nor3_1
x351 n460 n87 n458 n459 VDD VSS sg13g2_nor3_1
x352 n461 n457 n460 n203 VDD VSS sg13g2_o21ai_1
x353 fin_code_0 n93 n236 n237 n461 VDD VSS sg13g2_a22oi_1
x354 n462 fail ph_1 VDD VSS sg13g2_nor2b_1
x355 n463 n216 n462 VDD VSS sg13g2_nand2_1
x356 n464 n463 VDD VSS sg13g2_inv_1
x357 n465 stage_2 ph_4 VDD VSS sg13g2_nand2_1
x358 n466 ph_4 n87 n206 n219 VDD VSS sg13g2_nand4_1
x359 n467 n69 n466 VDD VSS sg13g2_or2_1
x360 n468 ph_4 n228 stage_1 VDD VSS sg13g2_o21ai_1
x361 n469 n467 n468 VDD VSS sg13g2_nand2_1
x362 n470 cyc_0 n214 VDD VSS sg13g2_nand2_1
x363 n472 cyc_1 n470 ph_3 VDD VSS sg13g2_o21ai_1
x364 n473 n228 n466 n472 VDD VSS sg13g2_nand3_1
x365 n474 stage_1 n94 VDD VSS sg13g2_nor2_1
x366 n475 n339 n427 trial_7 VDD VSS sg13g2_a21oi_1
x367 n476 acc_7 n338 n426 VDD VSS sg13g2_nor3_1
x368 n477 n87 n475 n476 VDD VSS sg13g2_nor3_1
x369 n478 n474 n477 n203 VDD VSS sg13g2_o21ai_1
x370 fin_code_7 n94 n236 n237 n478 VDD VSS sg13g2_a22oi_1
x371 n479 ph_4 n225 VDD VSS sg13g2_nand2b_1
x372 n480 n233 n479 VDD VSS sg13g2_nand2_1
x373 n481 n229 n224 VDD VSS sg13g2_nor2b_1
x374 n482 stage_2 n480 n481 VDD VSS sg13g2_a21o_1
x375 n484 n49 ack_s2 VDD VSS sg13g2_nor2_1
x376 n485 cyc_0 cyc_1 cyc_2 VDD VSS sg13g2_and3_1
x377 n486 n485 VDD VSS sg13g2_inv_1
x378 n487 cyc_3 n211 n486 VDD VSS sg13g2_nor3_1
x379 n488 ack_s2 n487 VDD VSS sg13g2_nor2_1
x380 n489 ph_5 n488 VDD VSS sg13g2_nand2_1
x381 n490 cyc_3 cyc_4 n485 VDD VSS sg13g2_and3_1
x382 n491 cyc_5 n490 VDD VSS sg13g2_and2_1
x383 n492 cyc_6 n491 VDD VSS sg13g2_and2_1
x384 n493 cyc_7 n492 VDD VSS sg13g2_and2_1
x385 n495 ph_2 n493 VDD VSS sg13g2_nand2_1
x386 n496 n489 n495 VDD VSS sg13g2_nand2_1
x387 n497 n493 ph_2 VDD VSS sg13g2_nand2b_1
x388 n498 ph_3 cyc_0 n78 n214 VDD VSS sg13g2_nand4_1
x389 n499 n498 VDD VSS sg13g2_inv_1
x390 n500 n497 n498 VDD VSS sg13g2_nand2_1
x391 ring stop_s2 go VDD VSS sg13g2_nor2b_1
x392 rclr_n clr_q arst_n VDD VSS sg13g2_nor2b_1
x393 n505 n216 ph_1 VDD VSS sg13g2_nor2b_1
x394 n506 n49 n488 VDD VSS sg13g2_nor2_1
x395 n507 n505 n506 VDD VSS sg13g2_or2_1
x396 n508 ph_2 ph_3 ph_1 VDD VSS sg13g2_nor3_1
x397 n509 ph_5 n479 VDD VSS sg13g2_nor2_1
x398 n510 ph_4 ph_1 VDD VSS sg13g2_nor2_1
x399 n511 ph_1 n479 VDD VSS sg13g2_nor2_1
x400 n512 n508 n509 n234 VDD VSS sg13g2_a21o_1
x401 n513 cyc_5 n490 VDD VSS sg13g2_nor2_1
x402 n514 ph_2 ph_1 n484 VDD VSS sg13g2_nor3_1
x403 n515 n484 n508 VDD VSS sg13g2_nor2b_1
x404 n516 n491 n512 n513 n515 VDD VSS sg13g2_nor4_1
x405 n517 cyc_5 n512 n516 VDD VSS sg13g2_a21o_1
x406 n518 cyc_3 n485 cyc_4 VDD VSS sg13g2_a21oi_1
x407 n519 n490 n512 n515 n518 VDD VSS sg13g2_nor4_1
x408 n520 cyc_4 n512 n519 VDD VSS sg13g2_a21o_1
x409 n521 cyc_3 n485 VDD VSS sg13g2_xnor2_1
x410 n522 n489 n508 n521 VDD VSS sg13g2_a21oi_1
x411 n523 n522 cyc_3 n512 VDD VSS sg13g2_mux2_1
x412 n524 ph_2 ph_3 n484 n505 VDD VSS sg13g2_nor4_1
x413 n525 cyc_0 cyc_1 cyc_2 VDD VSS sg13g2_a21oi_1
x414 n526 n485 n512 n524 n525 VDD VSS sg13g2_nor4_1
x415 n527 cyc_2 n512 n526 VDD VSS sg13g2_a21o_1
x416 n528 cyc_0 cyc_1 VDD VSS sg13g2_xnor2_1
x417 n529 n472 n514 n528 VDD VSS sg13g2_a21oi_1
x418 n530 n512 n529 VDD VSS sg13g2_nor2_1
x419 n531 n78 n512 n530 VDD VSS sg13g2_a21oi_1
x420 n532 cyc_0 n512 n515 VDD VSS sg13g2_nor3_1
x421 n533 cyc_0 n512 n532 VDD VSS sg13g2_a21o_1
x422 n534 ph_5 n225 VDD VSS sg13g2_nor2_1
x423 n535 n232 n487 VDD VSS sg13g2_nor2b_1
x424 n536 n484 n534 n535 VDD VSS sg13g2_o21ai_1
x425 n537 n49 n227 n536 n80 VDD VSS sg13g2_a22oi_1
x426 n538 cnt_rd_11 cnt_f_11 n467 VDD VSS sg13g2_mux2_1
x427 n539 cnt_rd_11 n463 VDD VSS sg13g2_nand2_1
x428 n540 n57 n463 n539 VDD VSS sg13g2_o21ai_1
x429 n541 target_11 n227 VDD VSS sg13g2_nand2_1
x430 n542 n59 n227 n541 VDD VSS sg13g2_o21ai_1
x431 n543 ph_4 n229 n480 VDD VSS sg13g2_a21o_1
x432 n544 n95 n189 n199 VDD VSS sg13g2_a21oi_1
x433 n545 ph_4 n544 n543 VDD VSS sg13g2_a21oi_1
x434 n546 n83 n543 n545 VDD VSS sg13g2_a21oi_1
x435 n547 n220 n543 bitn_2 VDD VSS sg13g2_o21ai_1
x436 n548 ph_4 n228 n547 VDD VSS sg13g2_o21ai_1
x437 n549 cyc_7 n492 VDD VSS sg13g2_nor2_1
x438 n550 n493 n512 n515 n549 VDD VSS sg13g2_nor4_1
x439 n551 cyc_7 n512 n550 VDD VSS sg13g2_a21o_1
x440 n552 n232 n462 n505 n511 VDD VSS sg13g2_nor4_1
x441 n553 n466 n552 VDD VSS sg13g2_nand2_1
x442 n554 n227 n510 n553 n96 VDD VSS sg13g2_a22oi_1
x443 n555 ph_2 n489 n493 VDD VSS sg13g2_nand3_1
x444 n556 n497 n506 n555 n98 VDD VSS sg13g2_a22oi_1
x445 n557 n489 n499 go VDD VSS sg13g2_a21oi_1
x446 n558 n472 n506 n557 VDD VSS sg13g2_a21oi_1
x447 n559 n234 n498 clr_q VDD VSS sg13g2_o21ai_1
x448 n560 ph_3 n480 n559 VDD VSS sg13g2_o21ai_1
x449 n561 n227 n510 n553 busy VDD VSS sg13g2_a22oi_1
x450 n562 n561 VDD VSS sg13g2_inv_1
x451 n563 stage_2 n233 n479 VDD VSS sg13g2_nand3_1
x452 n564 n543 n563 VDD VSS sg13g2_and2_1
x453 n565 acc_7 n189 VDD VSS sg13g2_xor2_1
x454 n566 acc_6 n188 VDD VSS sg13g2_nand2_1
x455 n567 acc_5 n189 VDD VSS sg13g2_xor2_1
x456 n568 acc_1 n188 VDD VSS sg13g2_nand2_1
x457 n569 acc_1 n189 VDD VSS sg13g2_xnor2_1
x458 n570 acc_0 n569 VDD VSS sg13g2_nand2_1
x459 n571 n67 n189 VDD VSS sg13g2_xnor2_1
x460 n572 n568 n570 n571 VDD VSS sg13g2_a21o_1
x461 n573 acc_3 n189 VDD VSS sg13g2_xnor2_1
x462 n574 n572 n573 VDD VSS sg13g2_nand2b_1
x463 n575 n189 n202 n574 VDD VSS sg13g2_o21ai_1
x464 n576 acc_4 n189 VDD VSS sg13g2_xor2_1
x465 n577 n576 n575 VDD VSS sg13g2_nor2b_1
x466 n578 n567 n577 VDD VSS sg13g2_nand2b_1
x467 n579 acc_5 acc_4 n188 VDD VSS sg13g2_o21ai_1
x468 n580 acc_6 n189 VDD VSS sg13g2_xor2_1
x469 n581 n578 n579 n580 VDD VSS sg13g2_a21o_1
x470 n582 n566 n581 n565 VDD VSS sg13g2_a21oi_1
x471 n583 n565 n566 n581 VDD VSS sg13g2_nand3_1
x472 n584 n69 n582 VDD VSS sg13g2_nor2_1
x473 n585 n69 n544 n583 n584 n564 VDD VSS sg13g2_a221oi_1
x474 n586 n95 n564 n585 ph_4 VDD VSS sg13g2_a22oi_1
x475 n590 cnt_0 cnt_1 cnt_2 VDD VSS sg13g2_nand3_1
x476 n591 n51 n590 VDD VSS sg13g2_nor2_1
x477 n594 cnt_4 cnt_5 n591 VDD VSS sg13g2_nand3_1
x478 n596 cnt_4 cnt_5 cnt_6 n591 VDD VSS sg13g2_nand4_1
x479 n597 n53 n596 VDD VSS sg13g2_nor2_1
x480 n599 cnt_8 n597 VDD VSS sg13g2_and2_1
x481 n601 cnt_9 n599 VDD VSS sg13g2_nand2_1
x482 n602 cnt_9 cnt_10 cnt_11 n599 VDD VSS sg13g2_nand4_1
x483 n603 n55 n601 VDD VSS sg13g2_xnor2_1
x484 n604 n602 n603 VDD VSS sg13g2_nand2_1
x485 n605 cnt_9 n599 VDD VSS sg13g2_xnor2_1
x486 n606 n602 n605 VDD VSS sg13g2_nand2_1
x487 n607 ph_4 bitn_0 VDD VSS sg13g2_and2_1
x488 n608 n223 n543 n607 VDD VSS sg13g2_nor3_1
x489 n609 bitn_1 n608 VDD VSS sg13g2_nor2_1
x490 n610 n72 bitn_0 n543 VDD VSS sg13g2_nor3_1
x491 n611 ph_4 n610 n609 VDD VSS sg13g2_a21oi_1
x492 n612 bitn_0 n543 n608 VDD VSS sg13g2_a21o_1
x493 n613 cnt_8 n597 VDD VSS sg13g2_nor2_1
x494 n614 n599 n613 n602 VDD VSS sg13g2_o21ai_1
x495 n615 n53 n596 VDD VSS sg13g2_and2_1
x496 n616 n597 n615 n602 VDD VSS sg13g2_o21ai_1
x497 n617 cnt_6 n594 VDD VSS sg13g2_xor2_1
x498 n618 n602 n617 VDD VSS sg13g2_nand2_1
x499 n619 cnt_4 n591 cnt_5 VDD VSS sg13g2_a21o_1
x500 n620 n594 n619 VDD VSS sg13g2_nand2_1
x501 n621 n602 n620 VDD VSS sg13g2_nand2_1
x502 n622 cnt_4 n591 VDD VSS sg13g2_xnor2_1
x503 n623 n602 n622 VDD VSS sg13g2_nand2_1
x504 n624 n70 n188 n566 VDD VSS sg13g2_o21ai_1
x505 n625 ph_4 n624 VDD VSS sg13g2_nand2_1
x506 n626 acc_6 n543 VDD VSS sg13g2_nand2_1
x507 n627 n543 n625 n626 VDD VSS sg13g2_o21ai_1
x508 n628 trial_5 n188 VDD VSS sg13g2_nor2_1
x509 n629 acc_5 n189 ph_4 VDD VSS sg13g2_o21ai_1
x510 n630 n628 n629 VDD VSS sg13g2_or2_1
x511 n631 acc_5 n543 VDD VSS sg13g2_nand2_1
x512 n632 n543 n630 n631 VDD VSS sg13g2_o21ai_1
x513 n633 acc_4 trial_4 n189 VDD VSS sg13g2_mux2_1
x514 n634 ph_4 n633 VDD VSS sg13g2_nand2_1
x515 n635 acc_4 n543 VDD VSS sg13g2_nand2_1
x516 n636 n543 n634 n635 VDD VSS sg13g2_o21ai_1
x517 n637 acc_3 n189 ph_4 VDD VSS sg13g2_o21ai_1
x518 n638 n75 n189 n637 VDD VSS sg13g2_a21o_1
x519 n639 acc_3 n543 VDD VSS sg13g2_nand2_1
x520 n640 n543 n638 n639 VDD VSS sg13g2_o21ai_1
x521 n641 trial_2 n189 VDD VSS sg13g2_nand2_1
x522 n642 n67 n189 n641 VDD VSS sg13g2_o21ai_1
x523 n643 ph_4 n642 VDD VSS sg13g2_nand2_1
x524 n644 acc_2 n543 VDD VSS sg13g2_nand2_1
x525 n645 n543 n643 n644 VDD VSS sg13g2_o21ai_1
x526 n646 n76 n188 n568 VDD VSS sg13g2_o21ai_1
x527 n647 ph_4 n646 VDD VSS sg13g2_nand2_1
x528 n648 acc_1 n543 VDD VSS sg13g2_nand2_1
x529 n649 n543 n647 n648 VDD VSS sg13g2_o21ai_1
x530 n650 trial_0 n188 VDD VSS sg13g2_nor2_1
x531 n651 n65 n188 n650 VDD VSS sg13g2_a21oi_1
x532 n652 ph_4 n651 n543 VDD VSS sg13g2_a21oi_1
x533 n653 n65 n543 n652 VDD VSS sg13g2_a21oi_1
x534 n654 n51 n590 VDD VSS sg13g2_and2_1
x535 n655 n591 n654 n602 VDD VSS sg13g2_o21ai_1
x536 n656 cnt_0 cnt_1 cnt_2 VDD VSS sg13g2_a21o_1
x537 n657 n590 n656 VDD VSS sg13g2_nand2_1
x538 n658 n602 n657 VDD VSS sg13g2_nand2_1
x539 n659 cnt_0 cnt_1 VDD VSS sg13g2_xnor2_1
x540 n660 n602 n659 VDD VSS sg13g2_nand2_1
x541 n661 cnt_0 n602 VDD VSS sg13g2_nand2_1
x542 n662 n578 n579 n580 VDD VSS sg13g2_nand3_1
x543 n663 n581 n662 n69 VDD VSS sg13g2_a21oi_1
x544 n664 bitn_1 bitn_0 VDD VSS sg13g2_nand2_1
x545 n665 ph_4 bitn_2 VDD VSS sg13g2_nand2_1
x546 n666 n664 n665 VDD VSS sg13g2_or2_1
x547 n667 n465 n625 n666 VDD VSS sg13g2_nand3_1
x548 n668 trial_6 n564 VDD VSS sg13g2_nand2_1
x549 n669 n564 n667 VDD VSS sg13g2_nand2b_1
x550 n670 n663 n669 n668 VDD VSS sg13g2_o21ai_1
x551 n671 acc_4 n188 n577 VDD VSS sg13g2_a21oi_1
x552 n672 n567 n671 VDD VSS sg13g2_xnor2_1
x553 n673 ph_4 bitn_1 n74 bitn_2 VDD VSS sg13g2_nand4_1
x554 n674 n630 n673 VDD VSS sg13g2_and2_1
x555 n675 stage_2 n672 n674 n465 n564 VDD VSS sg13g2_a221oi_1
x556 n676 trial_5 n564 n675 VDD VSS sg13g2_a21o_1
x557 n677 ph_4 n72 bitn_0 bitn_2 VDD VSS sg13g2_nand4_1
x558 n678 n634 n677 VDD VSS sg13g2_and2_1
x559 n679 n575 n576 VDD VSS sg13g2_xor2_1
x560 n680 n465 n678 n679 stage_2 n564 VDD VSS sg13g2_a221oi_1
x561 n681 trial_4 n564 n680 VDD VSS sg13g2_a21o_1
x562 n682 n67 n189 n572 VDD VSS sg13g2_o21ai_1
x563 n683 n573 n682 VDD VSS sg13g2_xnor2_1
x564 n684 n220 n665 VDD VSS sg13g2_nor2_1
x565 n685 stage_2 ph_4 n684 VDD VSS sg13g2_a21oi_1
x566 n686 stage_2 n683 n685 n638 VDD VSS sg13g2_a22oi_1
x567 n687 n564 n686 VDD VSS sg13g2_nor2_1
x568 n688 n75 n564 n687 VDD VSS sg13g2_a21oi_1
x569 n689 target_10 n227 VDD VSS sg13g2_nand2_1
x570 n690 n61 n227 n689 VDD VSS sg13g2_o21ai_1
x571 n691 tgt_9 target_9 n227 VDD VSS sg13g2_mux2_1
x572 n692 tgt_8 target_8 n227 VDD VSS sg13g2_mux2_1
x573 n693 tgt_7 target_7 n227 VDD VSS sg13g2_mux2_1
x574 n694 tgt_6 target_6 n227 VDD VSS sg13g2_mux2_1
x575 n695 tgt_5 target_5 n227 VDD VSS sg13g2_mux2_1
x576 n696 tgt_4 target_4 n227 VDD VSS sg13g2_mux2_1
x577 n697 tgt_3 target_3 n227 VDD VSS sg13g2_mux2_1
x578 n698 tgt_2 target_2 n227 VDD VSS sg13g2_mux2_1
x579 n699 tgt_1 target_1 n227 VDD VSS sg13g2_mux2_1
x580 n700 tgt_0 target_0 n227 VDD VSS sg13g2_mux2_1
x581 n701 cnt_rd_10 n463 VDD VSS sg13g2_nand2_1
x582 n702 n55 n463 n701 VDD VSS sg13g2_o21ai_1
x583 n703 cnt_9 cnt_rd_9 n463 VDD VSS sg13g2_mux2_1
x584 n704 cnt_8 cnt_rd_8 n463 VDD VSS sg13g2_mux2_1
x585 n705 cnt_rd_7 n463 VDD VSS sg13g2_nand2_1
x586 n706 n53 n463 n705 VDD VSS sg13g2_o21ai_1
x587 n707 cnt_6 cnt_rd_6 n463 VDD VSS sg13g2_mux2_1
x588 n708 cnt_5 cnt_rd_5 n463 VDD VSS sg13g2_mux2_1
x589 n709 cnt_4 cnt_rd_4 n463 VDD VSS sg13g2_mux2_1
x590 n710 cnt_rd_3 n463 VDD VSS sg13g2_nand2_1
x591 n711 n51 n463 n710 VDD VSS sg13g2_o21ai_1
x592 n712 cnt_2 n463 VDD VSS sg13g2_nor2_1
x593 n713 n63 n463 n712 VDD VSS sg13g2_a21oi_1
x594 n714 cnt_1 cnt_rd_1 n463 VDD VSS sg13g2_mux2_1
x595 n715 cnt_0 cnt_rd_0 n463 VDD VSS sg13g2_mux2_1
x596 n716 n568 n570 n571 VDD VSS sg13g2_nand3_1
x597 n717 n572 n716 n69 VDD VSS sg13g2_a21oi_1
x598 n718 n222 n664 n465 VDD VSS sg13g2_o21ai_1
x599 n719 ph_4 n642 n718 VDD VSS sg13g2_a21oi_1
x600 n720 n717 n719 VDD VSS sg13g2_nor2_1
x601 n721 n720 trial_2 n564 VDD VSS sg13g2_mux2_1
x602 n722 cnt_rd_10 cnt_f_10 n467 VDD VSS sg13g2_mux2_1
x603 n723 cnt_rd_9 cnt_f_9 n467 VDD VSS sg13g2_mux2_1
x604 n724 cnt_rd_8 cnt_f_8 n467 VDD VSS sg13g2_mux2_1
x605 n725 cnt_rd_7 cnt_f_7 n467 VDD VSS sg13g2_mux2_1
x606 n726 cnt_rd_6 cnt_f_6 n467 VDD VSS sg13g2_mux2_1
x607 n727 cnt_rd_5 cnt_f_5 n467 VDD VSS sg13g2_mux2_1
x608 n728 n55 n601 n57 VDD VSS sg13g2_o21ai_1
x609 n729 cnt_rd_4 cnt_f_4 n467 VDD VSS sg13g2_mux2_1
x610 n730 cnt_rd_3 cnt_f_3 n467 VDD VSS sg13g2_mux2_1
x611 n731 cnt_f_2 n467 VDD VSS sg13g2_nand2_1
x612 n732 n63 n467 n731 VDD VSS sg13g2_o21ai_1
x613 n733 cnt_rd_1 cnt_f_1 n467 VDD VSS sg13g2_mux2_1
x614 n734 cnt_rd_0 n467 VDD VSS sg13g2_nor2_1
x615 n735 n85 n467 n734 VDD VSS sg13g2_a21oi_1
x616 n736 acc_0 n569 VDD VSS sg13g2_xnor2_1
x617 n737 n72 bitn_0 n222 VDD VSS sg13g2_nor3_1
x618 n738 stage_2 ph_4 n737 VDD VSS sg13g2_a21oi_1
x619 n739 stage_2 n736 n738 n647 VDD VSS sg13g2_a22oi_1
x620 n740 n564 n739 VDD VSS sg13g2_nor2_1
x621 n741 n76 n564 n740 VDD VSS sg13g2_a21oi_1
x622 n742 trial_0 n564 VDD VSS sg13g2_nand2_1
x623 n743 bitn_1 n74 bitn_2 VDD VSS sg13g2_nor3_1
x624 n744 n651 n743 VDD VSS sg13g2_nor2_1
x625 n745 stage_2 n744 VDD VSS sg13g2_nor2_1
x626 n746 n201 n745 ph_4 VDD VSS sg13g2_o21ai_1
x627 n747 n564 n746 n742 VDD VSS sg13g2_o21ai_1
x628 n748 cyc_6 n491 VDD VSS sg13g2_nor2_1
x629 n749 n492 n512 n515 n748 VDD VSS sg13g2_nor4_1
x630 n750 cyc_6 n512 n749 VDD VSS sg13g2_a21o_1
x631 fail clk_t0 n537 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x632 cnt_f_0 clk_t0 n735 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x633 cnt_f_1 clk_t0 n733 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x634 cnt_f_2 clk_t0 n732 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x635 cnt_f_3 clk_t0 n730 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x636 cnt_f_4 clk_t0 n729 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x637 cnt_f_5 clk_t0 n727 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x638 cnt_f_6 clk_t0 n726 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x639 cnt_f_7 clk_t1 n725 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x640 cnt_f_8 clk_t1 n724 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x641 cnt_f_9 clk_t1 n723 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x642 cnt_f_10 clk_t1 n722 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x643 cnt_f_11 clk_t1 n538 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x644 cnt_rd_0 clk_t1 n715 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x645 cnt_rd_1 clk_t1 n714 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x646 cnt_rd_2 clk_t1 n713 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x647 cnt_rd_3 clk_t2 n711 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x648 cnt_rd_4 clk_t2 n709 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x649 cnt_rd_5 clk_t2 n708 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x650 cnt_rd_6 clk_t2 n707 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x651 cnt_rd_7 clk_t2 n706 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x652 cnt_rd_8 clk_t2 n704 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x653 cnt_rd_9 clk_t2 n703 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x654 cnt_rd_10 clk_t2 n702 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x655 cnt_rd_11 clk_t3 n540 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x656 tgt_0 clk_t3 n700 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x657 tgt_1 clk_t3 n699 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x658 tgt_2 clk_t3 n698 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x659 tgt_3 clk_t3 n697 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x660 tgt_4 clk_t3 n696 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x661 tgt_5 clk_t3 n695 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x662 tgt_6 clk_t3 n694 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x663 tgt_7 clk_t4 n693 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x664 tgt_8 clk_t4 n692 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x665 tgt_9 clk_t4 n691 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x666 tgt_10 clk_t4 n690 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x667 tgt_11 clk_t4 n542 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x668 acc_0 clk_t4 n653 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x669 acc_1 clk_t4 n649 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x670 acc_2 clk_t4 n645 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x671 acc_3 clk_t5 n640 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x672 acc_4 clk_t5 n636 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x673 acc_5 clk_t5 n632 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x674 acc_6 clk_t5 n627 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x675 acc_7 clk_t5 n546 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x676 bitn_0 clk_t5 n612 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x677 bitn_1 clk_t5 n611 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x678 bitn_2 clk_t5 n548 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x679 cyc_0 clk_t6 n533 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x680 cyc_1 clk_t6 n531 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x681 cyc_2 clk_t6 n527 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x682 cyc_3 clk_t6 n523 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x683 cyc_4 clk_t6 n520 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x684 cyc_5 clk_t6 n517 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x685 cyc_6 clk_t6 n750 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x686 cyc_7 clk_t6 n551 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x687 done clk_t7 n554 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x688 stop_req clk_t7 n556 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x689 go clk_t7 n558 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x690 clr_q clk_t7 n560 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x691 busy clk_t7 n562 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x692 trial_0 clk_t7 n747 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x693 trial_1 clk_t7 n741 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x694 trial_2 clk_t7 n721 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x695 trial_3 clk_t8 n688 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x696 trial_4 clk_t8 n681 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x697 trial_5 clk_t8 n676 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x698 trial_6 clk_t8 n670 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x699 trial_7 clk_t8 n586 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x700 cnt_0 rdiv_t0 n661 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x701 cnt_1 rdiv_t0 n660 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x702 cnt_2 rdiv_t0 n658 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x703 cnt_3 rdiv_t0 n655 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x704 cnt_4 rdiv_t0 n623 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x705 cnt_5 rdiv_t0 n621 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x706 cnt_6 rdiv_t0 n618 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x707 cnt_7 rdiv_t0 n616 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x708 cnt_8 rdiv_t1 n614 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x709 cnt_9 rdiv_t1 n606 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x710 cnt_10 rdiv_t1 n604 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x711 cnt_11 rdiv_t1 n728 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x712 n225 clk_t8 n235 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x713 ph_1 clk_t8 n507 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x714 ph_2 clk_t8 n500 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x715 ph_3 clk_t9 n473 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x716 ph_4 clk_t9 n464 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x717 ph_5 clk_t9 n496 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x718 n229 clk_t9 n231 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x719 stage_1 clk_t9 n469 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x720 stage_2 clk_t9 n482 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x721 req_s1 clk_t9 req arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x722 req_s2 clk_t9 req_s1 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x723 stop_s1 ring_clk stop_req rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x724 stop_s2 ring_clk stop_s1 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x725 ack_s1 clk_t10 stop_s2 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x726 ack_s2 clk_t10 ack_s1 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x727 mute_q busy VDD VSS sg13g2_buf_1
xu_rdiv rdiv rdiv_n ring_clk rdiv_n rclr_n_t1 VDD VSS sg13g2_dfrbp_1
xtree_clk_r clk_tr clk VDD VSS sg13g2_buf_8
xtree_clk_0 clk_t0 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_1 clk_t1 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_2 clk_t2 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_3 clk_t3 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_4 clk_t4 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_5 clk_t5 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_6 clk_t6 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_7 clk_t7 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_8 clk_t8 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_9 clk_t9 clk_tr VDD VSS sg13g2_buf_2
xtree_clk_10 clk_t10 clk_tr VDD VSS sg13g2_buf_2
xtree_arst_n_r arst_n_tr arst_n VDD VSS sg13g2_buf_8
xtree_arst_n_0 arst_n_t0 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_1 arst_n_t1 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_2 arst_n_t2 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_3 arst_n_t3 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_4 arst_n_t4 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_5 arst_n_t5 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_6 arst_n_t6 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_7 arst_n_t7 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_8 arst_n_t8 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_9 arst_n_t9 arst_n_tr VDD VSS sg13g2_buf_2
xtree_arst_n_10 arst_n_t10 arst_n_tr VDD VSS sg13g2_buf_2
xtree_rdiv_0 rdiv_t0 rdiv VDD VSS sg13g2_buf_2
xtree_rdiv_1 rdiv_t1 rdiv VDD VSS sg13g2_buf_2
xtree_rclr_n_0 rclr_n_t0 rclr_n VDD VSS sg13g2_buf_2
xtree_rclr_n_1 rclr_n_t1 rclr_n VDD VSS sg13g2_buf_2
.ends bp_trim_core_gates

.subckt bp_trim_gates clk rst_n en start target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ring mute busy done range_err VDD VDDC VSS
x0 code_q_7 n32 VDD VSS sg13g2_inv_1
x1 code_6 code_q_6 trial_i_6 busy VDD VSS sg13g2_mux2_1
x2 code_5 code_q_5 trial_i_5 busy VDD VSS sg13g2_mux2_1
x3 code_4 code_q_4 trial_i_4 busy VDD VSS sg13g2_mux2_1
x4 code_3 code_q_3 trial_i_3 busy VDD VSS sg13g2_mux2_1
x5 code_2 code_q_2 trial_i_2 busy VDD VSS sg13g2_mux2_1
x6 code_1 code_q_1 trial_i_1 busy VDD VSS sg13g2_mux2_1
x7 code_0 code_q_0 trial_i_0 busy VDD VSS sg13g2_mux2_1
x8 n49 busy req VDD VSS sg13g2_or2_1
x9 n51 busy trial_i_7 VDD VSS sg13g2_nand2_1
x10 code_7 n32 busy n51 VDD VSS sg13g2_o21ai_1
x11 aon_clr_n rst_n en VDD VSS sg13g2_and2_1
x12 req_clr_n busy aon_clr_n VDD VSS sg13g2_nor2b_1
x13 mute req mute_i VDD VSS sg13g2_or2_1
x14 n56 rst_n pg_ok VDD VSS sg13g2_and2_1
x15 n59 code_q_6 fin_code_i_6 fin_i VDD VSS sg13g2_mux2_1
x16 n61 range_err fin_err_i fin_i VDD VSS sg13g2_mux2_1
x17 n62 n32 fin_i VDD VSS sg13g2_nor2_1
x18 n64 fin_code_i_7 fin_i n62 VDD VSS sg13g2_a21oi_1
x19 n66 code_q_5 fin_code_i_5 fin_i VDD VSS sg13g2_mux2_1
x20 n68 code_q_4 fin_code_i_4 fin_i VDD VSS sg13g2_mux2_1
x21 n70 code_q_3 fin_code_i_3 fin_i VDD VSS sg13g2_mux2_1
x22 n72 code_q_2 fin_code_i_2 fin_i VDD VSS sg13g2_mux2_1
x23 n74 code_q_1 fin_code_i_1 fin_i VDD VSS sg13g2_mux2_1
x24 n76 code_q_0 fin_code_i_0 fin_i VDD VSS sg13g2_mux2_1
x25 code_q_0 gclk_t0 n76 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x26 code_q_1 gclk_t0 n74 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x27 code_q_2 gclk_t0 n72 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x28 code_q_3 gclk_t0 n70 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x29 code_q_4 gclk_t0 n68 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x30 code_q_5 gclk_t0 n66 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x31 code_q_6 gclk_t0 n59 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x32 n32 gclk_t0 n64 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x33 range_err gclk_t1 n61 rst_n_t1 VDD VSS sg13g2_dfrbpq_1
x34 pg_s1 clk_e n79 aon_clr_n VDD VSS sg13g2_dfrbpq_1
x35 pg_ok clk_e pg_s1 aon_clr_n VDD VSS sg13g2_dfrbpq_1
x36 req start n79 req_clr_n VDD VSS sg13g2_dfrbpq_1
x37 n79 VDD VSS sg13g2_tiehi
xg_iso[0].u_iso_fcode fin_code_i_0 pg_ok c_fin_code_0 VDD VSS sg13g2_and2_1
xg_iso[0].u_iso_trial trial_i_0 pg_ok c_trial_0 VDD VSS sg13g2_and2_1
xg_iso[1].u_iso_fcode fin_code_i_1 pg_ok c_fin_code_1 VDD VSS sg13g2_and2_1
xg_iso[1].u_iso_trial trial_i_1 pg_ok c_trial_1 VDD VSS sg13g2_and2_1
xg_iso[2].u_iso_fcode fin_code_i_2 pg_ok c_fin_code_2 VDD VSS sg13g2_and2_1
xg_iso[2].u_iso_trial trial_i_2 pg_ok c_trial_2 VDD VSS sg13g2_and2_1
xg_iso[3].u_iso_fcode fin_code_i_3 pg_ok c_fin_code_3 VDD VSS sg13g2_and2_1
xg_iso[3].u_iso_trial trial_i_3 pg_ok c_trial_3 VDD VSS sg13g2_and2_1
xg_iso[4].u_iso_fcode fin_code_i_4 pg_ok c_fin_code_4 VDD VSS sg13g2_and2_1
xg_iso[4].u_iso_trial trial_i_4 pg_ok c_trial_4 VDD VSS sg13g2_and2_1
xg_iso[5].u_iso_fcode fin_code_i_5 pg_ok c_fin_code_5 VDD VSS sg13g2_and2_1
xg_iso[5].u_iso_trial trial_i_5 pg_ok c_trial_5 VDD VSS sg13g2_and2_1
xg_iso[6].u_iso_fcode fin_code_i_6 pg_ok c_fin_code_6 VDD VSS sg13g2_and2_1
xg_iso[6].u_iso_trial trial_i_6 pg_ok c_trial_6 VDD VSS sg13g2_and2_1
xg_iso[7].u_iso_fcode fin_code_i_7 pg_ok c_fin_code_7 VDD VSS sg13g2_and2_1
xg_iso[7].u_iso_trial trial_i_7 pg_ok c_trial_7 VDD VSS sg13g2_and2_1
xu_cg gclk clk_e n49 VDD VSS sg13g2_lgcp_1
xu_clk_en clk_e clk en VDD VSS sg13g2_and2_1
xu_core gclk target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk c_ring c_busy c_done req code_q_0 code_q_1 code_q_2 code_q_3 code_q_4 code_q_5 code_q_6 code_q_7 n56 c_mute c_trial_0 c_trial_1 c_trial_2 c_trial_3 c_trial_4 c_trial_5 c_trial_6 c_trial_7 c_fin c_fin_err c_fin_code_0 c_fin_code_1 c_fin_code_2 c_fin_code_3 c_fin_code_4 c_fin_code_5 c_fin_code_6 c_fin_code_7 VDDC VSS bp_trim_core_gates
xu_iso_busy busy pg_ok c_busy VDD VSS sg13g2_and2_1
xu_iso_done done pg_ok c_done VDD VSS sg13g2_and2_1
xu_iso_fin fin_i pg_ok c_fin VDD VSS sg13g2_and2_1
xu_iso_fin_err fin_err_i pg_ok c_fin_err VDD VSS sg13g2_and2_1
xu_iso_mute mute_i pg_ok c_mute VDD VSS sg13g2_and2_1
xu_iso_ring ring pg_ok c_ring VDD VSS sg13g2_and2_1
xtree_gclk_0 gclk_t0 gclk VDD VSS sg13g2_buf_2
xtree_gclk_1 gclk_t1 gclk VDD VSS sg13g2_buf_2
xtree_rst_n_0 rst_n_t0 rst_n VDD VSS sg13g2_buf_2
xtree_rst_n_1 rst_n_t1 rst_n VDD VSS sg13g2_buf_2
.ends bp_trim_gates
