* tsense PNP core
.subckt tsense_pnp vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 e1 e2

* Q1 on e1 and Q2 on e2
* Four equal devices each, so that the pair can be drawn in common centroid and the
* 1:8 current ratio alone sets delta-V_BE.
XQ1_1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 0.25 uA each at I_u = 1 uA
XQ1_2 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_3 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 2 uA each, r_e about 3 kohm for the C_S steps
XQ2_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* The sixteen dummy PNPs that ring the array have every terminal on vss and are not listed.

* Unit sources
* Each unit is the shared PMOS unit (1 uA at vbp) with its cascode, steered to e1 or e2 by an
* NMOS pair. NMOS switches are used because a pfet_01v8 needs about 1.1 V of V_SG and the
* emitters sit near 0.7 V. They are lvt, because at ss, 1.62 V, 0 C a regular switch on e2
* (0.75 V) sits in weak inversion, and mismatch can leave it unable to pass its unit current.
* Units 1 to 8 repeat unit 0.

XMS0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit source, long for matching
XMC0 cas0 vbpc src0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared unit cascode
XMA0 e1 selb0 cas0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 1 uA, largest drop 14 mV at ss, 1.62 V, 0 C over 40 mismatch seeds
XMB0 e2 selt0 cas0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA0 selb0 sel0 vdd vss tsense_pnp_inv
XIB0 selt0 selb0 vdd vss tsense_pnp_inv

XMS1 src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 cas1 vbpc src1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 e1 selb1 cas1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 e2 selt1 cas1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA1 selb1 sel1 vdd vss tsense_pnp_inv
XIB1 selt1 selb1 vdd vss tsense_pnp_inv

XMS2 src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 cas2 vbpc src2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 e1 selb2 cas2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 e2 selt2 cas2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 selb2 sel2 vdd vss tsense_pnp_inv
XIB2 selt2 selb2 vdd vss tsense_pnp_inv

XMS3 src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 cas3 vbpc src3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 e1 selb3 cas3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 e2 selt3 cas3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA3 selb3 sel3 vdd vss tsense_pnp_inv
XIB3 selt3 selb3 vdd vss tsense_pnp_inv

XMS4 src4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 cas4 vbpc src4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 e1 selb4 cas4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 e2 selt4 cas4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA4 selb4 sel4 vdd vss tsense_pnp_inv
XIB4 selt4 selb4 vdd vss tsense_pnp_inv

XMS5 src5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC5 cas5 vbpc src5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 e1 selb5 cas5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 e2 selt5 cas5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA5 selb5 sel5 vdd vss tsense_pnp_inv
XIB5 selt5 selb5 vdd vss tsense_pnp_inv

XMS6 src6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6 cas6 vbpc src6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA6 e1 selb6 cas6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 e2 selt6 cas6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA6 selb6 sel6 vdd vss tsense_pnp_inv
XIB6 selt6 selb6 vdd vss tsense_pnp_inv

XMS7 src7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC7 cas7 vbpc src7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA7 e1 selb7 cas7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 e2 selt7 cas7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA7 selb7 sel7 vdd vss tsense_pnp_inv
XIB7 selt7 selb7 vdd vss tsense_pnp_inv

XMS8 src8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 cas8 vbpc src8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA8 e1 selb8 cas8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 e2 selt8 cas8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA8 selb8 sel8 vdd vss tsense_pnp_inv
XIB8 selt8 selb8 vdd vss tsense_pnp_inv

* Dummy units at both ends of the source row
* Their gates are the vbp and vbpc strips, so they load the bias lines and LVS keeps them. Both
* ends of each stack are on vdd, and the node between the gates has no contact.
XMSD0 dummy0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD0 vdd vbpc dummy0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSD1 dummy1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD1 vdd vbpc dummy1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tsense_pnp

* Select buffer
.subckt tsense_pnp_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum, static select
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends tsense_pnp_inv
