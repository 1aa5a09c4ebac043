* tsense integrator

.subckt tsense_integrator vdd vss vbp vbpc vbn vcm sum vint isrc isnk rst_int

* first stage
* 5 uA tail, five unit sources
XMT1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair in its own well, wide for a low V_SG with vcm at 0.8 V and 1.62 V, l=1.5 for gain
XM1 nd sum tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
XM2 n1 vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58
* mirror load, same current density as the driver
XM3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4 n1 nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second stage
* 8 uA driver, 3.2 times the mirror so that its V_GS matches at 8 uA
XM6 vint n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 8 uA load, eight unit sources
XM7a vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7b vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7c vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7d vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7e vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7f vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7g vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7h vint vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation
* 15 kohm, above 1/gm of the driver, moves the zero into the left half-plane
XRZ n1 nz vss sky130_fd_pr__res_high_po w=1 l=45
* three units (0.75 pF) put GBW near 8 MHz for the hold settling in T2
XCC1 nz vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCC2 nz vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCC3 nz vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* integrating capacitor, 16 units (4 pF), top plates on sum
XCI1 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI2 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI3 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI4 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI5 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI6 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI7 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI8 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI9 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI10 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI11 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI12 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI13 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI14 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI15 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCI16 sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* reset switch
* lvt, so that it still closes with vcm at 0.8 V and a 1.62 V supply
XSR sum rst_t vint vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integration current source
* six in series give about 0.17 uA, widened over the unit to match the sink
XP1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP2 sp2 vbp sp1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP3 sp3 vbp sp2 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP4 sp4 vbp sp3 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP5 sp5 vbp sp4 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP6 sp6 vbp sp5 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
* unit cascode from vbpc
XPC srcout vbpc sp6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration current sink
* six in series give about 0.17 uA, widened over the unit to match the source
XN1 snkout vbn sn5 vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XN2 sn5 vbn sn4 vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XN3 sn4 vbn sn3 vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XN4 sn3 vbn sn2 vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XN5 sn2 vbn sn1 vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
XN6 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.22 l=2 ad=0.6438 as=0.6438 pd=5.02 ps=5.02

* steering switches
* Use lvt switches because the regular ones stay off with vcm at 0.8 V and a 1.62 V supply.
* The source switches sit in their own well on srcout, to avoid body effect.
* Minimum size keeps their charge off the summing node.
XSS1 sum src_b srcout srcout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSS2 dummy src_t srcout srcout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK1 sum snk_t snkout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK2 dummy snk_b snkout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy node follower
* Hold the parked source and sink at vcm from vdd and vss so that vcm carries no current.
* 0.5 uA tail, two unit sources in series
XDT1 dt1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT2 dtail vbp dt1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt pair for the vcm headroom, small mirror
XDA dd vcm dtail dtail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB dummy dummy dtail dtail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDC dd dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDD dummy dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit holds the node through the steering edges and sets the follower's pole
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* logic input buffers, minimum inverters
XIS1N src_b isrc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS1P src_b isrc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIS2N src_t src_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIS2P src_t src_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIK1N snk_b isnk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIK1P snk_b isnk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIK2N snk_t snk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIK2P snk_t snk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIR1N rst_b rst_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1P rst_b rst_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIR2N rst_t rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR2P rst_t rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
Cw_vdd vdd vss 20f
Cw_vbp vbp vss 20f
Cw_vbpc vbpc vss 5f
Cw_vbn vbn vss 5f
Cw_vcm vcm vss 10f
Cw_sum sum vss 15f
Cw_vint vint vss 15f
Cw_isrc isrc vss 3f
Cw_isnk isnk vss 3f
Cw_rst_int rst_int vss 3f
Cw_tail tail vss 5f
Cw_nd nd vss 3f
Cw_n1 n1 vss 5f
Cw_nz nz vss 3f
Cw_sp1 sp1 vss 1f
Cw_sp2 sp2 vss 1f
Cw_sp3 sp3 vss 1f
Cw_sp4 sp4 vss 1f
Cw_sp5 sp5 vss 1f
Cw_sp6 sp6 vss 1f
Cw_srcout srcout vss 3f
Cw_sn1 sn1 vss 1f
Cw_sn2 sn2 vss 1f
Cw_sn3 sn3 vss 1f
Cw_sn4 sn4 vss 1f
Cw_sn5 sn5 vss 1f
Cw_snkout snkout vss 3f
Cw_dummy dummy vss 5f
Cw_dt1 dt1 vss 1f
Cw_dtail dtail vss 2f
Cw_dd dd vss 2f
Cw_src_t src_t vss 3f
Cw_src_b src_b vss 3f
Cw_snk_t snk_t vss 3f
Cw_snk_b snk_b vss 3f
Cw_rst_t rst_t vss 3f
Cw_rst_b rst_b vss 2f

.ends tsense_integrator
