Integrator OTA loop gain in the T1 and T2 configurations

.include ../spice/tsense.spice

* Set vcm to the end of its range that leaves the least headroom at this supply.
.param vcmv = {vdd < 1.7 ? 0.8 : (vdd > 1.9 ? 0.6 : 0.7)}

* bench bias, one per instance so that no signal couples between them
.subckt bench_bias vdd vbp vbpc vbn
Ibp vbp 0 1u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibpc vbpc 0 1u
XBPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibn vdd vbn 1u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_bias

Vdd vdd 0 {vdd}
Vcm vcmsrc 0 {vcmv}

* logic levels through the driver resistance
Rlow low 0 1k
Rhigh high vdd 1k

* T1, Coff1 on the summing node
* C_int of the instance is zeroed in the control block and replaced by the same
* 16 kit units outside, so that the loop runs through the probe Vt1 and It1.
Vdd1 vdd1 0 {vdd}
XB1 vdd vbp1 vbpc1 vbn1 bench_bias
Rcm1 vcmsrc vcm1 10k
X1 vdd1 0 vbp1 vbpc1 vbn1 vcm1 sum1 vint1 low low low tsense_integrator
XCI1_1 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_2 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_3 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_4 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_5 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_6 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_7 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_8 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_9 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_10 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_11 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_12 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_13 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_14 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_15 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI1_16 sum1 ci1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Vt1 ci1 vint1 dc 0 ac 0
It1 0 ci1 dc 0 ac 0
* close the loop at DC alone, with vint offset from sum by Vsh1
L1 vint1 op1 1e12
Vsh1 op1 sum1 dc 0 ac 0
R1o sum1 coff1 2k
XCO1_1 coff1 vcmsrc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO1_2 coff1 vcmsrc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C1cmp vint1 0 50f

* T2, C_S, C_BE and Coff2 on the summing node
* C_int moves out to the probe Vt2 and It2 as in T1.
XB2 vdd vbp2 vbpc2 vbn2 bench_bias
Rcm2 vcmsrc vcm2 10k
X2 vdd 0 vbp2 vbpc2 vbn2 vcm2 sum2 vint2 low low low tsense_integrator
XCI2_1 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_2 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_3 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_4 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_5 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_6 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_7 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_8 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_9 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_10 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_11 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_12 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_13 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_14 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_15 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2_16 sum2 ci2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Vt2 ci2 vint2 dc 0 ac 0
It2 0 ci2 dc 0 ac 0
* close the loop at DC alone, with vint offset from sum by Vsh2
L2 vint2 op2 1e12
Vsh2 op2 sum2 dc 0 ac 0
R2s sum2 cs2 2k
R2b sum2 cbe2 2k
R2o sum2 coff2 2k
XCS2_1 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_2 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_3 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_4 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_5 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_6 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_7 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_8 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_9 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_10 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_11 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_12 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_13 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_14 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_15 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_16 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_17 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_18 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_19 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_20 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_21 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_22 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_23 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_24 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_25 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_26 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_27 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_28 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_29 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_30 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_31 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_32 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_33 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_34 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_35 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_36 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_37 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_38 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_39 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2_40 cs2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE2_1 cbe2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE2_2 cbe2 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO2_1 coff2 vdd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C2cmp vint2 0 50f

* reset, follower with the sampler parked off the summing node
XB3 vdd vbp3 vbpc3 vbn3 bench_bias
Rcm3 vcmsrc vcmb3 10k
Vinj3 vcm3 vcmb3 dc 0 ac 0
X3 vdd 0 vbp3 vbpc3 vbn3 vcm3 sum3 vint3 low low high tsense_integrator
C3cmp vint3 0 50f

* reset with the T2 load, in case the sampler leaves C_S on the summing node
XB4 vdd vbp4 vbpc4 vbn4 bench_bias
Rcm4 vcmsrc vcmb4 10k
Vinj4 vcm4 vcmb4 dc 0 ac 0
X4 vdd 0 vbp4 vbpc4 vbn4 vcm4 sum4 vint4 low low high tsense_integrator
R4s sum4 cs4 2k
R4b sum4 cbe4 2k
R4o sum4 coff4 2k
XCS4_1 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_2 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_3 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_4 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_5 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_6 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_7 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_8 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_9 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_10 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_11 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_12 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_13 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_14 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_15 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_16 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_17 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_18 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_19 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_20 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_21 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_22 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_23 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_24 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_25 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_26 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_27 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_28 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_29 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_30 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_31 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_32 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_33 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_34 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_35 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_36 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_37 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_38 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_39 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4_40 cs4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE4_1 cbe4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE4_2 cbe4 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO4_1 coff4 vdd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
C4cmp vint4 0 50f

.control
* move C_int of the T1 and T2 instances out to the probes
alter c.x1.xci1.c1 capacitance = 0
alter c.x1.xci2.c1 capacitance = 0
alter c.x1.xci3.c1 capacitance = 0
alter c.x1.xci4.c1 capacitance = 0
alter c.x1.xci5.c1 capacitance = 0
alter c.x1.xci6.c1 capacitance = 0
alter c.x1.xci7.c1 capacitance = 0
alter c.x1.xci8.c1 capacitance = 0
alter c.x1.xci9.c1 capacitance = 0
alter c.x1.xci10.c1 capacitance = 0
alter c.x1.xci11.c1 capacitance = 0
alter c.x1.xci12.c1 capacitance = 0
alter c.x1.xci13.c1 capacitance = 0
alter c.x1.xci14.c1 capacitance = 0
alter c.x1.xci15.c1 capacitance = 0
alter c.x1.xci16.c1 capacitance = 0
alter c.x2.xci1.c1 capacitance = 0
alter c.x2.xci2.c1 capacitance = 0
alter c.x2.xci3.c1 capacitance = 0
alter c.x2.xci4.c1 capacitance = 0
alter c.x2.xci5.c1 capacitance = 0
alter c.x2.xci6.c1 capacitance = 0
alter c.x2.xci7.c1 capacitance = 0
alter c.x2.xci8.c1 capacitance = 0
alter c.x2.xci9.c1 capacitance = 0
alter c.x2.xci10.c1 capacitance = 0
alter c.x2.xci11.c1 capacitance = 0
alter c.x2.xci12.c1 capacitance = 0
alter c.x2.xci13.c1 capacitance = 0
alter c.x2.xci14.c1 capacitance = 0
alter c.x2.xci15.c1 capacitance = 0
alter c.x2.xci16.c1 capacitance = 0

* report the block's own supply current
op
let idd_ua = -i(vdd1) * 1e6
echo "integrator_idd_ua = $&idd_ua"

* Measure the open-loop gain at 1 mHz, where the inductors are shorts.
* The injection across them moves vint against sum while vcm stays quiet.
alter @vsh1[acmag] = 1
alter @vsh2[acmag] = 1
ac lin 1 1m 1m
let gain1 = db(v(vint1) / v(sum1))
let gain2 = db(v(vint2) / v(sum2))

* repeat at both ends of the output range, vint at vcm +-0.3 V
alter @vsh2[dc] = 0.3
ac lin 1 1m 1m
let gain_high = db(v(vint2) / v(sum2))
alter @vsh2[dc] = -0.3
ac lin 1 1m 1m
let gain_low = db(v(vint2) / v(sum2))
alter @vsh2[dc] = 0
alter @vsh1[acmag] = 0
alter @vsh2[acmag] = 0

* Tian's probe, voltage injection then current injection
alter @vt1[acmag] = 1
alter @vt2[acmag] = 1
ac dec 50 100 1g
let vv1 = v(ci1)
let iv1 = i(vt1)
let vv2 = v(ci2)
let iv2 = i(vt2)
alter @vt1[acmag] = 0
alter @vt2[acmag] = 0
alter @it1[acmag] = 1
alter @it2[acmag] = 1
ac dec 50 100 1g
let vi1 = v(ci1)
let ii1 = i(vt1)
let vi2 = v(ci2)
let ii2 = i(vt2)
alter @it1[acmag] = 0
alter @it2[acmag] = 0

* Reset loops, from a series injection at the non-inverting input. The switch
* leaves no place for a probe, and this reading runs up to about 6 degrees high
* because the injection also moves the input common mode.
alter @vinj3[acmag] = 1
alter @vinj4[acmag] = 1
ac dec 50 100 1g
let loop_r = v(sum3) / (v(vcm3) - v(sum3))
let loop_rt2 = v(sum4) / (v(vcm4) - v(sum4))

* combine the two probe runs into the loop gains
let loop_t1 = -1 / (1 - 1 / (2 * (ac4.iv1 * ac5.vi1 - ac4.vv1 * ac5.ii1) + ac4.vv1 + ac5.ii1))
let loop_t2 = -1 / (1 - 1 / (2 * (ac4.iv2 * ac5.vi2 - ac4.vv2 * ac5.ii2) + ac4.vv2 + ac5.ii2))

* find each unity-gain crossing and its phase margin
let loop_t1db = db(loop_t1)
let loop_t1wrap = 180 / pi * ph(loop_t1)
let loop_t1cont = 180 / pi * cph(loop_t1)
let fu_loop_t1 = -1
let pw_loop_t1 = -1000
let pr_loop_t1 = -1000
let pc_loop_t1 = -1000
meas ac fu_loop_t1 when loop_t1db=0 fall=1
if fu_loop_t1 gt 0
  let fref_loop_t1 = fu_loop_t1 / 30
  meas ac pw_loop_t1 find loop_t1wrap at=$&fref_loop_t1
  meas ac pr_loop_t1 find loop_t1cont at=$&fref_loop_t1
  meas ac pc_loop_t1 find loop_t1cont at=$&fu_loop_t1
end
let pm_loop_t1 = 180 + pw_loop_t1 + pc_loop_t1 - pr_loop_t1
let loop_t2db = db(loop_t2)
let loop_t2wrap = 180 / pi * ph(loop_t2)
let loop_t2cont = 180 / pi * cph(loop_t2)
let fu_loop_t2 = -1
let pw_loop_t2 = -1000
let pr_loop_t2 = -1000
let pc_loop_t2 = -1000
meas ac fu_loop_t2 when loop_t2db=0 fall=1
if fu_loop_t2 gt 0
  let fref_loop_t2 = fu_loop_t2 / 30
  meas ac pw_loop_t2 find loop_t2wrap at=$&fref_loop_t2
  meas ac pr_loop_t2 find loop_t2cont at=$&fref_loop_t2
  meas ac pc_loop_t2 find loop_t2cont at=$&fu_loop_t2
end
let pm_loop_t2 = 180 + pw_loop_t2 + pc_loop_t2 - pr_loop_t2
let loop_rdb = db(loop_r)
let loop_rwrap = 180 / pi * ph(loop_r)
let loop_rcont = 180 / pi * cph(loop_r)
let fu_loop_r = -1
let pw_loop_r = -1000
let pr_loop_r = -1000
let pc_loop_r = -1000
meas ac fu_loop_r when loop_rdb=0 fall=1
if fu_loop_r gt 0
  let fref_loop_r = fu_loop_r / 30
  meas ac pw_loop_r find loop_rwrap at=$&fref_loop_r
  meas ac pr_loop_r find loop_rcont at=$&fref_loop_r
  meas ac pc_loop_r find loop_rcont at=$&fu_loop_r
end
let pm_loop_r = 180 + pw_loop_r + pc_loop_r - pr_loop_r
let loop_rt2db = db(loop_rt2)
let loop_rt2wrap = 180 / pi * ph(loop_rt2)
let loop_rt2cont = 180 / pi * cph(loop_rt2)
let fu_loop_rt2 = -1
let pw_loop_rt2 = -1000
let pr_loop_rt2 = -1000
let pc_loop_rt2 = -1000
meas ac fu_loop_rt2 when loop_rt2db=0 fall=1
if fu_loop_rt2 gt 0
  let fref_loop_rt2 = fu_loop_rt2 / 30
  meas ac pw_loop_rt2 find loop_rt2wrap at=$&fref_loop_rt2
  meas ac pr_loop_rt2 find loop_rt2cont at=$&fref_loop_rt2
  meas ac pc_loop_rt2 find loop_rt2cont at=$&fu_loop_rt2
end
let pm_loop_rt2 = 180 + pw_loop_rt2 + pc_loop_rt2 - pr_loop_rt2

* report the worse configuration, or fail when a crossing is missing
let found = (fu_loop_t1 gt 0) & (fu_loop_t2 gt 0) & (pw_loop_t1 gt -999) & (pw_loop_t2 gt -999)
if found
  let dc_gain_db = min(ac1.gain1, ac1.gain2)
  let gain_swing_db = min(ac2.gain_high, ac3.gain_low)
  let phase_margin_deg = min(pm_loop_t1, pm_loop_t2)
  let fu1_mhz = fu_loop_t1 / 1e6
  let fu2_mhz = fu_loop_t2 / 1e6
  echo "dc_gain_db = $&dc_gain_db"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gain_swing_db = $&gain_swing_db"
  echo "phase_margin_t1_deg = $&pm_loop_t1"
  echo "phase_margin_t2_deg = $&pm_loop_t2"
  echo "unity_gain_t1_mhz = $&fu1_mhz"
  echo "unity_gain_t2_mhz = $&fu2_mhz"
else
  echo "error: a loop gain has no unity-gain crossing"
  quit 1
end
let found_reset = (fu_loop_r gt 0) & (pw_loop_r gt -999) & (fu_loop_rt2 gt 0) & (pw_loop_rt2 gt -999)
if found_reset
  echo "phase_margin_reset_deg = $&pm_loop_r"
  echo "phase_margin_reset_t2_deg = $&pm_loop_rt2"
else
  echo "error: a reset loop has no unity-gain crossing"
  quit 1
end
.endc

.end
