* dac_static: bp_dac transfer over all 32 codes, string current and power-down current
*
* tools/hsim CORNER benches/dac_static.sp  (the header supplies models, .temp, vdd and vref)
* Inputs: sources with 100 ps edges through 1 kOhm; VREF through 100 Ohm (reference source).
* VCTRL loaded as in the delay line: its VCTRL gates (ten halves, each one 0.3u/0.13u, one
* 0.3u/0.3u and seven 0.3u/1u kit nMOS) + 50 fF cap_cmim.
* Timeline: EN rises at 10 ns with code 0; code k holds from 10 + 80k ns for 80 ns (codes counted
* up 0..31, every bit pattern driven through the decoder); VCTRL(k) is the mean of the last 10 ns
* of its window. EN falls at 2570 ns; power-down current is the mean of VREF + VDD supply current
* over 2720..2770 ns (a transient, not an operating point).
* Prints: vctrl_0 vctrl_31 (V), lsb_mv (one string unit: (vctrl_31 - vctrl_0)/63; the steps are
* 1, 2, 3 and 4 units, bp_dac), max_step_mv min_step_mv (monotonic: min_step_mv > 0),
* dnl_max_lsb (largest |step/designed step - 1|), string_ua (VREF current at code 16), pd_ua, pd_vref_ua, pd_vdd_ua,
* vctrl_pd_mv (VCTRL in power-down).

.options method=gear reltol=1e-4
.param tr=100p

VVDD vdd 0 {vdd}
VVSS vss 0 0
VREFS vrefs 0 {vref}
RREF vrefs vref 100

VEN ens 0 pwl(0 0 10n 0 {10n+tr} {vdd} 2570n {vdd} {2570n+tr} 0)
REN ens en 1k
* D0..D4: code k from 10 + 80k ns
VD0 d0s 0 pwl(
+ 0 0 90n 0 {90n+tr} {vdd} 170n {vdd} {170n+tr} 0 250n 0
+ {250n+tr} {vdd} 330n {vdd} {330n+tr} 0 410n 0 {410n+tr} {vdd} 490n {vdd}
+ {490n+tr} 0 570n 0 {570n+tr} {vdd} 650n {vdd} {650n+tr} 0 730n 0
+ {730n+tr} {vdd} 810n {vdd} {810n+tr} 0 890n 0 {890n+tr} {vdd} 970n {vdd}
+ {970n+tr} 0 1050n 0 {1050n+tr} {vdd} 1130n {vdd} {1130n+tr} 0 1210n 0
+ {1210n+tr} {vdd} 1290n {vdd} {1290n+tr} 0 1370n 0 {1370n+tr} {vdd} 1450n {vdd}
+ {1450n+tr} 0 1530n 0 {1530n+tr} {vdd} 1610n {vdd} {1610n+tr} 0 1690n 0
+ {1690n+tr} {vdd} 1770n {vdd} {1770n+tr} 0 1850n 0 {1850n+tr} {vdd} 1930n {vdd}
+ {1930n+tr} 0 2010n 0 {2010n+tr} {vdd} 2090n {vdd} {2090n+tr} 0 2170n 0
+ {2170n+tr} {vdd} 2250n {vdd} {2250n+tr} 0 2330n 0 {2330n+tr} {vdd} 2410n {vdd}
+ {2410n+tr} 0 2490n 0 {2490n+tr} {vdd}
+ )
RD0 d0s d0 1k
VD1 d1s 0 pwl(
+ 0 0 170n 0 {170n+tr} {vdd} 330n {vdd} {330n+tr} 0 490n 0
+ {490n+tr} {vdd} 650n {vdd} {650n+tr} 0 810n 0 {810n+tr} {vdd} 970n {vdd}
+ {970n+tr} 0 1130n 0 {1130n+tr} {vdd} 1290n {vdd} {1290n+tr} 0 1450n 0
+ {1450n+tr} {vdd} 1610n {vdd} {1610n+tr} 0 1770n 0 {1770n+tr} {vdd} 1930n {vdd}
+ {1930n+tr} 0 2090n 0 {2090n+tr} {vdd} 2250n {vdd} {2250n+tr} 0 2410n 0
+ {2410n+tr} {vdd}
+ )
RD1 d1s d1 1k
VD2 d2s 0 pwl(
+ 0 0 330n 0 {330n+tr} {vdd} 650n {vdd} {650n+tr} 0 970n 0
+ {970n+tr} {vdd} 1290n {vdd} {1290n+tr} 0 1610n 0 {1610n+tr} {vdd} 1930n {vdd}
+ {1930n+tr} 0 2250n 0 {2250n+tr} {vdd}
+ )
RD2 d2s d2 1k
VD3 d3s 0 pwl(
+ 0 0 650n 0 {650n+tr} {vdd} 1290n {vdd} {1290n+tr} 0 1930n 0
+ {1930n+tr} {vdd}
+ )
RD3 d3s d3 1k
VD4 d4s 0 pwl(
+ 0 0 1290n 0 {1290n+tr} {vdd}
+ )
RD4 d4s d4 1k

XDAC vref en d0 d1 d2 d3 d4 vctrl vdd vss bp_dac

* VCTRL load: the delay line's VCTRL gates (drain, source, bulk at VSS) and the wire
XL vctrl vss line_gates
XCW vctrl vss cap_cmim w=5.77u l=5.77u
.subckt half_gates G VSS
XA VSS G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XB VSS G VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XU0 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU1 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU2 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU3 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU4 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU5 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XU6 VSS G VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
.ends half_gates
.subckt line_gates G VSS
X1 G VSS half_gates
X2 G VSS half_gates
X3 G VSS half_gates
X4 G VSS half_gates
X5 G VSS half_gates
X6 G VSS half_gates
X7 G VSS half_gates
X8 G VSS half_gates
X9 G VSS half_gates
X10 G VSS half_gates
.ends line_gates

.control
save v(vctrl) i(vrefs) i(vvdd)
tran 0.5n 2770n
let vk = vector(32)
let k = 0
while k < 32
  let t1 = 10n + (k + 1)*80n - 10n
  let t2 = t1 + 10n
  let vtmp = -1
  meas tran vtmp avg v(vctrl) from=$&t1 to=$&t2
  let vk[k] = vtmp
  echo "code $&k: vctrl $&vtmp V"
  let k = k + 1
end
let dv = vector(31)
let k = 0
while k < 31
  let dv[k] = vk[k + 1] - vk[k]
  let k = k + 1
end
let vctrl_0 = vk[0]
let vctrl_31 = vk[31]
let lsb_mv = (vk[31] - vk[0])/63*1000
let max_step_mv = vecmax(dv)*1000
let min_step_mv = vecmin(dv)*1000
* designed steps in units: codes 1..13 one, 14..21 two, 22..27 three, 28..31 four
let units = vector(31)
let k = 0
while k < 31
  let units[k] = 1
  if k > 12
    let units[k] = 2
  end
  if k > 20
    let units[k] = 3
  end
  if k > 26
    let units[k] = 4
  end
  let k = k + 1
end
let dnl_max_lsb = vecmax(abs(dv*1000/lsb_mv/units - 1))
let i16 = -1
let ipr = -1
let ipd = -1
let vpd = -1
meas tran i16 avg i(vrefs) from=1360n to=1370n
meas tran ipr avg i(vrefs) from=2720n to=2770n
meas tran ipd avg i(vvdd) from=2720n to=2770n
meas tran vpd avg v(vctrl) from=2720n to=2770n
let vctrl_pd_mv = vpd*1000
let string_ua = -i16*1e6
let pd_vref_ua = -ipr*1e6
let pd_vdd_ua = -ipd*1e6
let pd_ua = pd_vref_ua + pd_vdd_ua
print vctrl_0 vctrl_31 lsb_mv max_step_mv min_step_mv dnl_max_lsb
print string_ua pd_ua pd_vref_ua pd_vdd_ua vctrl_pd_mv
if vecmin(vk) < 0 or i16 = -1 or ipr = -1 or ipd = -1 or vpd = -1
  echo "Error: a measurement of dac_static failed"
end
.endc
.end
