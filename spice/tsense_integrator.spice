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
* six in series give 0.176 uA at tt
XP1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP2 sp2 vbp sp1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP3 sp3 vbp sp2 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP4 sp4 vbp sp3 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP5 sp5 vbp sp4 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XP6 sp6 vbp sp5 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
* unit cascode from vbpc, keeps the current while the output moves from sum to the mirror input
XPC srcout vbpc sp6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integration current sink
* The sink mirrors the source, so that the two differ by one mirror ratio. A plate that joins
* sum from vcm leaves V_os times their difference in every + - - + group, and chopping does
* not remove it.
* three long devices in series, V_ov near 0.3 V, about 0.6 % sigma for the pair
XMI1 mi1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 mi2 mirror mi1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 mi3 mirror mi2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide lvt device on top, holds the drains of both long stacks at the same voltage
XMI4 mirror mirror mi3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output copy
XMO1 mo1 mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 mo2 mirror mo1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 mo3 mirror mo2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 snkout mirror mo3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror keeper
* The keeper feeds the mirror input while the source is on sum. It copies the source, so the
* mirror moves only by their mismatch, and the source returns one hold before each sink run.
* What the mirror has not settled by then (tau about 0.6 us) falls in the first sink run of
* each group, the same in every group, and the later sink runs see none of it.
XK1 kp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XK2 kp2 vbp kp1 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XK3 kp3 vbp kp2 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XK4 kp4 vbp kp3 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XK5 kp5 vbp kp4 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XK6 kp6 vbp kp5 vdd sky130_fd_pr__pfet_01v8 w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
XKC keeper vbpc kp6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering switches
* Use lvt switches because the regular ones stay off with vcm at 0.8 V and a 1.62 V supply.
* The PMOS switches sit in their own wells, on srcout and keeper, to avoid body effect.
* Minimum size keeps their charge off the summing node.
XSS1 sum src_b srcout srcout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSS2 mirror src_t srcout srcout sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSM1 mirror src_b keeper keeper sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSM2 dummy src_t keeper keeper sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK1 sum snk_t snkout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK2 dummy snk_b snkout vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy node follower
* Hold the parked keeper and sink at vcm from vdd and vss so that vcm carries no current.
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
Cw_mirror mirror vss 5f
Cw_mi1 mi1 vss 1f
Cw_mi2 mi2 vss 1f
Cw_mi3 mi3 vss 1f
Cw_mo1 mo1 vss 1f
Cw_mo2 mo2 vss 1f
Cw_mo3 mo3 vss 1f
Cw_snkout snkout vss 3f
Cw_kp1 kp1 vss 1f
Cw_kp2 kp2 vss 1f
Cw_kp3 kp3 vss 1f
Cw_kp4 kp4 vss 1f
Cw_kp5 kp5 vss 1f
Cw_kp6 kp6 vss 1f
Cw_keeper keeper vss 3f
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
