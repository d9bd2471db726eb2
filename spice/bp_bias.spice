* bp_bias: output bias and DC block.
* OUTD (the push-pull drain node) sits at VDD/2:
*   - enabled divider: rppd 2 x 2 kOhm through a PMOS (to VDD) and an NMOS (to VSS) switch,
*     on while EN=1. Thevenin about 1 kOhm, so a 100 MHz burst moves OUTD by tens of mV only;
*     300 uA at 1.2 V, 3.6 pJ per 10 ns (design review R11, bias budget 4 pJ).
*   - keeper: rhigh divider, always on, 2 x 10 segments of 0.5u x 40u rhigh (about 1.1 MOhm
*     each side at typical, 0.72 MOhm at bcs and 85 C), so at most about 0.9 uA at ff_hot
*     (1.32 V) (R9: keeper <= 1.5 uA there); it keeps the 40 pF charged to VDD/2 in power-down,
*     so a wake does not wait for 40 pF to charge through 1 kOhm.
* OUTD reaches PORT through 40 pF of cap_cmim: eight 57.7u x 57.7u plates (5 pF each,
* 1.5 fF/um2). 40 pF against 50 ohm is a 80 MHz corner, below the wavelet's band. The bottom
* plate (MINUS, larger parasitic to substrate) is on the PORT side, where 50 ohm drives it.
*
* Ports: OUTD PORT EN VDD VSS

.subckt bp_bias OUTD PORT EN VDD VSS
* EN complement for the PMOS switch
xpi enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xni enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* enabled divider: switches 40u PMOS / 16u NMOS (about 50 ohm each, 2.5 % of the 2 kOhm legs,
* matched so OUTD stays near VDD/2 over corners); legs rppd 2u x 15.4u = 2 kOhm
xsp tp enb VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
xrp tp OUTD VSS rppd w=2u l=15.4u b=0 m=1
xrn OUTD tn VSS rppd w=2u l=15.4u b=0 m=1
xsn tn EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
* keeper, upper leg (VDD to OUTD)
xku0 VDD ku1 VSS rhigh w=0.5u l=40u b=0 m=1
xku1 ku1 ku2 VSS rhigh w=0.5u l=40u b=0 m=1
xku2 ku2 ku3 VSS rhigh w=0.5u l=40u b=0 m=1
xku3 ku3 ku4 VSS rhigh w=0.5u l=40u b=0 m=1
xku4 ku4 ku5 VSS rhigh w=0.5u l=40u b=0 m=1
xku5 ku5 ku6 VSS rhigh w=0.5u l=40u b=0 m=1
xku6 ku6 ku7 VSS rhigh w=0.5u l=40u b=0 m=1
xku7 ku7 ku8 VSS rhigh w=0.5u l=40u b=0 m=1
xku8 ku8 ku9 VSS rhigh w=0.5u l=40u b=0 m=1
xku9 ku9 OUTD VSS rhigh w=0.5u l=40u b=0 m=1
* keeper, lower leg (OUTD to VSS)
xkd0 OUTD kd1 VSS rhigh w=0.5u l=40u b=0 m=1
xkd1 kd1 kd2 VSS rhigh w=0.5u l=40u b=0 m=1
xkd2 kd2 kd3 VSS rhigh w=0.5u l=40u b=0 m=1
xkd3 kd3 kd4 VSS rhigh w=0.5u l=40u b=0 m=1
xkd4 kd4 kd5 VSS rhigh w=0.5u l=40u b=0 m=1
xkd5 kd5 kd6 VSS rhigh w=0.5u l=40u b=0 m=1
xkd6 kd6 kd7 VSS rhigh w=0.5u l=40u b=0 m=1
xkd7 kd7 kd8 VSS rhigh w=0.5u l=40u b=0 m=1
xkd8 kd8 kd9 VSS rhigh w=0.5u l=40u b=0 m=1
xkd9 kd9 VSS VSS rhigh w=0.5u l=40u b=0 m=1
* DC block, 8 x 5 pF
xc0 OUTD PORT cap_cmim w=57.7u l=57.7u
xc1 OUTD PORT cap_cmim w=57.7u l=57.7u
xc2 OUTD PORT cap_cmim w=57.7u l=57.7u
xc3 OUTD PORT cap_cmim w=57.7u l=57.7u
xc4 OUTD PORT cap_cmim w=57.7u l=57.7u
xc5 OUTD PORT cap_cmim w=57.7u l=57.7u
xc6 OUTD PORT cap_cmim w=57.7u l=57.7u
xc7 OUTD PORT cap_cmim w=57.7u l=57.7u
.ends bp_bias
