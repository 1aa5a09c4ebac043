* tsense sampler timing
.subckt tsense_timing vdd vss vbp vbn ph chop chop1 grp0 grp1 park rst_int vbp_l vbn_l ph_l ph_lb chop_l chop1_l grp0_l grp0_lb grp1_l grp1_lb park_l rst_1 rst_2 brk_top brk_bot isrc isnk blank

* Input buffers
XBph1 ph_b ph vdd vss tsense_timing_inv
XBph2 ph_t ph_b vdd vss tsense_timing_inv
XBchop1 chop_b chop vdd vss tsense_timing_inv
XBchop2 chop_t chop_b vdd vss tsense_timing_inv
XBchop11 chop1_b chop1 vdd vss tsense_timing_inv
XBchop12 chop1_t chop1_b vdd vss tsense_timing_inv
XBgrp01 grp0_b grp0 vdd vss tsense_timing_inv
XBgrp02 grp0_t grp0_b vdd vss tsense_timing_inv
XBgrp11 grp1_b grp1 vdd vss tsense_timing_inv
XBgrp12 grp1_t grp1_b vdd vss tsense_timing_inv
XBpark1 park_b park vdd vss tsense_timing_inv
XBpark2 park_t park_b vdd vss tsense_timing_inv
XBrst1 rst_b rst_int vdd vss tsense_timing_inv
XBrst2 rst_t rst_b vdd vss tsense_timing_inv

* Local bias
* The starved cells here and the sampler's plate current limits switch at every event, and
* their gate coupling would kick vbp and vbn, which also set the PNP currents and vcm. They run
* from local copies instead (vbp_l and vbn_l), so that only two static devices load the shared
* lines.
XLB1 vbp_l vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, local PMOS gate
XLB2 vbp_l vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA
XLB3 vbn_l vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, local NMOS gate
XLB4 vbn_l vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, about 1 uA
XLC1 vdd vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.8 pF
XLC2 vss vbn_l vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.8 pF
* The hold delay adds to every half-period, so its ramp current has a pair of its own that no
* switching cell shares. A 1 % step of that current moves the half-period by 10 ns.
XLB5 vbp_h vbp_h vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, hold PMOS gate
XLB6 vbp_h vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA
XLB7 vbn_h vbn_h vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode, hold NMOS gate
XLB8 vbn_h vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, about 1 uA
XLC3 vdd vbp_h vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.8 pF
XLC4 vss vbn_h vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate capacitor, about 0.8 pF

* Hold delay
* Every event first stops I_int, and the capacitors move only after ph_d follows ph. The wait
* lets the virtual ground settle from the ramp, because a lag left at the moment a plate leaves
* the summing node acts as an offset that chopping cannot remove.
* The slower edge of the cell serves the T2 to T1 event, where C_S leaves the summing node.
XDH ph_d_b ph_b vdd vss vbp_h vbn_h tsense_timing_hold
XDI ph_d ph_d_b vdd vss tsense_timing_inv

* Control latches
* An edge of ph_d opens the latches for 20 to 40 ns, and they follow the inputs throughout
* reset. The inputs have been stable since the event, so the pulse cannot race them. The pulse
* is taken from ph_d alone, because a pulse that ends on the latched ph makes a loop with two
* stable states whenever ph and ph_d differ. It starts two gates after ph_d, so the break
* below is already asserted when the latched values change.
XFU1 ph_e_b ph_d vdd vss tsense_timing_inv
XFU2 ph_e ph_e_b vdd vss tsense_timing_inv
XFU3 ph_f ph_e vdd vss vbp_l vbn_l tsense_timing_step
XXU upd ph_e ph_f vdd vss tsense_timing_xor
XNE open_b upd rst_t vdd vss tsense_timing_nor
XIE open open_b vdd vss tsense_timing_inv
XLph ph_l ph_lb ph_t open open_b vdd vss tsense_timing_latch
XLchop chop_l chop_lb chop_t open open_b vdd vss tsense_timing_latch
XLchop1 chop1_l chop1_lb chop1_t open open_b vdd vss tsense_timing_latch
XLgrp0 grp0_l grp0_lb grp0_t open open_b vdd vss tsense_timing_latch
XLgrp1 grp1_l grp1_lb grp1_t open open_b vdd vss tsense_timing_latch
XLpark park_l park_lb park_t open open_b vdd vss tsense_timing_latch

* Break-before-make timing
* Plates are opened as ph_d moves, top plates close 20 to 40 ns after the latches and bottom
* plates as long again after that. Reset edges use the same steps.
XD1 ph_l1 ph_l vdd vss vbp_l vbn_l tsense_timing_step
XD2 ph_l2 ph_l1 vdd vss vbp_l vbn_l tsense_timing_step
XR1 rst_1 rst_t vdd vss vbp_l vbn_l tsense_timing_step
XR2 rst_2 rst_1 vdd vss vbp_l vbn_l tsense_timing_step
XR3 rst_3 rst_2 vdd vss vbp_l vbn_l tsense_timing_step
XXT1 brk_tp ph_d ph_l1 vdd vss tsense_timing_xor
XXT2 brk_tr rst_t rst_2 vdd vss tsense_timing_xor
XNT brk_top_b brk_tp brk_tr vdd vss tsense_timing_nor
XIT brk_top brk_top_b vdd vss tsense_timing_inv
* The bottom break starts two gates after the top break, so every top plate has left sum
* before a bottom switch opens, and the bottom switches' charge stays off the summing node.
XXB1 brk_bp ph_e ph_l2 vdd vss tsense_timing_xor
XXB2 brk_br rst_t rst_3 vdd vss tsense_timing_xor
XNB brk_bot_b brk_bp brk_br vdd vss tsense_timing_nor
XIB brk_bot brk_bot_b vdd vss tsense_timing_inv

* Integration current enables
* I_int stops at the event and resumes as soon as the latches have taken the new state, when
* every plate that was on sum has left it. A plate may join sum during the ramp, since only
* the moment it leaves fixes its charge. Logic edges end the hold, so its length repeats
* to about 1 ns, which the half-periods need.
XXH hold_p ph_t ph_l vdd vss tsense_timing_xor
XNH1 hold_a hold_p rst_t vdd vss tsense_timing_nor
XIH1 hold_r rst_3 vdd vss tsense_timing_inv
XNH2 run hold_a hold_r vdd vss tsense_timing_and
XIH2 run_b run vdd vss tsense_timing_inv
XNS isrc run_b chop_l vdd vss tsense_timing_nor

* Comparator blanking
* A bottom-plate step kicks sum, and vint follows it through C_int for some 10 ns toward the
* event side before the OTA turns it round. The comparator output is therefore blanked from
* the event until the Coff plates have finished their slewed steps, about 0.5 us after I_int
* resumes.
XDB run_s run_b vdd vss vbp_l vbn_l tsense_timing_settle
XNB1 blank run run_s vdd vss tsense_timing_nand
XNK isnk run_b chop_lb vdd vss tsense_timing_nor

* Wiring
Cw_ph_b ph_b vss 2f
Cw_ph ph vss 2f
Cw_ph_t ph_t vss 2f
Cw_chop_b chop_b vss 2f
Cw_chop chop vss 2f
Cw_chop_t chop_t vss 2f
Cw_chop1_b chop1_b vss 2f
Cw_chop1 chop1 vss 2f
Cw_chop1_t chop1_t vss 2f
Cw_grp0_b grp0_b vss 2f
Cw_grp0 grp0 vss 2f
Cw_grp0_t grp0_t vss 2f
Cw_grp1_b grp1_b vss 2f
Cw_grp1 grp1 vss 2f
Cw_grp1_t grp1_t vss 2f
Cw_park_b park_b vss 2f
Cw_park park vss 2f
Cw_park_t park_t vss 2f
Cw_rst_b rst_b vss 2f
Cw_rst_int rst_int vss 2f
Cw_rst_t rst_t vss 2f
Cw_vbp_l vbp_l vss 2f
Cw_vbn vbn vss 2f
Cw_vbn_l vbn_l vss 2f
Cw_vbp vbp vss 2f
Cw_vbp_h vbp_h vss 2f
Cw_vbn_h vbn_h vss 2f
Cw_ph_d_b ph_d_b vss 2f
Cw_ph_d ph_d vss 2f
Cw_ph_e_b ph_e_b vss 2f
Cw_ph_e ph_e vss 2f
Cw_ph_f ph_f vss 2f
Cw_upd upd vss 2f
Cw_open_b open_b vss 2f
Cw_open open vss 2f
Cw_ph_l ph_l vss 2f
Cw_ph_lb ph_lb vss 2f
Cw_chop_l chop_l vss 2f
Cw_chop_lb chop_lb vss 2f
Cw_chop1_l chop1_l vss 2f
Cw_chop1_lb chop1_lb vss 2f
Cw_grp0_l grp0_l vss 2f
Cw_grp0_lb grp0_lb vss 2f
Cw_grp1_l grp1_l vss 2f
Cw_grp1_lb grp1_lb vss 2f
Cw_park_l park_l vss 2f
Cw_park_lb park_lb vss 2f
Cw_ph_l1 ph_l1 vss 2f
Cw_ph_l2 ph_l2 vss 2f
Cw_rst_1 rst_1 vss 2f
Cw_rst_2 rst_2 vss 2f
Cw_rst_3 rst_3 vss 2f
Cw_brk_tp brk_tp vss 2f
Cw_brk_tr brk_tr vss 2f
Cw_brk_top_b brk_top_b vss 2f
Cw_brk_top brk_top vss 2f
Cw_brk_bp brk_bp vss 2f
Cw_brk_br brk_br vss 2f
Cw_brk_bot_b brk_bot_b vss 2f
Cw_brk_bot brk_bot vss 2f
Cw_hold_p hold_p vss 2f
Cw_hold_a hold_a vss 2f
Cw_hold_r hold_r vss 2f
Cw_run run vss 2f
Cw_run_b run_b vss 2f
Cw_isrc isrc vss 2f
Cw_run_s run_s vss 2f
Cw_blank blank vss 2f
Cw_isnk isnk vss 2f
.ends tsense_timing

* Logic cells
.subckt tsense_timing_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Cw_out out vss 1f
.ends tsense_timing_inv

.subckt tsense_timing_nor out a b vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_mid mid vss 0.5f
Cw_out out vss 1f
.ends tsense_timing_nor

.subckt tsense_timing_nand out a b vdd vss
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_mid mid vss 0.5f
Cw_out out vss 1f
.ends tsense_timing_nand

.subckt tsense_timing_and out a b vdd vss
XMPA nd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB nd b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA nd a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI out nd vdd vss tsense_timing_inv
Cw_mid mid vss 0.5f
Cw_nd nd vss 1f
.ends tsense_timing_and

* Exclusive OR as AOI22 on both polarities
.subckt tsense_timing_xor out a b vdd vss
XIA ab a vdd vss tsense_timing_inv
XIB bb b vdd vss tsense_timing_inv
XX out a b ab bb vdd vss tsense_timing_aoi22
Cw_ab ab vss 0.5f
Cw_bb bb vss 0.5f
.ends tsense_timing_xor

* out = not (a1 and a2 or b1 and b2)
.subckt tsense_timing_aoi22 out a1 a2 b1 b2 vdd vss
XMP1 m a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMP2 m a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 out b1 m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP4 out b2 m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1 out a1 na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMN2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 out b1 nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_m m vss 0.5f
Cw_na na vss 0.5f
Cw_nb nb vss 0.5f
Cw_out out vss 1f
.ends tsense_timing_aoi22

* Transparent while open is high
* Both stored nodes carry about 70 fF, so that a change of state is a charge step that the
* simulator's step control cannot miss. With a few fF a solver step could flip the closed
* latch, and the flip passed unnoticed.
.subckt tsense_timing_latch q qb d open open_b vdd vss
XMN1 d open n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP1 d open_b n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1 qb n vdd vss tsense_timing_inv
XI2 q qb vdd vss tsense_timing_inv
XMCN vss n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF, see below
XMCQ vss qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF
XMN2 q open_b n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
XMP2 q open n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_n n vss 0.5f
Cw_q q vss 2f
Cw_qb qb vss 2f
.ends tsense_timing_latch

* About 20 ns per edge
.subckt tsense_timing_step out in vdd vss vbp vbn
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA
XMPW slow in ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW slow in ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS ns vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA
XMC vss slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 35 fF
XMP1 sharp slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long, limits the crowbar current
XMN1 sharp slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2 sharp_b sharp vdd vss tsense_timing_inv
XI3 out sharp_b vdd vss tsense_timing_inv
Cw_ps ps vss 1f
Cw_ns ns vss 1f
Cw_slow slow vss 2f
Cw_sharp_b sharp_b vss 1f
Cw_sharp sharp vss 1f
.ends tsense_timing_step

* Inverting Schmitt trigger
.subckt tsense_timing_schmitt out in vdd vss
XMP1 pm in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack, 0.5 um limits the crowbar current
XMP2 out in pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 pm out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, sets the upper threshold
XMN1 nm in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack
XMN2 out in nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 nm out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, sets the lower threshold
Cw_pm pm vss 0.5f
Cw_nm nm vss 0.5f
Cw_out out vss 1f
.ends tsense_timing_schmitt

* Blanking delay, about 0.5 us on the rising edge
.subckt tsense_timing_settle out in vdd vss vbp vbn
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA
XMPW ramp in ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast reset of the ramp
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ two units, 0.5 pF
XC2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XST sharp ramp vdd vss tsense_timing_schmitt
XI2 out sharp vdd vss tsense_timing_inv
Cw_ps ps vss 1f
Cw_ramp ramp vss 2f
Cw_sharp sharp vss 1f
.ends tsense_timing_settle

* Hold delay, about 1 us per edge
.subckt tsense_timing_hold out in vdd vss vbp vbn
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA
XMPW ramp in ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW ramp in ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS ns vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ three units, 0.75 pF
XC2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* The ramp is sensed by a Schmitt trigger. Its regenerative edge fixes the switching point,
* where a plain inverter on a slow ramp leaves a soft transition whose timing depends on
* the simulator's integration method by some 20 ns.
XST sharp ramp vdd vss tsense_timing_schmitt
XMCS vss sharp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF, gives the trip a few ns
XI2 sharp_b sharp vdd vss tsense_timing_inv
XI3 out sharp_b vdd vss tsense_timing_inv
Cw_ps ps vss 1f
Cw_ns ns vss 1f
Cw_ramp ramp vss 3f
Cw_sharp sharp vss 1f
Cw_sharp_b sharp_b vss 1f
.ends tsense_timing_hold
