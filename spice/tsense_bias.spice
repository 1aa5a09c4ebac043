* tsense bias reference

.subckt tsense_bias vdd vss en vbp vbpc vbn vcm

* enable buffer
XMEN1 enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter
XMEP1 enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN2 enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP2 enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output park while disabled
XMPK1 vbp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, leaks under 1 nA into vbp
XMPK2 vbpc enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK3 vbn enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK4 vcm enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK5 drive enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPK6 sink enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Q1 branch
* Stack at ss_cold 1.00 V (source 0.17, cascode 0.10, V_EB 0.73).
XMC1 mid1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit source, as in every consumer
XMC2 emitter1 vbpc mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit cascode
XQ1 vss vss emitter1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2 branch
* Stack at ss_cold 1.00 V (source 0.17, cascode 0.10, I*R 0.05, V_EB 0.68).
XMC3 mid8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit source
XMC4 sense8 vbpc mid8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit cascode
* Four 1.41 um units, 55 kohm in all, give 1 uA at 27 C. A 0.35 um strip would lose 3 % of
* its width to the narrow poly of fast transistors, so the unit current and every phase
* period would move by 7 % between ff and ss.
XRC1 sense8 rc1 vss sky130_fd_pr__res_high_po_1p41 l=58.2
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po_1p41 l=58.2
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po_1p41 l=58.2
XRC4 rc3 emitter8 vss sky130_fd_pr__res_high_po_1p41 l=58.2
XQ2A vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight repeated units, ratio 8 for delta-V_BE
XQ2B vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* loop amplifier
* Forces emitter1 = sense8 and drives vbp. Stack at ss_cold 1.47 V (load 1.18, input 0.05,
* tail 0.24). The tail node sits at V_EB - V_GS,lvt, so it follows the inputs.
XMA1 mirror sense8 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for tail headroom, large for 1.7 mV offset
XMA2 vbp emitter1 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near unit density, mirror sits at vbp
XMA4 vbp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA tail from vbn

* vbn branch
* Stack at ss_cold 0.94 V (source 0.17, cascode 0.10, V_GS 0.67).
XMN1 midn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit source
XMN2 vbn vbpc midn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit cascode
XMN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit, 1 uA

* vbpc branch
* Stack at ss_cold 1.33 V (diode 1.24, sink 0.09).
XMB1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, leaves 0.2 V on the unit source
XMB2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.26 uA sink

* vcm reference
* The reference current flows into a 2:5 divider hung from a V_EB, so the reference is
* 5/7 V_EB plus a PTAT part of about 0.25 V. The CTAT and PTAT slopes nearly cancel, and
* only the PTAT part carries the core's mismatch.
XMR1 reference vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.5 uA, large area for a close copy
XMV1 ebias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 uA for the V_EB
XQR vss vss ebias sky130_fd_pr__pnp_05v5_W3p40L3p40
XRA1 ebias rtap vss sky130_fd_pr__res_high_po w=0.35 l=338 $ 0.34 Mohm pieces, seven in all
XRA2 rtap reference vss sky130_fd_pr__res_high_po w=0.35 l=338
XRB1 reference res1 vss sky130_fd_pr__res_high_po w=0.35 l=338
XRB2 res1 res2 vss sky130_fd_pr__res_high_po w=0.35 l=338
XRB3 res2 res3 vss sky130_fd_pr__res_high_po w=0.35 l=338
XRB4 res3 res4 vss sky130_fd_pr__res_high_po w=0.35 l=338
XRB5 res4 vss vss sky130_fd_pr__res_high_po w=0.35 l=338
* Filter the reference with about 8.4 pF on its 0.5 Mohm (corner near 38 kHz, tau 4.2 us).
* Without it the core's noise reaches vcm up to 1 MHz, and every event exchanges 10 pF of
* top plates between vcm and the summing node, which freezes that noise into the integrator.
XCR1 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.7 pF, inverted at the 0.7 V reference
XCR2 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR3 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR4 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR5 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR6 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR7 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR8 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR9 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR10 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR11 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCR12 vss reference vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcm buffer
* Current-mirror OTA in unity gain. Its push-pull outputs carry 12 times the input branch
* current, so they sink or source up to 12 uA. The decoupling sets the dominant pole, so
* a larger load only adds margin. A 40 mV kick stays within the weak-inversion pair's
* range, so vcm recovers as one exponential (tau 0.17 us at ss_cold) and never slews.
* Stacks at ss_cold: pair 0.26 V, input 0.77 V, load 0.59 V.
* Keep every mirror inside one model bin (W of 7 um or more), because a W ratio across
* bins is off by up to 30 percent.
XMD1 sense vcm pair vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for tail headroom, wide for weak inversion
XMD2 drive reference pair vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD3 pair vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS unit, 1 uA tail
XMD4 sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt loads leave room for the input at 1.62 V
XMD5 drive drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1.25 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMD6 vcm drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1.25 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ source, 12 times the load, 7 uA idle at tt
XMD7 sink sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1.25 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same DIBL gain as the source path, so the pair sits balanced
XMD8 sink sink vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMD9 vcm sink vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.6 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ sink, 12 times the diode, short for a fast mirror pole
* Couple vcm onto both output gates, so that the outputs answer within the 20 ns edge of a
* kick instead of after the mirror delay. This takes about 2 mV off the peak.
XCF1 vcm drive sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ one unit, more slows the mirror poles
XCF2 vcm sink sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* vcm decoupling
XCD1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 120 units, 30 pF, 1.3 pC gives 40 mV
XCD2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD21 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD22 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD23 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD24 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD25 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD26 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD27 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD28 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD29 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD30 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD31 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD32 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD33 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD34 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD35 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD36 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD37 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD38 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD39 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD40 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD41 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD42 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD43 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD44 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD45 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD46 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD47 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD48 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD49 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD50 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD51 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD52 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD53 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD54 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD55 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD56 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD57 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD58 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD59 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD60 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD61 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD62 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD63 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD64 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD65 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD66 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD67 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD68 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD69 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD70 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD71 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD72 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD73 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD74 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD75 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD76 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD77 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD78 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD79 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD80 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD81 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD82 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD83 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD84 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD85 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD86 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD87 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD88 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD89 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD90 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD91 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD92 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD93 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD94 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD95 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD96 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD97 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD98 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD99 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD100 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD101 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD102 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD103 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD104 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD105 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD106 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD107 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD108 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD109 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD110 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD111 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD112 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD113 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD114 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD115 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD116 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD117 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD118 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD119 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCD120 vcm vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* start-up detector and kick
* Kick stays high until vbn shows current. The detector's pull-up carries the residual
* current (50 nA at tt, 220 nA at ff_hot), and the kick devices are then off.
XMS1 pullup enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disables the detector
XMS2 kick vbn pullup vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up, sets the residual current
XMS3 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, trips at about 0.5 V on vbn
XMS4 kick enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 vbp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few uA of kick
XMS6 vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cw_vdd vdd vss 20f
Cw_en en vss 2f
Cw_enable_n enable_n vss 3f
Cw_enable enable vss 3f
Cw_vbp vbp vss 10f
Cw_vbpc vbpc vss 10f
Cw_vbn vbn vss 10f
Cw_vcm vcm vss 30f
Cw_mid1 mid1 vss 1f
Cw_emitter1 emitter1 vss 5f
Cw_mid8 mid8 vss 1f
Cw_sense8 sense8 vss 5f
Cw_emitter8 emitter8 vss 8f
Cw_rc1 rc1 vss 2f
Cw_rc2 rc2 vss 2f
Cw_rc3 rc3 vss 2f
Cw_mirror mirror vss 2f
Cw_tail tail vss 2f
Cw_midn midn vss 1f
Cw_reference reference vss 3f
Cw_pair pair vss 2f
Cw_sense sense vss 3f
Cw_drive drive vss 8f
Cw_sink sink vss 8f
Cw_res1 res1 vss 2f
Cw_res2 res2 vss 2f
Cw_res3 res3 vss 2f
Cw_res4 res4 vss 2f
Cw_ebias ebias vss 3f
Cw_rtap rtap vss 2f
Cw_pullup pullup vss 1f
Cw_kick kick vss 3f
.ends tsense_bias
