* bp_trim_gates: the trim logic rtl/bp_trim.sv on the kit's standard cells, in two supply
* domains: bp_trim_gates (always on, VDD) and its core bp_trim_core_gates (on VDDC).
* GENERATED FILE, DO NOT EDIT: written by tools/gates_spice.py (`make gates`) with
* Yosys 0.69+post from rtl/bp_trim.sv, mapped at sg13g2_stdcell_typ_1p20V_25C.lib (cells from
* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, which a deck includes).
* Edit the RTL or the generator and run `make gates`; tests/test_gates_spice.py fails when
* this file differs from a fresh run. spice/bp_trim_logic.spice adds VDDC's header switch.
* bp_trim_core_gates: 816 cells: 23 sg13g2_a21o_1, 68 sg13g2_a21oi_1, 10 sg13g2_a221oi_1, 19 sg13g2_a22oi_1, 18 sg13g2_and2_1, 1 sg13g2_and3_1, 1 sg13g2_buf_1, 26 sg13g2_buf_2, 2 sg13g2_buf_8, 1 sg13g2_dfrbp_1, 101 sg13g2_dfrbpq_1, 56 sg13g2_inv_1, 43 sg13g2_mux2_1, 88 sg13g2_nand2_1, 48 sg13g2_nand2b_1, 16 sg13g2_nand3_1, 3 sg13g2_nand3b_1, 10 sg13g2_nand4_1, 62 sg13g2_nor2_1, 28 sg13g2_nor2b_1, 36 sg13g2_nor3_1, 9 sg13g2_nor4_1, 88 sg13g2_o21ai_1, 10 sg13g2_or2_1, 4 sg13g2_or3_1, 1 sg13g2_or4_1, 33 sg13g2_xnor2_1, 11 sg13g2_xor2_1
* bp_trim_gates: 76 cells: 1 sg13g2_a21oi_1, 29 sg13g2_and2_1, 4 sg13g2_buf_2, 14 sg13g2_dfrbpq_1, 1 sg13g2_inv_1, 1 sg13g2_lgcp_1, 19 sg13g2_mux2_1, 1 sg13g2_nand2_1, 1 sg13g2_nor2_1, 1 sg13g2_nor2b_1, 1 sg13g2_o21ai_1, 2 sg13g2_or2_1, 1 sg13g2_tiehi
* Pins: the RTL's ports in order, buses from bit 0 up, then the supplies.

.subckt bp_trim_core_gates clk target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk ring busy done req code_q_0 code_q_1 code_q_2 code_q_3 code_q_4 code_q_5 code_q_6 code_q_7 code_q_8 code_q_9 arst_n mute_q trial_0 trial_1 trial_2 trial_3 trial_4 trial_5 trial_6 trial_7 trial_8 trial_9 fin fin_err fin_code_0 fin_code_1 fin_code_2 fin_code_3 fin_code_4 fin_code_5 fin_code_6 fin_code_7 fin_code_8 fin_code_9 VDD VSS
x0 n55 ph_5 VDD VSS sg13g2_inv_1
x1 n57 cnt_3 VDD VSS sg13g2_inv_1
x2 n59 cnt_7 VDD VSS sg13g2_inv_1
x3 n61 cnt_10 VDD VSS sg13g2_inv_1
x4 n63 cnt_11 VDD VSS sg13g2_inv_1
x5 n65 tgt_11 VDD VSS sg13g2_inv_1
x6 n67 cnt_rd_11 VDD VSS sg13g2_inv_1
x7 n69 tgt_10 VDD VSS sg13g2_inv_1
x8 n71 tgt_5 VDD VSS sg13g2_inv_1
x9 n73 tgt_2 VDD VSS sg13g2_inv_1
x10 n75 acc_4 VDD VSS sg13g2_inv_1
x11 n77 acc_5 VDD VSS sg13g2_inv_1
x12 n79 acc_6 VDD VSS sg13g2_inv_1
x13 n81 acc_7 VDD VSS sg13g2_inv_1
x14 n83 acc_3 VDD VSS sg13g2_inv_1
x15 n85 acc_1 VDD VSS sg13g2_inv_1
x16 n87 acc_0 VDD VSS sg13g2_inv_1
x17 n89 acc_2 VDD VSS sg13g2_inv_1
x18 n91 stage_2 VDD VSS sg13g2_inv_1
x19 n93 ph_4 VDD VSS sg13g2_inv_1
x20 n95 bitn_0 VDD VSS sg13g2_inv_1
x21 n96 trial_1 VDD VSS sg13g2_inv_1
x22 n98 cyc_1 VDD VSS sg13g2_inv_1
x23 n100 fail VDD VSS sg13g2_inv_1
x24 n101 code_q_8 VDD VSS sg13g2_inv_1
x25 n103 acc_9 VDD VSS sg13g2_inv_1
x26 n105 stage_1 VDD VSS sg13g2_inv_1
x27 n106 code_q_7 VDD VSS sg13g2_inv_1
x28 n107 code_q_6 VDD VSS sg13g2_inv_1
x29 n108 code_q_5 VDD VSS sg13g2_inv_1
x30 n109 code_q_4 VDD VSS sg13g2_inv_1
x31 n110 code_q_3 VDD VSS sg13g2_inv_1
x32 n111 code_q_2 VDD VSS sg13g2_inv_1
x33 n112 code_q_1 VDD VSS sg13g2_inv_1
x34 n113 code_q_0 VDD VSS sg13g2_inv_1
x35 n114 code_q_9 VDD VSS sg13g2_inv_1
x36 n115 trial_9 VDD VSS sg13g2_inv_1
x37 n116 done VDD VSS sg13g2_inv_1
x38 n118 cyc_0 cyc_1 VDD VSS sg13g2_and2_1
x39 n123 cyc_4 cyc_5 cyc_6 cyc_7 VDD VSS sg13g2_or4_1
x40 n126 cyc_2 cyc_3 n123 VDD VSS sg13g2_nor3_1
x41 n127 n118 n126 VDD VSS sg13g2_nand2_1
x42 n129 ph_1 fail VDD VSS sg13g2_nand2_1
x43 n130 n127 n129 VDD VSS sg13g2_nor2_1
x44 n131 n65 cnt_rd_11 VDD VSS sg13g2_nand2_1
x45 n133 n69 cnt_rd_10 VDD VSS sg13g2_nand2_1
x46 n136 cnt_rd_9 tgt_9 VDD VSS sg13g2_nand2b_1
x47 n137 tgt_9 cnt_rd_9 VDD VSS sg13g2_nor2b_1
x48 n138 tgt_9 cnt_rd_9 VDD VSS sg13g2_nand2b_1
x49 n141 cnt_rd_8 tgt_8 VDD VSS sg13g2_nor2b_1
x50 n142 tgt_8 cnt_rd_8 VDD VSS sg13g2_nand2b_1
x51 n145 tgt_7 cnt_rd_7 VDD VSS sg13g2_nor2b_1
x52 n146 tgt_7 cnt_rd_7 VDD VSS sg13g2_nand2b_1
x53 n147 cnt_rd_7 tgt_7 VDD VSS sg13g2_nor2b_1
x54 n148 cnt_rd_7 tgt_7 VDD VSS sg13g2_nand2b_1
x55 n149 n146 n148 VDD VSS sg13g2_nand2_1
x56 n152 tgt_6 cnt_rd_6 VDD VSS sg13g2_nor2b_1
x57 n153 n152 VDD VSS sg13g2_inv_1
x58 n154 cnt_rd_6 tgt_6 VDD VSS sg13g2_nor2b_1
x59 n155 n152 n154 VDD VSS sg13g2_nor2_1
x60 n156 n149 n155 VDD VSS sg13g2_nor2b_1
x61 n158 n71 cnt_rd_5 VDD VSS sg13g2_nand2_1
x62 n159 cnt_rd_5 tgt_5 VDD VSS sg13g2_nand2b_1
x63 n160 n158 n159 VDD VSS sg13g2_nand2_1
x64 n163 tgt_4 cnt_rd_4 VDD VSS sg13g2_nand2b_1
x65 n164 cnt_rd_4 tgt_4 VDD VSS sg13g2_nand2b_1
x66 n165 n163 n164 VDD VSS sg13g2_nand2_1
x67 n166 n158 n163 VDD VSS sg13g2_nand2_1
x68 n167 n159 n164 VDD VSS sg13g2_nand2_1
x69 n168 n160 n165 VDD VSS sg13g2_or2_1
x70 n171 cnt_rd_3 tgt_3 VDD VSS sg13g2_nand2b_1
x71 n172 tgt_3 cnt_rd_3 VDD VSS sg13g2_nor2b_1
x72 n174 cnt_rd_2 n73 VDD VSS sg13g2_nor2_1
x73 n175 cnt_rd_2 n73 VDD VSS sg13g2_nand2_1
x74 n178 cnt_rd_1 tgt_1 VDD VSS sg13g2_nor2b_1
x75 n179 cnt_rd_1 tgt_1 VDD VSS sg13g2_nand2b_1
x76 n180 tgt_1 cnt_rd_1 VDD VSS sg13g2_nor2b_1
x77 n181 tgt_1 cnt_rd_1 VDD VSS sg13g2_nand2b_1
x78 n184 cnt_rd_0 tgt_0 VDD VSS sg13g2_nand2b_1
x79 n185 n179 n184 n180 VDD VSS sg13g2_a21oi_1
x80 n186 n174 n185 n175 VDD VSS sg13g2_o21ai_1
x81 n187 n171 n186 n172 VDD VSS sg13g2_a21oi_1
x82 n188 n159 n166 VDD VSS sg13g2_nand2_1
x83 n189 n168 n187 n188 VDD VSS sg13g2_o21ai_1
x84 n190 n148 n152 n156 n189 n145 VDD VSS sg13g2_a221oi_1
x85 n191 n141 n190 n142 VDD VSS sg13g2_o21ai_1
x86 n192 n136 n191 n137 VDD VSS sg13g2_a21oi_1
x87 n193 n69 cnt_rd_10 n136 n191 n137 VDD VSS sg13g2_a221oi_1
x88 n194 n178 n180 VDD VSS sg13g2_nor2_1
x89 n195 tgt_0 cnt_rd_0 VDD VSS sg13g2_nand2b_1
x90 n196 n141 n142 VDD VSS sg13g2_nor2b_1
x91 n197 cnt_rd_3 tgt_3 VDD VSS sg13g2_xor2_1
x92 n198 cnt_rd_10 tgt_10 VDD VSS sg13g2_nand2b_1
x93 n199 n133 n198 VDD VSS sg13g2_nand2_1
x94 n200 n174 n175 VDD VSS sg13g2_nand2b_1
x95 n201 n136 n138 VDD VSS sg13g2_nand2_1
x96 n202 tgt_11 cnt_rd_11 VDD VSS sg13g2_xnor2_1
x97 n203 n168 n178 n180 n199 VDD VSS sg13g2_nor4_1
x98 n204 n184 n195 n202 VDD VSS sg13g2_nand3_1
x99 n205 n136 n138 n156 n196 VDD VSS sg13g2_nand4_1
x100 n206 n197 n200 n204 n205 VDD VSS sg13g2_nor4_1
x101 n207 tgt_11 n67 n203 n206 VDD VSS sg13g2_a22oi_1
x102 n208 n198 n207 VDD VSS sg13g2_nand2_1
x103 n209 n193 n208 VDD VSS sg13g2_or2_1
x104 n210 n193 n208 n131 VDD VSS sg13g2_o21ai_1
x105 n211 n210 VDD VSS sg13g2_inv_1
x106 n212 acc_4 acc_5 acc_6 acc_7 VDD VSS sg13g2_nor4_1
x107 n213 acc_3 acc_2 VDD VSS sg13g2_nor2_1
x108 n214 n87 stage_2 n213 VDD VSS sg13g2_nand3_1
x109 n216 acc_1 acc_8 acc_9 n214 VDD VSS sg13g2_nor4_1
x110 n217 n131 n209 n212 n216 VDD VSS sg13g2_nand4_1
x111 n218 acc_3 acc_1 acc_2 acc_8 VDD VSS sg13g2_nand4_1
x112 n219 acc_4 acc_5 acc_6 acc_7 VDD VSS sg13g2_nand4_1
x113 n220 n87 n91 n218 n219 VDD VSS sg13g2_nor4_1
x114 n221 acc_9 n210 n220 VDD VSS sg13g2_nand3_1
x115 n222 n217 n221 n93 VDD VSS sg13g2_a21oi_1
x116 n223 n130 n222 VDD VSS sg13g2_nor2_1
x117 fin_err n223 VDD VSS sg13g2_inv_1
x118 fin n93 n105 n223 VDD VSS sg13g2_o21ai_1
x119 n226 bitn_1 bitn_0 bitn_2 VDD VSS sg13g2_nor3_1
x120 n227 n226 VDD VSS sg13g2_inv_1
x121 n229 n93 bitn_3 VDD VSS sg13g2_nor2_1
x122 n230 n226 n229 VDD VSS sg13g2_nand2_1
x123 n231 fin n230 VDD VSS sg13g2_nor2_1
x124 n234 n232 req_s2 VDD VSS sg13g2_nor2b_1
x125 n236 n232 n231 n235 VDD VSS sg13g2_a21oi_1
x126 n237 n234 n236 VDD VSS sg13g2_nor2_1
x127 n238 req_s2 n232 VDD VSS sg13g2_nor2_1
x128 n239 n238 VDD VSS sg13g2_inv_1
x129 n240 ph_4 fin n238 VDD VSS sg13g2_a21oi_1
x130 n241 n240 VDD VSS sg13g2_inv_1
x131 n242 n130 n241 VDD VSS sg13g2_nor2_1
x132 n243 n127 n129 ph_4 VDD VSS sg13g2_o21ai_1
x133 n244 n243 n221 VDD VSS sg13g2_nor2b_1
x134 n245 n101 stage_1 VDD VSS sg13g2_nor2_1
x135 n246 n181 n195 n178 VDD VSS sg13g2_a21oi_1
x136 n247 n174 n246 VDD VSS sg13g2_nand2b_1
x137 n248 n175 n247 VDD VSS sg13g2_and2_1
x138 n249 n172 n248 VDD VSS sg13g2_nand2b_1
x139 n250 n171 n249 VDD VSS sg13g2_and2_1
x140 n251 n158 n167 VDD VSS sg13g2_nand2_1
x141 n252 n168 n250 n251 VDD VSS sg13g2_o21ai_1
x142 n253 n146 n154 n156 n252 n147 VDD VSS sg13g2_a221oi_1
x143 n254 n141 n253 VDD VSS sg13g2_nand2b_1
x144 n255 n142 n254 VDD VSS sg13g2_and2_1
x145 n256 n138 n255 VDD VSS sg13g2_nand2_1
x146 n257 n136 n256 VDD VSS sg13g2_and2_1
x147 n258 n198 n257 VDD VSS sg13g2_nand2_1
x148 n259 tgt_11 n133 n258 VDD VSS sg13g2_nand3_1
x149 n260 n209 n259 n202 VDD VSS sg13g2_a21oi_1
x150 n262 n65 cnt_f_11 VDD VSS sg13g2_nand2_1
x151 n263 cnt_f_11 tgt_11 VDD VSS sg13g2_nand2b_1
x152 n264 n262 n263 VDD VSS sg13g2_nand2_1
x153 n266 n69 cnt_f_10 VDD VSS sg13g2_nand2_1
x154 n267 n266 VDD VSS sg13g2_inv_1
x155 n269 tgt_8 cnt_f_8 VDD VSS sg13g2_nor2b_1
x156 n270 cnt_f_8 tgt_8 VDD VSS sg13g2_nand2b_1
x157 n271 n269 n270 VDD VSS sg13g2_nand2b_1
x158 n273 tgt_9 cnt_f_9 VDD VSS sg13g2_nand2b_1
x159 n274 cnt_f_9 tgt_9 VDD VSS sg13g2_nand2b_1
x160 n275 n273 n274 VDD VSS sg13g2_nand2_1
x161 n276 n269 n273 VDD VSS sg13g2_nand2b_1
x162 n277 n270 n274 VDD VSS sg13g2_nand2_1
x163 n278 n271 n275 VDD VSS sg13g2_or2_1
x164 n279 n278 VDD VSS sg13g2_inv_1
x165 n281 tgt_7 cnt_f_7 VDD VSS sg13g2_nor2b_1
x166 n282 cnt_f_7 tgt_7 VDD VSS sg13g2_nand2b_1
x167 n283 n281 n282 VDD VSS sg13g2_nor2b_1
x168 n285 tgt_6 cnt_f_6 VDD VSS sg13g2_nor2b_1
x169 n286 n285 VDD VSS sg13g2_inv_1
x170 n287 cnt_f_6 tgt_6 VDD VSS sg13g2_nor2b_1
x171 n288 n285 n287 VDD VSS sg13g2_nor2_1
x172 n289 n283 n288 VDD VSS sg13g2_and2_1
x173 n290 n289 VDD VSS sg13g2_inv_1
x174 n292 cnt_f_4 tgt_4 VDD VSS sg13g2_nand2b_1
x175 n294 n71 cnt_f_5 n292 VDD VSS sg13g2_o21ai_1
x176 n295 n294 VDD VSS sg13g2_inv_1
x177 n296 tgt_4 cnt_f_4 VDD VSS sg13g2_nor2b_1
x178 n297 tgt_4 cnt_f_4 VDD VSS sg13g2_nand2b_1
x179 n299 cnt_f_3 tgt_3 VDD VSS sg13g2_nor2b_1
x180 n300 tgt_3 cnt_f_3 VDD VSS sg13g2_nand2b_1
x181 n302 n73 cnt_f_2 VDD VSS sg13g2_nor2_1
x182 n303 n73 cnt_f_2 VDD VSS sg13g2_nand2_1
x183 n305 cnt_f_1 tgt_1 VDD VSS sg13g2_nor2b_1
x184 n306 cnt_f_1 tgt_1 VDD VSS sg13g2_nand2b_1
x185 n308 cnt_f_0 tgt_0 VDD VSS sg13g2_nand2b_1
x186 n309 tgt_1 cnt_f_1 VDD VSS sg13g2_nor2b_1
x187 n310 n306 n308 n309 VDD VSS sg13g2_a21oi_1
x188 n311 n73 cnt_f_2 n306 n308 n309 VDD VSS sg13g2_a221oi_1
x189 n312 n302 n311 VDD VSS sg13g2_nor2_1
x190 n313 n299 n302 n311 VDD VSS sg13g2_or3_1
x191 n314 n300 n313 VDD VSS sg13g2_nand2_1
x192 n315 n297 n300 n313 VDD VSS sg13g2_nand3_1
x193 n316 n71 cnt_f_5 n295 n315 VDD VSS sg13g2_a22oi_1
x194 n317 n282 n285 n281 VDD VSS sg13g2_a21oi_1
x195 n318 n290 n316 n317 VDD VSS sg13g2_o21ai_1
x196 n319 n279 n318 VDD VSS sg13g2_and2_1
x197 n320 n274 n276 n319 VDD VSS sg13g2_a21o_1
x198 n321 n274 n276 n279 n318 n267 VDD VSS sg13g2_a221oi_1
x199 n322 cnt_f_10 tgt_10 VDD VSS sg13g2_nand2b_1
x200 n323 tgt_0 cnt_f_0 VDD VSS sg13g2_nand2b_1
x201 n324 n308 n323 VDD VSS sg13g2_nand2_1
x202 n325 n305 n309 VDD VSS sg13g2_nor2_1
x203 n326 n324 n325 VDD VSS sg13g2_nand2b_1
x204 n327 n299 n300 VDD VSS sg13g2_nand2b_1
x205 n328 n266 n322 VDD VSS sg13g2_nand2_1
x206 n329 n326 n327 n328 VDD VSS sg13g2_nor3_1
x207 n330 tgt_5 cnt_f_5 VDD VSS sg13g2_xnor2_1
x208 n331 n292 n297 VDD VSS sg13g2_and2_1
x209 n332 n330 n331 VDD VSS sg13g2_nand2_1
x210 n333 n289 n330 n331 VDD VSS sg13g2_nand3_1
x211 n334 n302 n303 VDD VSS sg13g2_nand2b_1
x212 n335 n264 n278 n333 n334 VDD VSS sg13g2_nor4_1
x213 n336 n329 n335 VDD VSS sg13g2_nand2_1
x214 n337 n263 n322 n336 VDD VSS sg13g2_nand3_1
x215 n338 n321 n337 VDD VSS sg13g2_nor2_1
x216 n339 n71 cnt_f_5 n295 VDD VSS sg13g2_a21o_1
x217 n340 n305 n323 VDD VSS sg13g2_nor2_1
x218 n341 n309 n340 VDD VSS sg13g2_or2_1
x219 n342 n341 n303 VDD VSS sg13g2_nand2b_1
x220 n343 n302 n342 VDD VSS sg13g2_nand2b_1
x221 n344 n300 n343 n299 VDD VSS sg13g2_a21oi_1
x222 n345 n332 n344 n339 VDD VSS sg13g2_o21ai_1
x223 n346 n281 n287 VDD VSS sg13g2_nand2b_1
x224 n347 n282 n346 VDD VSS sg13g2_nand2_1
x225 n348 n289 n345 n347 VDD VSS sg13g2_a21oi_1
x226 n349 n278 n348 VDD VSS sg13g2_nor2_1
x227 n350 n273 n277 n349 VDD VSS sg13g2_a21o_1
x228 n351 n266 n350 VDD VSS sg13g2_nand2_1
x229 n352 n322 n351 cnt_f_11 VDD VSS sg13g2_a21oi_1
x230 n353 n338 n352 n264 VDD VSS sg13g2_o21ai_1
x231 n354 n260 n353 VDD VSS sg13g2_nor2_1
x232 n355 n260 n353 VDD VSS sg13g2_or2_1
x233 n356 n184 n195 n324 VDD VSS sg13g2_nand3_1
x234 n357 n321 n337 n262 VDD VSS sg13g2_o21ai_1
x235 n358 n323 n308 n357 VDD VSS sg13g2_mux2_1
x236 n359 n325 n358 VDD VSS sg13g2_xnor2_1
x237 n360 n356 n359 VDD VSS sg13g2_nand2_1
x238 n361 n195 n184 n210 VDD VSS sg13g2_mux2_1
x239 n362 n194 n361 VDD VSS sg13g2_xnor2_1
x240 n363 n356 n359 VDD VSS sg13g2_nor2_1
x241 n364 n341 n310 n357 VDD VSS sg13g2_mux2_1
x242 n365 n334 n364 VDD VSS sg13g2_xor2_1
x243 n366 n246 n185 n210 VDD VSS sg13g2_mux2_1
x244 n367 n200 n366 VDD VSS sg13g2_xnor2_1
x245 n368 n360 n362 n365 n367 n363 VDD VSS sg13g2_a221oi_1
x246 n369 n248 n186 n210 VDD VSS sg13g2_mux2_1
x247 n370 n197 n369 VDD VSS sg13g2_xor2_1
x248 n371 n343 n312 n357 VDD VSS sg13g2_mux2_1
x249 n372 n327 n371 VDD VSS sg13g2_xnor2_1
x250 n373 n370 n372 VDD VSS sg13g2_nor2_1
x251 n374 n365 n367 VDD VSS sg13g2_nor2_1
x252 n375 n368 n373 n374 VDD VSS sg13g2_nor3_1
x253 n376 n314 n357 VDD VSS sg13g2_nand2_1
x254 n377 n344 n357 n376 VDD VSS sg13g2_o21ai_1
x255 n378 n331 n377 VDD VSS sg13g2_xnor2_1
x256 n379 n250 n187 n210 VDD VSS sg13g2_mux2_1
x257 n380 n165 n379 VDD VSS sg13g2_xor2_1
x258 n381 n370 n372 VDD VSS sg13g2_nand2_1
x259 n382 n378 n380 n381 VDD VSS sg13g2_o21ai_1
x260 n383 n250 n163 VDD VSS sg13g2_nand2b_1
x261 n384 n164 n383 VDD VSS sg13g2_and2_1
x262 n385 n163 n187 VDD VSS sg13g2_nand2_1
x263 n386 n164 n385 VDD VSS sg13g2_nand2_1
x264 n387 n384 n386 n210 VDD VSS sg13g2_mux2_1
x265 n388 n160 n387 VDD VSS sg13g2_xnor2_1
x266 n389 n296 n344 n292 VDD VSS sg13g2_o21ai_1
x267 n390 n292 n315 VDD VSS sg13g2_nand2_1
x268 n391 n357 n389 VDD VSS sg13g2_nor2_1
x269 n392 n357 n390 n391 VDD VSS sg13g2_a21oi_1
x270 n393 n330 n392 VDD VSS sg13g2_xor2_1
x271 n394 n388 n393 VDD VSS sg13g2_nor2_1
x272 n395 n378 n380 n394 VDD VSS sg13g2_a21oi_1
x273 n396 n375 n382 n395 VDD VSS sg13g2_o21ai_1
x274 n397 n252 n189 n210 VDD VSS sg13g2_mux2_1
x275 n398 n155 n397 VDD VSS sg13g2_xor2_1
x276 n399 n345 n357 VDD VSS sg13g2_nor2_1
x277 n400 n316 n357 n399 VDD VSS sg13g2_a21oi_1
x278 n401 n288 n400 VDD VSS sg13g2_xnor2_1
x279 n402 n398 n401 VDD VSS sg13g2_nor2_1
x280 n403 n388 n393 n402 VDD VSS sg13g2_a21oi_1
x281 n404 n152 n189 VDD VSS sg13g2_nor2_1
x282 n405 n154 n404 n210 VDD VSS sg13g2_o21ai_1
x283 n406 n153 n252 n154 VDD VSS sg13g2_a21o_1
x284 n407 n210 n406 n405 VDD VSS sg13g2_o21ai_1
x285 n408 n149 n407 VDD VSS sg13g2_xnor2_1
x286 n409 n286 n316 n287 VDD VSS sg13g2_a21o_1
x287 n410 n286 n345 n287 VDD VSS sg13g2_a21oi_1
x288 n411 n410 n409 n357 VDD VSS sg13g2_mux2_1
x289 n412 n283 n411 VDD VSS sg13g2_xnor2_1
x290 n413 n408 n412 VDD VSS sg13g2_nor2_1
x291 n414 n398 n401 n403 n396 n413 VDD VSS sg13g2_a221oi_1
x292 n415 n408 n412 VDD VSS sg13g2_nand2_1
x293 n416 n253 n190 n210 VDD VSS sg13g2_mux2_1
x294 n417 n196 n416 VDD VSS sg13g2_xnor2_1
x295 n418 n348 n357 VDD VSS sg13g2_nor2_1
x296 n419 n318 n357 n418 VDD VSS sg13g2_a21oi_1
x297 n420 n271 n419 VDD VSS sg13g2_xnor2_1
x298 n421 n417 n420 n415 VDD VSS sg13g2_o21ai_1
x299 n422 n191 n255 n211 VDD VSS sg13g2_mux2_1
x300 n423 n201 n422 VDD VSS sg13g2_xnor2_1
x301 n424 n269 n318 n270 VDD VSS sg13g2_o21ai_1
x302 n425 n269 n348 n270 VDD VSS sg13g2_o21ai_1
x303 n426 n357 n425 VDD VSS sg13g2_nor2_1
x304 n427 n357 n424 n426 VDD VSS sg13g2_a21oi_1
x305 n428 n275 n427 VDD VSS sg13g2_xor2_1
x306 n429 n417 n420 n423 n428 VDD VSS sg13g2_a22oi_1
x307 n430 n414 n421 n429 VDD VSS sg13g2_o21ai_1
x308 n431 n423 n428 VDD VSS sg13g2_nor2_1
x309 n432 n192 n257 n211 VDD VSS sg13g2_mux2_1
x310 n433 n199 n432 VDD VSS sg13g2_xnor2_1
x311 n434 n350 n320 n357 VDD VSS sg13g2_mux2_1
x312 n435 n328 n434 VDD VSS sg13g2_xnor2_1
x313 n436 n433 n435 n431 VDD VSS sg13g2_a21oi_1
x314 n437 n433 n435 VDD VSS sg13g2_nor2_1
x315 n438 n260 n353 n437 VDD VSS sg13g2_a21o_1
x316 n439 n430 n436 n438 VDD VSS sg13g2_a21oi_1
x317 n440 n430 n436 n438 VDD VSS sg13g2_a21o_1
x318 n441 n355 n440 trial_8 VDD VSS sg13g2_a21oi_1
x319 n442 acc_8 n354 n439 VDD VSS sg13g2_nor3_1
x320 n443 n105 n441 n442 VDD VSS sg13g2_nor3_1
x321 n444 n245 n443 n217 VDD VSS sg13g2_o21ai_1
x322 fin_code_8 n101 n243 n244 n444 VDD VSS sg13g2_a22oi_1
x323 n445 stage_1 n106 VDD VSS sg13g2_nor2_1
x324 n446 n355 n440 trial_7 VDD VSS sg13g2_a21oi_1
x325 n447 acc_7 n354 n439 VDD VSS sg13g2_nor3_1
x326 n448 n105 n446 n447 VDD VSS sg13g2_nor3_1
x327 n449 n445 n448 n217 VDD VSS sg13g2_o21ai_1
x328 fin_code_7 n106 n243 n244 n449 VDD VSS sg13g2_a22oi_1
x329 n450 stage_1 n107 VDD VSS sg13g2_nor2_1
x330 n451 n355 n440 trial_6 VDD VSS sg13g2_a21oi_1
x331 n452 acc_6 n354 n439 VDD VSS sg13g2_nor3_1
x332 n453 n105 n451 n452 VDD VSS sg13g2_nor3_1
x333 n454 n450 n453 n217 VDD VSS sg13g2_o21ai_1
x334 fin_code_6 n107 n243 n244 n454 VDD VSS sg13g2_a22oi_1
x335 n455 stage_1 n108 VDD VSS sg13g2_nor2_1
x336 n456 n355 n440 trial_5 VDD VSS sg13g2_a21oi_1
x337 n457 acc_5 n354 n439 VDD VSS sg13g2_nor3_1
x338 n458 n105 n456 n457 VDD VSS sg13g2_nor3_1
x339 n459 n455 n458 n217 VDD VSS sg13g2_o21ai_1
x340 fin_code_5 n108 n243 n244 n459 VDD VSS sg13g2_a22oi_1
x341 n460 stage_1 n109 VDD VSS sg13g2_nor2_1
x342 n461 n355 n440 trial_4 VDD VSS sg13g2_a21oi_1
x343 n462 acc_4 n354 n439 VDD VSS sg13g2_nor3_1
x344 n463 n105 n461 n462 VDD VSS sg13g2_nor3_1
x345 n464 n460 n463 n217 VDD VSS sg13g2_o21ai_1
x346 fin_code_4 n109 n243 n244 n464 VDD VSS sg13g2_a22oi_1
x347 n465 stage_1 n110 VDD VSS sg13g2_nor2_1
x348 n466 n355 n440 trial_3 VDD VSS sg13g2_a21oi_1
x349 n467 acc_3 n354 n439 VDD VSS sg13g2_nor3_1
x350 n468 n105 n466 n467 VDD VSS sg13g2_nor3_1
x351 n469 n465 n468 n217 VDD VSS sg13g2_o21ai_1
x352 fin_code_3 n110 n243 n244 n469 VDD VSS sg13g2_a22oi_1
x353 n470 stage_1 n111 VDD VSS sg13g2_nor2_1
x354 n471 n355 n440 trial_2 VDD VSS sg13g2_a21oi_1
x355 n472 acc_2 n354 n439 VDD VSS sg13g2_nor3_1
x356 n473 n105 n471 n472 VDD VSS sg13g2_nor3_1
x357 n474 n470 n473 n217 VDD VSS sg13g2_o21ai_1
x358 fin_code_2 n111 n243 n244 n474 VDD VSS sg13g2_a22oi_1
x359 n475 stage_1 n112 VDD VSS sg13g2_nor2_1
x360 n476 n355 n440 trial_1 VDD VSS sg13g2_a21oi_1
x361 n477 acc_1 n354 n439 VDD VSS sg13g2_nor3_1
x362 n478 n105 n476 n477 VDD VSS sg13g2_nor3_1
x363 n479 n475 n478 n217 VDD VSS sg13g2_o21ai_1
x364 fin_code_1 n112 n243 n244 n479 VDD VSS sg13g2_a22oi_1
x365 n480 stage_1 n113 VDD VSS sg13g2_nor2_1
x366 n481 n355 n440 trial_0 VDD VSS sg13g2_a21oi_1
x367 n482 acc_0 n354 n439 VDD VSS sg13g2_nor3_1
x368 n483 n105 n481 n482 VDD VSS sg13g2_nor3_1
x369 n484 n480 n483 n217 VDD VSS sg13g2_o21ai_1
x370 fin_code_0 n113 n243 n244 n484 VDD VSS sg13g2_a22oi_1
x371 n485 ph_1 n100 n118 n126 VDD VSS sg13g2_nand4_1
x372 n486 n485 VDD VSS sg13g2_inv_1
x373 n487 stage_2 ph_4 VDD VSS sg13g2_nand2_1
x374 n488 ph_4 n105 n223 VDD VSS sg13g2_nand3_1
x375 n489 n91 n488 VDD VSS sg13g2_nor2_1
x376 n490 ph_4 n232 VDD VSS sg13g2_nor2b_1
x377 n491 n490 n240 VDD VSS sg13g2_nand2b_1
x378 n492 n491 VDD VSS sg13g2_inv_1
x379 n493 ph_4 n235 n491 VDD VSS sg13g2_a21o_1
x380 n494 n493 VDD VSS sg13g2_inv_1
x381 n495 n93 n234 n105 VDD VSS sg13g2_a21oi_1
x382 n496 n489 n495 VDD VSS sg13g2_or2_1
x383 n497 cyc_0 n126 VDD VSS sg13g2_nand2_1
x384 n499 cyc_1 n497 ph_3 VDD VSS sg13g2_o21ai_1
x385 n500 n234 n488 n499 VDD VSS sg13g2_nand3b_1
x386 n501 stage_1 n114 VDD VSS sg13g2_nor2_1
x387 n502 n355 n440 trial_9 VDD VSS sg13g2_a21oi_1
x388 n503 acc_9 n354 n439 VDD VSS sg13g2_nor3_1
x389 n504 n105 n502 n503 VDD VSS sg13g2_nor3_1
x390 n505 n501 n504 n217 VDD VSS sg13g2_o21ai_1
x391 fin_code_9 n114 n243 n244 n505 VDD VSS sg13g2_a22oi_1
x392 n506 cyc_2 n118 VDD VSS sg13g2_and2_1
x393 n507 cyc_2 n118 VDD VSS sg13g2_nand2_1
x394 n508 cyc_3 cyc_4 n506 VDD VSS sg13g2_and3_1
x395 n509 cyc_5 n508 VDD VSS sg13g2_and2_1
x396 n510 cyc_6 cyc_7 n509 VDD VSS sg13g2_nand3_1
x397 n512 ph_2 n510 VDD VSS sg13g2_and2_1
x398 n513 ph_3 cyc_0 n98 n126 VDD VSS sg13g2_nand4_1
x399 n514 n512 n513 VDD VSS sg13g2_nand2b_1
x400 n515 n235 fin n230 VDD VSS sg13g2_nor3_1
x401 n516 stage_2 n491 n515 VDD VSS sg13g2_a21o_1
x402 n517 cyc_3 n123 n507 VDD VSS sg13g2_nor3_1
x403 n519 ack_s2 ph_5 VDD VSS sg13g2_nand2b_1
x404 n520 ack_s2 n517 VDD VSS sg13g2_nor2_1
x405 n521 ph_5 n520 VDD VSS sg13g2_nand2_1
x406 n522 ph_2 cyc_6 cyc_7 n509 VDD VSS sg13g2_nand4_1
x407 n523 n521 n522 VDD VSS sg13g2_nand2_1
x408 ring stop_s2 go VDD VSS sg13g2_nor2b_1
x409 rclr_n clr_q arst_n VDD VSS sg13g2_nor2b_1
x410 n528 ph_1 n127 VDD VSS sg13g2_nand2_1
x411 n529 n55 n520 VDD VSS sg13g2_nor2_1
x412 n530 n55 n520 n528 VDD VSS sg13g2_o21ai_1
x413 n531 cnt_f_7 cnt_rd_7 n489 VDD VSS sg13g2_mux2_1
x414 n532 cnt_f_6 cnt_rd_6 n489 VDD VSS sg13g2_mux2_1
x415 n533 cnt_f_5 cnt_rd_5 n489 VDD VSS sg13g2_mux2_1
x416 n534 cnt_f_4 cnt_rd_4 n489 VDD VSS sg13g2_mux2_1
x417 n535 cnt_f_3 cnt_rd_3 n489 VDD VSS sg13g2_mux2_1
x418 n536 cnt_f_2 cnt_rd_2 n489 VDD VSS sg13g2_mux2_1
x419 n537 cnt_f_1 cnt_rd_1 n489 VDD VSS sg13g2_mux2_1
x420 n538 cnt_f_0 cnt_rd_0 n489 VDD VSS sg13g2_mux2_1
x421 n539 n91 n491 n493 VDD VSS sg13g2_o21ai_1
x422 n540 stage_2 n492 n494 VDD VSS sg13g2_a21oi_1
x423 n541 trial_5 n540 VDD VSS sg13g2_nand2_1
x424 n542 ph_4 n539 VDD VSS sg13g2_nand2_1
x425 n543 n77 n210 VDD VSS sg13g2_xnor2_1
x426 n544 n89 n210 VDD VSS sg13g2_xnor2_1
x427 n545 acc_1 n211 VDD VSS sg13g2_nor2_1
x428 n546 n85 n210 VDD VSS sg13g2_or2_1
x429 n547 n87 n546 VDD VSS sg13g2_and2_1
x430 n548 n545 n546 VDD VSS sg13g2_nor2b_1
x431 n549 n544 n545 n547 VDD VSS sg13g2_or3_1
x432 n550 acc_3 n210 VDD VSS sg13g2_xnor2_1
x433 n551 n550 VDD VSS sg13g2_inv_1
x434 n552 n210 n213 VDD VSS sg13g2_or2_1
x435 n553 n549 n551 n552 VDD VSS sg13g2_o21ai_1
x436 n554 n75 n210 VDD VSS sg13g2_xnor2_1
x437 n555 n554 n553 VDD VSS sg13g2_nor2b_1
x438 n556 acc_4 n211 n555 VDD VSS sg13g2_a21oi_1
x439 n557 n543 n556 VDD VSS sg13g2_xnor2_1
x440 n558 stage_2 n557 VDD VSS sg13g2_nand2_1
x441 n559 trial_5 n210 VDD VSS sg13g2_nand2_1
x442 n560 n77 n210 n559 VDD VSS sg13g2_o21ai_1
x443 n561 bitn_3 bitn_2 VDD VSS sg13g2_nand2b_1
x444 n562 bitn_1 n95 VDD VSS sg13g2_nand2_1
x445 n563 n561 n562 n91 VDD VSS sg13g2_o21ai_1
x446 n564 n560 n563 n558 VDD VSS sg13g2_o21ai_1
x447 n565 n542 n564 n541 VDD VSS sg13g2_o21ai_1
x448 n566 trial_4 n540 VDD VSS sg13g2_nand2_1
x449 n567 n553 n554 VDD VSS sg13g2_xor2_1
x450 n568 stage_2 n567 VDD VSS sg13g2_nand2_1
x451 n569 trial_4 n210 VDD VSS sg13g2_nand2_1
x452 n570 n75 n210 n569 VDD VSS sg13g2_o21ai_1
x453 n571 bitn_1 bitn_0 VDD VSS sg13g2_nand2b_1
x454 n572 n561 n571 n91 VDD VSS sg13g2_o21ai_1
x455 n573 n570 n572 n568 VDD VSS sg13g2_o21ai_1
x456 n574 n542 n573 n566 VDD VSS sg13g2_o21ai_1
x457 n575 n89 n210 n549 VDD VSS sg13g2_o21ai_1
x458 n576 n550 n575 VDD VSS sg13g2_xnor2_1
x459 n577 n83 n211 n93 VDD VSS sg13g2_a21oi_1
x460 n578 trial_3 n211 n577 VDD VSS sg13g2_o21ai_1
x461 n579 bitn_1 n95 bitn_2 VDD VSS sg13g2_nand3b_1
x462 n580 bitn_3 n579 n91 VDD VSS sg13g2_o21ai_1
x463 n581 ph_4 n580 VDD VSS sg13g2_nand2_1
x464 n582 stage_2 n576 n578 n581 n540 VDD VSS sg13g2_a221oi_1
x465 n583 trial_3 n540 n582 VDD VSS sg13g2_a21o_1
x466 n584 n545 n547 n544 VDD VSS sg13g2_o21ai_1
x467 n585 n549 n584 n91 VDD VSS sg13g2_a21oi_1
x468 n586 trial_2 n210 VDD VSS sg13g2_nand2_1
x469 n587 n89 n210 n586 VDD VSS sg13g2_o21ai_1
x470 n588 bitn_1 bitn_0 VDD VSS sg13g2_nand2_1
x471 n589 bitn_2 bitn_3 n588 VDD VSS sg13g2_nor3_1
x472 n590 stage_2 n587 n589 VDD VSS sg13g2_nor3_1
x473 n591 n542 n585 n590 VDD VSS sg13g2_nor3_1
x474 n592 trial_2 n540 n591 VDD VSS sg13g2_a21o_1
x475 n593 ph_5 n232 VDD VSS sg13g2_nor2_1
x476 n594 cyc_3 n123 n507 n519 VDD VSS sg13g2_nor4_1
x477 n595 n593 n594 n239 VDD VSS sg13g2_o21ai_1
x478 n596 ph_5 fail n595 VDD VSS sg13g2_mux2_1
x479 n597 cnt_f_11 n489 VDD VSS sg13g2_nor2_1
x480 n598 n67 n489 n597 VDD VSS sg13g2_a21oi_1
x481 n599 cnt_rd_11 n485 VDD VSS sg13g2_nand2_1
x482 n600 n63 n485 n599 VDD VSS sg13g2_o21ai_1
x483 n601 target_11 n234 VDD VSS sg13g2_nand2_1
x484 n602 n65 n234 n601 VDD VSS sg13g2_o21ai_1
x485 n603 acc_9 n210 VDD VSS sg13g2_nor2_1
x486 n604 n115 n210 n603 VDD VSS sg13g2_a21oi_1
x487 n605 ph_4 n604 n493 VDD VSS sg13g2_a21oi_1
x488 n606 n103 n493 n605 VDD VSS sg13g2_a21oi_1
x489 n607 n227 n493 bitn_3 VDD VSS sg13g2_o21ai_1
x490 n608 ph_4 n493 n607 VDD VSS sg13g2_o21ai_1
x491 n609 ph_2 ph_1 VDD VSS sg13g2_nor2_1
x492 n610 ph_2 ph_3 ph_1 VDD VSS sg13g2_nor3_1
x493 n611 n55 n490 n610 VDD VSS sg13g2_nand3_1
x494 n612 n240 n611 VDD VSS sg13g2_nand2_1
x495 n613 n612 VDD VSS sg13g2_inv_1
x496 n614 cyc_6 n509 cyc_7 VDD VSS sg13g2_a21o_1
x497 n615 n519 n610 VDD VSS sg13g2_and2_1
x498 n616 n510 n614 VDD VSS sg13g2_nand2_1
x499 n617 n612 n615 n616 VDD VSS sg13g2_nor3_1
x500 n618 cyc_7 n612 n617 VDD VSS sg13g2_a21o_1
x501 n619 ph_1 n490 n129 VDD VSS sg13g2_o21ai_1
x502 n620 ph_4 ph_1 n238 n490 VDD VSS sg13g2_nor4_1
x503 n621 n239 n488 n528 n619 VDD VSS sg13g2_nand4_1
x504 n622 n116 n621 n620 VDD VSS sg13g2_a21oi_1
x505 n623 n96 n211 n546 VDD VSS sg13g2_o21ai_1
x506 n624 bitn_2 n562 VDD VSS sg13g2_nor2_1
x507 n625 ph_4 n623 n624 n229 VDD VSS sg13g2_a22oi_1
x508 n626 acc_0 n548 VDD VSS sg13g2_xnor2_1
x509 n627 n487 n625 n626 stage_2 VDD VSS sg13g2_a22oi_1
x510 n628 n540 n627 VDD VSS sg13g2_nor2_1
x511 n629 n96 n540 n628 VDD VSS sg13g2_a21oi_1
x512 n630 n55 ph_2 n529 VDD VSS sg13g2_a21oi_1
x513 n632 n512 n630 stop_req VDD VSS sg13g2_o21ai_1
x514 n633 ph_5 n522 n632 VDD VSS sg13g2_o21ai_1
x515 n634 ph_5 n513 VDD VSS sg13g2_nor2_1
x516 n635 go n634 VDD VSS sg13g2_nor2_1
x517 n636 n499 n529 n635 VDD VSS sg13g2_a21oi_1
x518 n637 n241 n513 clr_q VDD VSS sg13g2_o21ai_1
x519 n638 ph_3 n491 n637 VDD VSS sg13g2_o21ai_1
x520 n639 busy n621 n620 VDD VSS sg13g2_a21o_1
x521 n640 acc_9 n210 VDD VSS sg13g2_xnor2_1
x522 n641 n210 n212 VDD VSS sg13g2_or2_1
x523 n642 n543 n555 VDD VSS sg13g2_nand2b_1
x524 n643 n79 n210 VDD VSS sg13g2_xnor2_1
x525 n644 acc_7 n210 VDD VSS sg13g2_xnor2_1
x526 n645 n643 n644 VDD VSS sg13g2_nor2b_1
x527 n646 n642 n645 VDD VSS sg13g2_nand2b_1
x528 n647 acc_8 n210 VDD VSS sg13g2_xor2_1
x529 n648 n641 n646 n647 VDD VSS sg13g2_a21oi_1
x530 n649 acc_8 n211 n648 VDD VSS sg13g2_a21oi_1
x531 n650 n640 n649 VDD VSS sg13g2_xnor2_1
x532 n651 bitn_3 n624 n93 VDD VSS sg13g2_a21o_1
x533 n652 n604 n651 n487 VDD VSS sg13g2_o21ai_1
x534 n653 stage_2 n650 n540 VDD VSS sg13g2_a21oi_1
x535 n654 n115 n540 n652 n653 VDD VSS sg13g2_a22oi_1
x536 n655 trial_0 n540 VDD VSS sg13g2_nand2_1
x537 n656 trial_0 n210 VDD VSS sg13g2_nand2_1
x538 n657 n87 n210 n656 VDD VSS sg13g2_o21ai_1
x539 n658 bitn_2 bitn_3 n571 VDD VSS sg13g2_nor3_1
x540 n659 stage_2 n657 n658 VDD VSS sg13g2_or3_1
x541 n660 n87 n91 n659 VDD VSS sg13g2_o21ai_1
x542 n661 n542 n660 n655 VDD VSS sg13g2_o21ai_1
x543 n662 cyc_6 n509 VDD VSS sg13g2_xnor2_1
x544 n663 n612 n615 n662 VDD VSS sg13g2_nor3_1
x545 n664 cyc_6 n612 n663 VDD VSS sg13g2_a21o_1
x546 n665 n509 n615 VDD VSS sg13g2_nor2_1
x547 n666 cyc_5 n508 n665 VDD VSS sg13g2_o21ai_1
x548 n667 cyc_5 n612 VDD VSS sg13g2_nand2_1
x549 n668 n612 n666 n667 VDD VSS sg13g2_o21ai_1
x550 n669 cyc_3 n506 cyc_4 VDD VSS sg13g2_a21oi_1
x551 n670 n508 n612 n615 n669 VDD VSS sg13g2_nor4_1
x552 n671 cyc_4 n612 n670 VDD VSS sg13g2_a21o_1
x553 n672 n506 n613 cyc_3 VDD VSS sg13g2_a21oi_1
x554 n673 cyc_3 n506 n521 n610 VDD VSS sg13g2_a22oi_1
x555 n674 n612 n673 VDD VSS sg13g2_nor2_1
x556 n675 n672 n674 VDD VSS sg13g2_nor2_1
x557 n676 n118 n613 cyc_2 VDD VSS sg13g2_a21oi_1
x558 n677 ph_3 n519 n528 VDD VSS sg13g2_nand3b_1
x559 n678 ph_2 n677 n507 VDD VSS sg13g2_o21ai_1
x560 n679 n613 n678 n676 VDD VSS sg13g2_a21oi_1
x561 n680 n499 n519 n609 VDD VSS sg13g2_nand3_1
x562 n681 cyc_0 cyc_1 n680 VDD VSS sg13g2_o21ai_1
x563 n682 n118 n612 n681 VDD VSS sg13g2_or3_1
x564 n683 n98 n613 n682 VDD VSS sg13g2_o21ai_1
x565 n684 cyc_0 n612 n615 VDD VSS sg13g2_nor3_1
x566 n685 cyc_0 n612 n684 VDD VSS sg13g2_a21o_1
x567 n686 n230 n494 VDD VSS sg13g2_nand2_1
x568 n687 bitn_1 bitn_0 n686 VDD VSS sg13g2_nor3_1
x569 n688 bitn_2 n687 VDD VSS sg13g2_nor2_1
x570 n689 ph_4 n579 n686 VDD VSS sg13g2_a21oi_1
x571 n690 n688 n689 VDD VSS sg13g2_nor2_1
x572 n691 ph_4 bitn_0 n686 VDD VSS sg13g2_a21o_1
x573 n692 ph_4 n687 n691 bitn_1 VDD VSS sg13g2_a22oi_1
x574 n693 n692 VDD VSS sg13g2_inv_1
x575 n694 n95 n494 n691 VDD VSS sg13g2_o21ai_1
x576 n698 cnt_0 cnt_1 cnt_2 VDD VSS sg13g2_nand3_1
x577 n699 n57 n698 VDD VSS sg13g2_nor2_1
x578 n702 cnt_4 cnt_5 n699 VDD VSS sg13g2_nand3_1
x579 n704 cnt_4 cnt_5 cnt_6 n699 VDD VSS sg13g2_nand4_1
x580 n705 n59 n704 VDD VSS sg13g2_nor2_1
x581 n707 cnt_8 n705 VDD VSS sg13g2_and2_1
x582 n709 cnt_9 n707 VDD VSS sg13g2_nand2_1
x583 n710 cnt_9 cnt_10 cnt_11 n707 VDD VSS sg13g2_nand4_1
x584 n711 n61 n709 VDD VSS sg13g2_xnor2_1
x585 n712 n710 n711 VDD VSS sg13g2_nand2_1
x586 n713 cnt_9 n707 VDD VSS sg13g2_xnor2_1
x587 n714 n710 n713 VDD VSS sg13g2_nand2_1
x588 n715 cnt_8 n705 VDD VSS sg13g2_nor2_1
x589 n716 n707 n715 n710 VDD VSS sg13g2_o21ai_1
x590 n717 n59 n704 VDD VSS sg13g2_and2_1
x591 n718 n705 n717 n710 VDD VSS sg13g2_o21ai_1
x592 n719 cnt_6 n702 VDD VSS sg13g2_xor2_1
x593 n720 n710 n719 VDD VSS sg13g2_nand2_1
x594 n721 acc_8 trial_8 n210 VDD VSS sg13g2_mux2_1
x595 n722 ph_4 n721 VDD VSS sg13g2_nand2_1
x596 n723 acc_8 n493 VDD VSS sg13g2_nand2_1
x597 n724 n493 n722 n723 VDD VSS sg13g2_o21ai_1
x598 n725 n81 n211 n93 VDD VSS sg13g2_a21oi_1
x599 n726 trial_7 n211 n725 VDD VSS sg13g2_o21ai_1
x600 n727 acc_7 n493 VDD VSS sg13g2_nand2_1
x601 n728 n493 n726 n727 VDD VSS sg13g2_o21ai_1
x602 n729 trial_6 n210 VDD VSS sg13g2_nand2_1
x603 n730 n79 n210 n729 VDD VSS sg13g2_o21ai_1
x604 n731 ph_4 n730 n493 VDD VSS sg13g2_a21oi_1
x605 n732 n79 n493 n731 VDD VSS sg13g2_a21oi_1
x606 n733 ph_4 n560 n493 VDD VSS sg13g2_a21oi_1
x607 n734 n77 n493 n733 VDD VSS sg13g2_a21oi_1
x608 n735 ph_4 n570 n493 VDD VSS sg13g2_a21oi_1
x609 n736 n75 n493 n735 VDD VSS sg13g2_a21oi_1
x610 n737 acc_3 n493 VDD VSS sg13g2_nand2_1
x611 n738 n493 n578 n737 VDD VSS sg13g2_o21ai_1
x612 n739 ph_4 n587 n493 VDD VSS sg13g2_a21oi_1
x613 n740 n89 n493 n739 VDD VSS sg13g2_a21oi_1
x614 n741 ph_4 n623 n493 VDD VSS sg13g2_a21oi_1
x615 n742 n85 n493 n741 VDD VSS sg13g2_a21oi_1
x616 n743 ph_4 n657 n493 VDD VSS sg13g2_a21oi_1
x617 n744 n87 n493 n743 VDD VSS sg13g2_a21oi_1
x618 n745 cnt_4 n699 cnt_5 VDD VSS sg13g2_a21o_1
x619 n746 n702 n745 VDD VSS sg13g2_nand2_1
x620 n747 n710 n746 VDD VSS sg13g2_nand2_1
x621 n748 cnt_4 n699 VDD VSS sg13g2_xnor2_1
x622 n749 n710 n748 VDD VSS sg13g2_nand2_1
x623 n750 n57 n698 VDD VSS sg13g2_and2_1
x624 n751 n699 n750 n710 VDD VSS sg13g2_o21ai_1
x625 n752 cnt_0 cnt_1 cnt_2 VDD VSS sg13g2_a21o_1
x626 n753 n698 n752 VDD VSS sg13g2_nand2_1
x627 n754 n710 n753 VDD VSS sg13g2_nand2_1
x628 n755 cnt_0 cnt_1 VDD VSS sg13g2_xnor2_1
x629 n756 n710 n755 VDD VSS sg13g2_nand2_1
x630 n757 cnt_0 n710 VDD VSS sg13g2_nand2_1
x631 n758 n641 n646 n647 VDD VSS sg13g2_nand3_1
x632 n759 n648 n758 VDD VSS sg13g2_nand2b_1
x633 n760 ph_4 bitn_3 VDD VSS sg13g2_nand2_1
x634 n761 bitn_2 n571 n760 VDD VSS sg13g2_nor3_1
x635 n762 ph_4 n721 n761 VDD VSS sg13g2_a21oi_1
x636 n763 stage_2 n759 n762 n487 n540 VDD VSS sg13g2_a221oi_1
x637 n764 trial_8 n540 n763 VDD VSS sg13g2_a21o_1
x638 n765 acc_4 acc_5 n211 VDD VSS sg13g2_o21ai_1
x639 n766 n642 n765 VDD VSS sg13g2_nand2_1
x640 n767 n643 n766 VDD VSS sg13g2_nand2b_1
x641 n768 n79 n210 n767 VDD VSS sg13g2_o21ai_1
x642 n769 n644 n768 VDD VSS sg13g2_xnor2_1
x643 n770 ph_4 bitn_3 n226 VDD VSS sg13g2_nand3_1
x644 n771 n726 n770 VDD VSS sg13g2_and2_1
x645 n772 stage_2 n769 n771 n487 n540 VDD VSS sg13g2_a221oi_1
x646 n773 trial_7 n540 n772 VDD VSS sg13g2_a21o_1
x647 n774 target_10 n234 VDD VSS sg13g2_nand2_1
x648 n775 n69 n234 n774 VDD VSS sg13g2_o21ai_1
x649 n776 tgt_9 target_9 n234 VDD VSS sg13g2_mux2_1
x650 n777 tgt_8 target_8 n234 VDD VSS sg13g2_mux2_1
x651 n778 tgt_7 target_7 n234 VDD VSS sg13g2_mux2_1
x652 n779 tgt_6 target_6 n234 VDD VSS sg13g2_mux2_1
x653 n780 target_5 n234 VDD VSS sg13g2_nand2_1
x654 n781 n71 n234 n780 VDD VSS sg13g2_o21ai_1
x655 n782 tgt_4 target_4 n234 VDD VSS sg13g2_mux2_1
x656 n783 tgt_3 target_3 n234 VDD VSS sg13g2_mux2_1
x657 n784 target_2 n234 VDD VSS sg13g2_nand2_1
x658 n785 n73 n234 n784 VDD VSS sg13g2_o21ai_1
x659 n786 tgt_1 target_1 n234 VDD VSS sg13g2_mux2_1
x660 n787 tgt_0 target_0 n234 VDD VSS sg13g2_mux2_1
x661 n788 cnt_rd_10 n485 VDD VSS sg13g2_nand2_1
x662 n789 n61 n485 n788 VDD VSS sg13g2_o21ai_1
x663 n790 cnt_9 cnt_rd_9 n485 VDD VSS sg13g2_mux2_1
x664 n791 cnt_8 cnt_rd_8 n485 VDD VSS sg13g2_mux2_1
x665 n792 n61 n709 n63 VDD VSS sg13g2_o21ai_1
x666 n793 cnt_rd_7 n485 VDD VSS sg13g2_nand2_1
x667 n794 n59 n485 n793 VDD VSS sg13g2_o21ai_1
x668 n795 cnt_6 cnt_rd_6 n485 VDD VSS sg13g2_mux2_1
x669 n796 cnt_5 cnt_rd_5 n485 VDD VSS sg13g2_mux2_1
x670 n797 cnt_4 cnt_rd_4 n485 VDD VSS sg13g2_mux2_1
x671 n798 cnt_rd_3 n485 VDD VSS sg13g2_nand2_1
x672 n799 n57 n485 n798 VDD VSS sg13g2_o21ai_1
x673 n800 cnt_2 cnt_rd_2 n485 VDD VSS sg13g2_mux2_1
x674 n801 cnt_1 cnt_rd_1 n485 VDD VSS sg13g2_mux2_1
x675 n802 cnt_0 cnt_rd_0 n485 VDD VSS sg13g2_mux2_1
x676 n803 n643 n766 VDD VSS sg13g2_xor2_1
x677 n804 n561 n588 n91 VDD VSS sg13g2_o21ai_1
x678 n805 n730 n804 VDD VSS sg13g2_or2_1
x679 n806 stage_2 n803 n542 VDD VSS sg13g2_a21oi_1
x680 n807 trial_6 n540 n805 n806 VDD VSS sg13g2_a22oi_1
x681 n808 n807 VDD VSS sg13g2_inv_1
x682 n809 cnt_f_10 cnt_rd_10 n489 VDD VSS sg13g2_mux2_1
x683 n810 cnt_f_9 cnt_rd_9 n489 VDD VSS sg13g2_mux2_1
x684 n811 cnt_f_8 cnt_rd_8 n489 VDD VSS sg13g2_mux2_1
x685 fail clk_t0 n596 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x686 cnt_f_0 clk_t0 n538 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x687 cnt_f_1 clk_t0 n537 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x688 cnt_f_2 clk_t0 n536 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x689 cnt_f_3 clk_t0 n535 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x690 cnt_f_4 clk_t0 n534 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x691 cnt_f_5 clk_t0 n533 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x692 cnt_f_6 clk_t0 n532 arst_n_t0 VDD VSS sg13g2_dfrbpq_1
x693 cnt_f_7 clk_t1 n531 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x694 cnt_f_8 clk_t1 n811 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x695 cnt_f_9 clk_t1 n810 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x696 cnt_f_10 clk_t1 n809 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x697 cnt_f_11 clk_t1 n598 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x698 cnt_rd_0 clk_t1 n802 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x699 cnt_rd_1 clk_t1 n801 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x700 cnt_rd_2 clk_t1 n800 arst_n_t1 VDD VSS sg13g2_dfrbpq_1
x701 cnt_rd_3 clk_t2 n799 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x702 cnt_rd_4 clk_t2 n797 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x703 cnt_rd_5 clk_t2 n796 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x704 cnt_rd_6 clk_t2 n795 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x705 cnt_rd_7 clk_t2 n794 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x706 cnt_rd_8 clk_t2 n791 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x707 cnt_rd_9 clk_t2 n790 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x708 cnt_rd_10 clk_t2 n789 arst_n_t2 VDD VSS sg13g2_dfrbpq_1
x709 cnt_rd_11 clk_t3 n600 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x710 tgt_0 clk_t3 n787 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x711 tgt_1 clk_t3 n786 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x712 tgt_2 clk_t3 n785 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x713 tgt_3 clk_t3 n783 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x714 tgt_4 clk_t3 n782 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x715 tgt_5 clk_t3 n781 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x716 tgt_6 clk_t3 n779 arst_n_t3 VDD VSS sg13g2_dfrbpq_1
x717 tgt_7 clk_t4 n778 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x718 tgt_8 clk_t4 n777 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x719 tgt_9 clk_t4 n776 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x720 tgt_10 clk_t4 n775 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x721 tgt_11 clk_t4 n602 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x722 acc_0 clk_t4 n744 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x723 acc_1 clk_t4 n742 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x724 acc_2 clk_t4 n740 arst_n_t4 VDD VSS sg13g2_dfrbpq_1
x725 acc_3 clk_t5 n738 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x726 acc_4 clk_t5 n736 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x727 acc_5 clk_t5 n734 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x728 acc_6 clk_t5 n732 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x729 acc_7 clk_t5 n728 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x730 acc_8 clk_t5 n724 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x731 acc_9 clk_t5 n606 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x732 bitn_0 clk_t5 n694 arst_n_t5 VDD VSS sg13g2_dfrbpq_1
x733 bitn_1 clk_t6 n693 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x734 bitn_2 clk_t6 n690 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x735 bitn_3 clk_t6 n608 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x736 cyc_0 clk_t6 n685 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x737 cyc_1 clk_t6 n683 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x738 cyc_2 clk_t6 n679 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x739 cyc_3 clk_t6 n675 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x740 cyc_4 clk_t6 n671 arst_n_t6 VDD VSS sg13g2_dfrbpq_1
x741 cyc_5 clk_t7 n668 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x742 cyc_6 clk_t7 n664 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x743 cyc_7 clk_t7 n618 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x744 done clk_t7 n622 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x745 stop_req clk_t7 n633 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x746 go clk_t7 n636 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x747 clr_q clk_t7 n638 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x748 busy clk_t7 n639 arst_n_t7 VDD VSS sg13g2_dfrbpq_1
x749 trial_0 clk_t8 n661 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x750 trial_1 clk_t8 n629 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x751 trial_2 clk_t8 n592 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x752 trial_3 clk_t8 n583 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x753 trial_4 clk_t8 n574 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x754 trial_5 clk_t8 n565 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x755 trial_6 clk_t8 n808 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x756 trial_7 clk_t8 n773 arst_n_t8 VDD VSS sg13g2_dfrbpq_1
x757 trial_8 clk_t9 n764 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x758 trial_9 clk_t9 n654 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x759 cnt_0 rdiv_t0 n757 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x760 cnt_1 rdiv_t0 n756 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x761 cnt_2 rdiv_t0 n754 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x762 cnt_3 rdiv_t0 n751 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x763 cnt_4 rdiv_t0 n749 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x764 cnt_5 rdiv_t0 n747 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x765 cnt_6 rdiv_t0 n720 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x766 cnt_7 rdiv_t0 n718 rclr_n_t0 VDD VSS sg13g2_dfrbpq_1
x767 cnt_8 rdiv_t1 n716 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x768 cnt_9 rdiv_t1 n714 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x769 cnt_10 rdiv_t1 n712 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x770 cnt_11 rdiv_t1 n792 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x771 n232 clk_t9 n242 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x772 ph_1 clk_t9 n530 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x773 ph_2 clk_t9 n514 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x774 ph_3 clk_t9 n500 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x775 ph_4 clk_t9 n486 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x776 ph_5 clk_t9 n523 arst_n_t9 VDD VSS sg13g2_dfrbpq_1
x777 n235 clk_t10 n237 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x778 stage_1 clk_t10 n496 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x779 stage_2 clk_t10 n516 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x780 req_s1 clk_t10 req arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x781 req_s2 clk_t10 req_s1 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x782 stop_s1 ring_clk stop_req rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x783 stop_s2 ring_clk stop_s1 rclr_n_t1 VDD VSS sg13g2_dfrbpq_1
x784 ack_s1 clk_t10 stop_s2 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x785 ack_s2 clk_t10 ack_s1 arst_n_t10 VDD VSS sg13g2_dfrbpq_1
x786 mute_q busy VDD VSS sg13g2_buf_1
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

.subckt bp_trim_gates clk rst_n en start target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 ring mute busy done range_err VDD VDDC VSS
x0 code_q_9 n34 VDD VSS sg13g2_inv_1
x1 code_8 code_q_8 trial_i_8 busy VDD VSS sg13g2_mux2_1
x2 code_7 code_q_7 trial_i_7 busy VDD VSS sg13g2_mux2_1
x3 code_6 code_q_6 trial_i_6 busy VDD VSS sg13g2_mux2_1
x4 code_5 code_q_5 trial_i_5 busy VDD VSS sg13g2_mux2_1
x5 code_4 code_q_4 trial_i_4 busy VDD VSS sg13g2_mux2_1
x6 code_3 code_q_3 trial_i_3 busy VDD VSS sg13g2_mux2_1
x7 code_2 code_q_2 trial_i_2 busy VDD VSS sg13g2_mux2_1
x8 code_1 code_q_1 trial_i_1 busy VDD VSS sg13g2_mux2_1
x9 code_0 code_q_0 trial_i_0 busy VDD VSS sg13g2_mux2_1
x10 n55 busy req VDD VSS sg13g2_or2_1
x11 n57 busy trial_i_9 VDD VSS sg13g2_nand2_1
x12 code_9 n34 busy n57 VDD VSS sg13g2_o21ai_1
x13 aon_clr_n rst_n en VDD VSS sg13g2_and2_1
x14 req_clr_n busy aon_clr_n VDD VSS sg13g2_nor2b_1
x15 mute req mute_i VDD VSS sg13g2_or2_1
x16 n62 rst_n pg_ok VDD VSS sg13g2_and2_1
x17 n65 code_q_1 fin_code_i_1 fin_i VDD VSS sg13g2_mux2_1
x18 n67 code_q_0 fin_code_i_0 fin_i VDD VSS sg13g2_mux2_1
x19 n69 code_q_8 fin_code_i_8 fin_i VDD VSS sg13g2_mux2_1
x20 n71 range_err fin_err_i fin_i VDD VSS sg13g2_mux2_1
x21 n72 n34 fin_i VDD VSS sg13g2_nor2_1
x22 n74 fin_code_i_9 fin_i n72 VDD VSS sg13g2_a21oi_1
x23 n76 code_q_7 fin_code_i_7 fin_i VDD VSS sg13g2_mux2_1
x24 n78 code_q_6 fin_code_i_6 fin_i VDD VSS sg13g2_mux2_1
x25 n80 code_q_5 fin_code_i_5 fin_i VDD VSS sg13g2_mux2_1
x26 n82 code_q_4 fin_code_i_4 fin_i VDD VSS sg13g2_mux2_1
x27 n84 code_q_3 fin_code_i_3 fin_i VDD VSS sg13g2_mux2_1
x28 n86 code_q_2 fin_code_i_2 fin_i VDD VSS sg13g2_mux2_1
x29 code_q_0 gclk_t0 n67 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x30 code_q_1 gclk_t0 n65 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x31 code_q_2 gclk_t0 n86 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x32 code_q_3 gclk_t0 n84 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x33 code_q_4 gclk_t0 n82 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x34 code_q_5 gclk_t0 n80 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x35 code_q_6 gclk_t0 n78 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x36 code_q_7 gclk_t0 n76 rst_n_t0 VDD VSS sg13g2_dfrbpq_1
x37 code_q_8 gclk_t1 n69 rst_n_t1 VDD VSS sg13g2_dfrbpq_1
x38 n34 gclk_t1 n74 rst_n_t1 VDD VSS sg13g2_dfrbpq_1
x39 range_err gclk_t1 n71 rst_n_t1 VDD VSS sg13g2_dfrbpq_1
x40 pg_s1 clk_e n89 aon_clr_n VDD VSS sg13g2_dfrbpq_1
x41 pg_ok clk_e pg_s1 aon_clr_n VDD VSS sg13g2_dfrbpq_1
x42 req start n89 req_clr_n VDD VSS sg13g2_dfrbpq_1
x43 n89 VDD VSS sg13g2_tiehi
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
xg_iso[8].u_iso_fcode fin_code_i_8 pg_ok c_fin_code_8 VDD VSS sg13g2_and2_1
xg_iso[8].u_iso_trial trial_i_8 pg_ok c_trial_8 VDD VSS sg13g2_and2_1
xg_iso[9].u_iso_fcode fin_code_i_9 pg_ok c_fin_code_9 VDD VSS sg13g2_and2_1
xg_iso[9].u_iso_trial trial_i_9 pg_ok c_trial_9 VDD VSS sg13g2_and2_1
xu_cg gclk clk_e n55 VDD VSS sg13g2_lgcp_1
xu_clk_en clk_e clk en VDD VSS sg13g2_and2_1
xu_core gclk target_0 target_1 target_2 target_3 target_4 target_5 target_6 target_7 target_8 target_9 target_10 target_11 ring_clk c_ring c_busy c_done req code_q_0 code_q_1 code_q_2 code_q_3 code_q_4 code_q_5 code_q_6 code_q_7 code_q_8 code_q_9 n62 c_mute c_trial_0 c_trial_1 c_trial_2 c_trial_3 c_trial_4 c_trial_5 c_trial_6 c_trial_7 c_trial_8 c_trial_9 c_fin c_fin_err c_fin_code_0 c_fin_code_1 c_fin_code_2 c_fin_code_3 c_fin_code_4 c_fin_code_5 c_fin_code_6 c_fin_code_7 c_fin_code_8 c_fin_code_9 VDDC VSS bp_trim_core_gates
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
