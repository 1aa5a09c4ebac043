* tsense comparator
.subckt tsense_cmp vdd vss vbp vint vcm chop blank cmp

* Local bias
* Run the comparator from an NMOS gate of its own, drawn from vbp by one static device. The
* second stage swings rail to rail at every event, and on the shared vbn that swing upset the
* vcm buffer for about 1 us, so that e1 was still moving behind C_S when the plates broke.
XLB1 vbn_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, about 1 uA
XLB2 vbn_c vbn_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, local NMOS gate
XLC1 vss vbn_c vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.8 pF, holds the gate through the swing

* Chop buffers
XIC1 chopb chop vdd vss tsense_cmp_inv
XIC2 chopt chopb vdd vss tsense_cmp_inv

* Input swap
* In "+" (chop low) vint ramps down and cmp must rise when vint falls below vcm, so vcm drives
* the positive input. In "-" the inputs are exchanged. Transmission gates cover vint from
* vcm - 0.3 V to vcm + 0.3 V.
XSA inp vcm chopb chopt vdd vss tsense_cmp_tg
XSB inn vint chopb chopt vdd vss tsense_cmp_tg
XSC inp vint chopt chopb vdd vss tsense_cmp_tg
XSD inn vcm chopt chopb vdd vss tsense_cmp_tg

* First stage
XM1 a inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail above 0.25 V at vcm = 0.6 V
XM2 o1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt load leaves 0.9 V across the pair at 1.62 V
XM4 o1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 tail vbn_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 uA tail
XMT2 tail vbn_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage
XM5 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XM4, balanced against 2 uA at the trip point
XM6 o2 vbn_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 uA
XM7 o2 vbn_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output
* The sampler blanks the output while the plates move, because a plate step drives vint
* briefly toward the event side.
XMOP1 cmp_m o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate and wiring
XMOP2 cmp blank cmp_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON1 cmp o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMON2 cmp blank vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Wiring
Cw_chop chop vss 10f
Cw_chopb chopb vss 3f
Cw_chopt chopt vss 3f
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_a a vss 2f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_tail tail vss 2f
Cw_vint vint vss 10f
Cw_vcm vcm vss 10f
Cw_vbp vbp vss 10f
Cw_vbn_c vbn_c vss 2f
Cw_cmp cmp vss 5f
Cw_cmp_m cmp_m vss 1f
Cw_blank blank vss 5f
.ends tsense_cmp

* Logic inverter
.subckt tsense_cmp_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives one gate and wiring
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends tsense_cmp_inv

* Input switch
.subckt tsense_cmp_tg a b on off vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
XMP a off b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt passes vint near vcm + 0.3 V
.ends tsense_cmp_tg
