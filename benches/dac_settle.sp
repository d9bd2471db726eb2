* dac_settle: bp_dac settling to 1/2 LSB after EN rises (code 16), code 0 -> 31 and 31 -> 0
*
* tools/hsim CORNER benches/dac_settle.sp  (the header supplies models, .temp, vdd and vref)
* Two DACs on the same inputs: xdac drives the delay line bp_vcdl itself with the top's VCTRL
* wire, xdac2 two lines (design review G4).
* Inputs: sources with 100 ps edges through 1 kOhm. VREF: one source, 100 Ohm to each DAC.
* Timeline: EN rises at 20 ns (code 16); code 0 at 220 ns; code 31 at 420 ns; code 0 at 620 ns.
* Final values: mean of the last 20 ns of each 200 ns window. The DAC's steps are non-uniform;
* LSB is its smallest, one string unit: LSB = (v(code 31) - v(code 0))/73 (73 units, bp_dac).
* Settling time: from the start of the input edge to the last time |VCTRL - final| = LSB/2.
* Prints: settle_en_ns settle_up_ns settle_down_ns, lsb_mv, cload_ff (charge into the load over
* the 0 -> 31 step / the step).

.options method=gear reltol=1e-4
.param tr=100p

VVDD vdd 0 {vdd}
VVSS vss 0 0
VREFS vrefs 0 {vref}
RREF vrefs vref 100

* EN: low, rises at 20 ns
VEN ens 0 pwl(0 0 20n 0 {20n+tr} {vdd})
REN ens en 1k
* D4 (code 16 -> 0 -> 31 -> 0)
VD4 d4s 0 pwl(0 {vdd} 220n {vdd} {220n+tr} 0 420n 0 {420n+tr} {vdd} 620n {vdd} {620n+tr} 0)
* D3..D0 (0 until 420 ns, 1 until 620 ns, then 0)
VDL dls 0 pwl(0 0 420n 0 {420n+tr} {vdd} 620n {vdd} {620n+tr} 0)
RD4 d4s d4 1k
RD3 dls d3 1k
RD2 dls d2 1k
RD1 dls d1 1k
RD0 dls d0 1k

XDAC vref en d0 d1 d2 d3 d4 vctrl vdd vss bp_dac

* VCTRL's load, VML an ammeter (0 V) to read the charge into it: the delay line itself (design
* review G4), bp_vcdl, static (TRIG and RING low, EN with the DAC's, code 0 on CS), whose ten
* fine switches' gates are all that hangs on VCTRL, plus the top's 20 fF of VCTRL wire
* (spice/bospulse.spice).
VML vctrl vl 0
XL1 lo en lo vl lo lo lo lo lo l1t1 l1t2 l1t3 l1t4 l1t5 l1b1 l1b2 l1b3 l1b4 l1b5 l1ro vdd vss bp_vcdl
CW1 vl vss 20f
VLO lo 0 0

* the DACs are off in the operating point (EN low): VCTRL at VSS, enb high
* and the lines static (every cell output low, the loopback high; the core is its flat
* extraction, where a cell's inner output xcK.a is the net xcK_a)
.nodeset v(vctrl)=0 v(xdac.enb)=1.08
+ v(xl1.n0)=0 v(xl1.xc0_a)=1.08 v(xl1.n1)=0 v(xl1.xc1_a)=1.08 v(xl1.n2)=0 v(xl1.xc2_a)=1.08 v(xl1.n3)=0 v(xl1.xc3_a)=1.08 v(xl1.n4)=0 v(xl1.xc4_a)=1.08 v(xl1.lb)=1.08
.control
save v(vctrl) i(vml) v(en)
tran 0.2n 820n
let fail = 0
meas tran v16 avg v(vctrl) from=200n to=220n
meas tran v0 avg v(vctrl) from=400n to=420n
meas tran v31 avg v(vctrl) from=600n to=620n
meas tran v0b avg v(vctrl) from=800n to=820n
let lsb = (v31 - v0)/73
let hl = lsb/2
let lsb_mv = lsb*1000
print lsb_mv
let e_en = abs(v(vctrl) - v16)
let e_up = abs(v(vctrl) - v31)
let e_dn = abs(v(vctrl) - v0b)
let t_en = -1
let t_up = -1
let t_dn = -1
meas tran t_en when e_en=$&hl cross=last from=20n to=220n
meas tran t_up when e_up=$&hl cross=last from=420n to=620n
meas tran t_dn when e_dn=$&hl cross=last from=620n to=820n
let settle_en_ns = (t_en - 20n)*1e9
let settle_up_ns = (t_up - 420n)*1e9
let settle_down_ns = (t_dn - 620n)*1e9
meas tran q1 integ i(vml) from=420n to=600n
let cload_ff = q1/(v31 - v0)*1e15
let vctrl_16 = v16
let vctrl_0 = v0
let vctrl_31 = v31
print vctrl_16 vctrl_0 vctrl_31 cload_ff
print settle_en_ns settle_up_ns settle_down_ns
let settle_max_ns = settle_en_ns
if settle_up_ns > settle_max_ns
  let settle_max_ns = settle_up_ns
end
if settle_down_ns > settle_max_ns
  let settle_max_ns = settle_down_ns
end
print settle_max_ns
if t_en < 0 or t_up < 0 or t_dn < 0
  echo "Error: a settling measurement found no crossing"
end
.endc
.end
