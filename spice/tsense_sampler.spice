* tsense sampler
.subckt tsense_sampler vdd vss vbp vbn e1 e2 vcm sum ph chop chop1 grp0 grp1 park rst_int isrc isnk blank

* Input buffers
XBph1 ph_b ph vdd vss tsense_sampler_inv
XBph2 ph_t ph_b vdd vss tsense_sampler_inv
XBchop1 chop_b chop vdd vss tsense_sampler_inv
XBchop2 chop_t chop_b vdd vss tsense_sampler_inv
XBchop11 chop1_b chop1 vdd vss tsense_sampler_inv
XBchop12 chop1_t chop1_b vdd vss tsense_sampler_inv
XBgrp01 grp0_b grp0 vdd vss tsense_sampler_inv
XBgrp02 grp0_t grp0_b vdd vss tsense_sampler_inv
XBgrp11 grp1_b grp1 vdd vss tsense_sampler_inv
XBgrp12 grp1_t grp1_b vdd vss tsense_sampler_inv
XBpark1 park_b park vdd vss tsense_sampler_inv
XBpark2 park_t park_b vdd vss tsense_sampler_inv
XBrst1 rst_b rst_int vdd vss tsense_sampler_inv
XBrst2 rst_t rst_b vdd vss tsense_sampler_inv

* Local bias for the timing cells
* The starved cells and the plate current limits switch at every event, and their gate
* coupling would kick vbp and vbn, which also set the PNP currents and vcm. They run from
* local copies instead, so that only two static devices load the shared lines.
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
XDH ph_d_b ph_b vdd vss vbp_h vbn_h tsense_sampler_hold
XDI ph_d ph_d_b vdd vss tsense_sampler_inv

* Control latches
* An edge of ph_d opens the latches for 20 to 40 ns, and they follow the inputs throughout
* reset. The inputs have been stable since the event, so the pulse cannot race them. The pulse
* is taken from ph_d alone, because a pulse that ends on the latched ph makes a loop with two
* stable states whenever ph and ph_d differ. It starts two gates after ph_d, so the break
* below is already asserted when the latched values change.
XFU1 ph_e_b ph_d vdd vss tsense_sampler_inv
XFU2 ph_e ph_e_b vdd vss tsense_sampler_inv
XFU3 ph_f ph_e vdd vss vbp_l vbn_l tsense_sampler_step
XXU upd ph_e ph_f vdd vss tsense_sampler_xor
XNE open_b upd rst_t vdd vss tsense_sampler_nor
XIE open open_b vdd vss tsense_sampler_inv
XLph ph_l ph_lb ph_t open open_b vdd vss tsense_sampler_latch
XLchop chop_l chop_lb chop_t open open_b vdd vss tsense_sampler_latch
XLchop1 chop1_l chop1_lb chop1_t open open_b vdd vss tsense_sampler_latch
XLgrp0 grp0_l grp0_lb grp0_t open open_b vdd vss tsense_sampler_latch
XLgrp1 grp1_l grp1_lb grp1_t open open_b vdd vss tsense_sampler_latch
XLpark park_l park_lb park_t open open_b vdd vss tsense_sampler_latch

* Break-before-make timing
* Plates are opened as ph_d moves, top plates close 20 to 40 ns after the latches and bottom
* plates as long again after that. Reset edges use the same steps.
XD1 ph_l1 ph_l vdd vss vbp_l vbn_l tsense_sampler_step
XD2 ph_l2 ph_l1 vdd vss vbp_l vbn_l tsense_sampler_step
XR1 rst_1 rst_t vdd vss vbp_l vbn_l tsense_sampler_step
XR2 rst_2 rst_1 vdd vss vbp_l vbn_l tsense_sampler_step
XR3 rst_3 rst_2 vdd vss vbp_l vbn_l tsense_sampler_step
XXT1 brk_tp ph_d ph_l1 vdd vss tsense_sampler_xor
XXT2 brk_tr rst_t rst_2 vdd vss tsense_sampler_xor
XNT brk_top_b brk_tp brk_tr vdd vss tsense_sampler_nor
XIT brk_top brk_top_b vdd vss tsense_sampler_inv
* The bottom break starts two gates after the top break, so every top plate has left sum
* before a bottom switch opens, and the bottom switches' charge stays off the summing node.
XXB1 brk_bp ph_e ph_l2 vdd vss tsense_sampler_xor
XXB2 brk_br rst_t rst_3 vdd vss tsense_sampler_xor
XNB brk_bot_b brk_bp brk_br vdd vss tsense_sampler_nor
XIB brk_bot brk_bot_b vdd vss tsense_sampler_inv

* Integration current enables
* I_int stops at the event and resumes as soon as the latches have taken the new state, when
* every plate that was on sum has left it. A plate may join sum during the ramp, since only
* the moment it leaves fixes its charge. Logic edges end the hold, so its length repeats
* to about 1 ns, which the half-periods need.
XXH hold_p ph_t ph_l vdd vss tsense_sampler_xor
XNH1 hold_a hold_p rst_t vdd vss tsense_sampler_nor
XIH1 hold_r rst_3 vdd vss tsense_sampler_inv
XNH2 run hold_a hold_r vdd vss tsense_sampler_and
XIH2 run_b run vdd vss tsense_sampler_inv
XNS isrc run_b chop_l vdd vss tsense_sampler_nor

* Comparator blanking
* A bottom-plate step kicks sum, and vint follows it through C_int for some 10 ns toward the
* event side before the OTA turns it round. The comparator output is therefore blanked from
* the event until the Coff plates have finished their slewed steps, about 0.5 us after I_int
* resumes.
XDB run_s run_b vdd vss vbp_l vbn_l tsense_sampler_settle
XNB1 blank run run_s vdd vss tsense_sampler_nand
XNK isnk run_b chop_lb vdd vss tsense_sampler_nor

* Top plate decode
* Coff1 transfers in T1 (ph low), the others in T2. Reset holds every capacitor in its
* sampling state. Park keeps C_S on sum through T1 as well, with its bottom plate on e2, so
* that the parked offset group hangs the same capacitance on sum at every event as the zero
* group does.
XTA t1_on ph_l rst_1 vdd vss tsense_sampler_nor
XTB t1_off t1_on vdd vss tsense_sampler_inv
XTC t2_on ph_lb rst_1 vdd vss tsense_sampler_nor
XTD t2_off t2_on vdd vss tsense_sampler_inv
XTE cs_idle ph_l park_l vdd vss tsense_sampler_nor
XTF cs_on cs_idle rst_1 vdd vss tsense_sampler_nor
XTG cs_off cs_on vdd vss tsense_sampler_inv
XGA g_o1_ts t1_off brk_top vdd vss tsense_sampler_nor
XGB g_o1_tv t1_on brk_top vdd vss tsense_sampler_nor
XGC g_o2_ts t2_off brk_top vdd vss tsense_sampler_nor
XGD g_o2_tv t2_on brk_top vdd vss tsense_sampler_nor
XGE g_be_ts t2_off brk_top vdd vss tsense_sampler_nor
XGF g_be_tv t2_on brk_top vdd vss tsense_sampler_nor
XGG g_cs_ts cs_off brk_top vdd vss tsense_sampler_nor
XGH g_cs_tv cs_on brk_top vdd vss tsense_sampler_nor

* Bottom plate decode
* In "+" a capacitor samples the first source of its pair and transfers the second, in "-"
* the two are exchanged, so each bottom plate follows (sampling XOR chop). Coff1 uses chop1.
XBA s1_b ph_l rst_2 vdd vss tsense_sampler_nor
XBB s2_b ph_lb rst_2 vdd vss tsense_sampler_nor
XBC x1 s1_b chop1_l vdd vss tsense_sampler_xnor
XBD x2 s2_b chop_l vdd vss tsense_sampler_xnor
XBE x1_b x1 vdd vss tsense_sampler_inv
XBF x2_b x2 vdd vss tsense_sampler_inv
XGI g_o1_bv_on x1_b brk_bot vdd vss tsense_sampler_nor
XGJ g_o1_bv g_o1_bv_on vdd vss tsense_sampler_inv
XGK g_o1_b0 x1 brk_bot vdd vss tsense_sampler_nor
XGL g_o2_bv_on x2_b brk_bot vdd vss tsense_sampler_nor
XGM g_o2_bv g_o2_bv_on vdd vss tsense_sampler_inv
XGN g_o2_b0 x2 brk_bot vdd vss tsense_sampler_nor
* C_BE takes e2 and vss in the V_BE group (grp 01), and rests on e2 in the other groups.
* C_S takes e2 and e1 in delta-V_BE (grp 10), and rests on e2 in the other groups and while
* parked. Resting on e2 rather than vss carries no charge either, and it spares vcm and e2 the
* 7 pC step of C_S at every group change.
XBG be_vss_on grp1_l grp0_lb x2 vdd vss tsense_sampler_nor3
XBH be_vss_off be_vss_on vdd vss tsense_sampler_inv
XGO g_be_b2 be_vss_on brk_bot vdd vss tsense_sampler_nor
XGP g_be_b0 be_vss_off brk_bot vdd vss tsense_sampler_nor
XBI cs_e1_on grp1_lb grp0_l x2 vdd vss tsense_sampler_nor3
XBJ cs_e1_off cs_e1_on vdd vss tsense_sampler_inv
XGQ g_cs_b1 cs_e1_off brk_bot vdd vss tsense_sampler_nor
XGR g_cs_b2 cs_e1_on brk_bot vdd vss tsense_sampler_nor

* Switches
* Every plate except the Coff bottoms sits within 0.8 V of vss, where a pfet_01v8 does not turn
* on at 1.62 V, so those switches are lvt NMOS alone.
XSA cs_top g_cs_ts sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 pF settles in 10 ns
XSB cs_top g_cs_tv vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC cs_bot g_cs_b1 e1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ R_on under 2 kohm, well below the 5 kohm budget
XSD cs_bot g_cs_b2 e2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF be_top g_be_ts sum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small charge injection
XSG be_top g_be_tv vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* C_BE's bottom plate steps by V_BE with its top on sum, so 100 kohm (tau 50 ns) spreads the
* step. It settles to 1 uV within 0.8 us, well inside the shortest half-period.
XRBE be_bot be_sw vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, tau 50 ns with C_BE
XSH be_sw g_be_b2 e2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal pair, so injection from e2 and vss nearly match
XSI be_sw g_be_b0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSJ o1_top g_o1_ts sum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XSK o1_top g_o1_tv vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The Coff bottom plates swing the full supply, so they are driven through current limits
* (4 uA for Coff1, 2 uA for Coff2), which spreads each step over about 0.2 us. The OTA can then
* follow, and sum and vcm see no kick of hundreds of mV. The plates still end on the rails.
XSL o1_bot g_o1_bv o1_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rail switch
XSM o1_bot g_o1_b0 o1_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP1_1 o1_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, four for 4 uA
XLN1_1 o1_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, four for 4 uA
XLP1_2 o1_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1_2 o1_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1_3 o1_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1_3 o1_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1_4 o1_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN1_4 o1_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN o2_top g_o2_ts sum vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XSO o2_top g_o2_tv vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP o2_bot g_o2_bv o2_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rail switch
XSQ o2_bot g_o2_b0 o2_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLP2_1 o2_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, two for 2 uA
XLN2_1 o2_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, two for 2 uA
XLP2_2 o2_up vbp_l vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLN2_2 o2_dn vbn_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Capacitors
* Unit 0.25 pF, top plate (c0) on the summing side. Each unit is its own instance, so each
* takes its own mismatch draw. C_S/C_BE = 40/2.
XCS1 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS3 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS5 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS6 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS7 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS8 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS9 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS10 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS11 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS12 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS13 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS14 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS15 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS16 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS17 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS18 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS19 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS20 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS21 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS22 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS23 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS24 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS25 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS26 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS27 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS28 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS29 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS30 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS31 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS32 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS33 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS34 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS35 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS36 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS37 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS38 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS39 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS40 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE1 be_top be_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE2 be_top be_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO1_1 o1_top o1_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO1_2 o1_top o1_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO2_1 o2_top o2_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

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
Cw_t1_on t1_on vss 2f
Cw_t1_off t1_off vss 2f
Cw_t2_on t2_on vss 2f
Cw_t2_off t2_off vss 2f
Cw_cs_idle cs_idle vss 2f
Cw_cs_on cs_on vss 2f
Cw_cs_off cs_off vss 2f
Cw_g_o1_ts g_o1_ts vss 2f
Cw_g_o1_tv g_o1_tv vss 2f
Cw_g_o2_ts g_o2_ts vss 2f
Cw_g_o2_tv g_o2_tv vss 2f
Cw_g_be_ts g_be_ts vss 2f
Cw_g_be_tv g_be_tv vss 2f
Cw_g_cs_ts g_cs_ts vss 2f
Cw_g_cs_tv g_cs_tv vss 2f
Cw_s1_b s1_b vss 2f
Cw_s2_b s2_b vss 2f
Cw_x1 x1 vss 2f
Cw_x2 x2 vss 2f
Cw_x1_b x1_b vss 2f
Cw_x2_b x2_b vss 2f
Cw_g_o1_bv_on g_o1_bv_on vss 2f
Cw_g_o1_bv g_o1_bv vss 2f
Cw_g_o1_b0 g_o1_b0 vss 2f
Cw_g_o2_bv_on g_o2_bv_on vss 2f
Cw_g_o2_bv g_o2_bv vss 2f
Cw_g_o2_b0 g_o2_b0 vss 2f
Cw_be_vss_on be_vss_on vss 2f
Cw_be_vss_off be_vss_off vss 2f
Cw_g_be_b2 g_be_b2 vss 2f
Cw_g_be_b0 g_be_b0 vss 2f
Cw_cs_e1_on cs_e1_on vss 2f
Cw_cs_e1_off cs_e1_off vss 2f
Cw_g_cs_b1 g_cs_b1 vss 2f
Cw_g_cs_b2 g_cs_b2 vss 2f
Cw_cs_top cs_top vss 30f
Cw_sum sum vss 30f
Cw_vcm vcm vss 30f
Cw_cs_bot cs_bot vss 100f
Cw_e1 e1 vss 30f
Cw_e2 e2 vss 30f
Cw_be_top be_top vss 2f
Cw_be_bot be_bot vss 2f
Cw_be_sw be_sw vss 2f
Cw_o1_top o1_top vss 2f
Cw_o1_bot o1_bot vss 2f
Cw_o1_up o1_up vss 2f
Cw_o1_dn o1_dn vss 2f
Cw_o2_top o2_top vss 2f
Cw_o2_bot o2_bot vss 2f
Cw_o2_up o2_up vss 2f
Cw_o2_dn o2_dn vss 2f
.ends tsense_sampler

* Logic cells
.subckt tsense_sampler_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Cw_out out vss 1f
.ends tsense_sampler_inv

.subckt tsense_sampler_nor out a b vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_mid mid vss 0.5f
Cw_out out vss 1f
.ends tsense_sampler_nor

.subckt tsense_sampler_nor3 out a b c vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC out c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_m1 m1 vss 0.5f
Cw_m2 m2 vss 0.5f
Cw_out out vss 1f
.ends tsense_sampler_nor3

.subckt tsense_sampler_nand out a b vdd vss
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_mid mid vss 0.5f
Cw_out out vss 1f
.ends tsense_sampler_nand

.subckt tsense_sampler_and out a b vdd vss
XMPA nd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB nd b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA nd a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI out nd vdd vss tsense_sampler_inv
Cw_mid mid vss 0.5f
Cw_nd nd vss 1f
.ends tsense_sampler_and

* Exclusive OR as AOI22 on both polarities
.subckt tsense_sampler_xor out a b vdd vss
XIA ab a vdd vss tsense_sampler_inv
XIB bb b vdd vss tsense_sampler_inv
XX out a b ab bb vdd vss tsense_sampler_aoi22
Cw_ab ab vss 0.5f
Cw_bb bb vss 0.5f
.ends tsense_sampler_xor

.subckt tsense_sampler_xnor out a b vdd vss
XIA ab a vdd vss tsense_sampler_inv
XIB bb b vdd vss tsense_sampler_inv
XX out a bb ab b vdd vss tsense_sampler_aoi22
Cw_ab ab vss 0.5f
Cw_bb bb vss 0.5f
.ends tsense_sampler_xnor

* out = not (a1 and a2 or b1 and b2)
.subckt tsense_sampler_aoi22 out a1 a2 b1 b2 vdd vss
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
.ends tsense_sampler_aoi22

* Transparent while open is high
* Both stored nodes carry about 70 fF, so that a change of state is a charge step that the
* simulator's step control cannot miss. With a few fF a solver step could flip the closed
* latch, and the flip passed unnoticed.
.subckt tsense_sampler_latch q qb d open open_b vdd vss
XMN1 d open n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMP1 d open_b n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1 qb n vdd vss tsense_sampler_inv
XI2 q qb vdd vss tsense_sampler_inv
XMCN vss n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF, see below
XMCQ vss qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF
XMN2 q open_b n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeper
XMP2 q open n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_n n vss 0.5f
Cw_q q vss 2f
Cw_qb qb vss 2f
.ends tsense_sampler_latch

* About 20 ns per edge
.subckt tsense_sampler_step out in vdd vss vbp vbn
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA
XMPW slow in ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW slow in ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNS ns vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA
XMC vss slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 35 fF
XMP1 sharp slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long, limits the crowbar current
XMN1 sharp slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2 sharp_b sharp vdd vss tsense_sampler_inv
XI3 out sharp_b vdd vss tsense_sampler_inv
Cw_ps ps vss 1f
Cw_ns ns vss 1f
Cw_slow slow vss 2f
Cw_sharp_b sharp_b vss 1f
Cw_sharp sharp vss 1f
.ends tsense_sampler_step

* Inverting Schmitt trigger
.subckt tsense_sampler_schmitt out in vdd vss
XMP1 pm in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stack, 0.5 um limits the crowbar current
XMP2 out in pm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 pm out vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, sets the upper threshold
XMN1 nm in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack
XMN2 out in nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN3 nm out vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ feedback, sets the lower threshold
Cw_pm pm vss 0.5f
Cw_nm nm vss 0.5f
Cw_out out vss 1f
.ends tsense_sampler_schmitt

* Blanking delay, about 0.5 us on the rising edge
.subckt tsense_sampler_settle out in vdd vss vbp vbn
XMPS ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA
XMPW ramp in ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNW ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast reset of the ramp
XC1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ two units, 0.5 pF
XC2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XST sharp ramp vdd vss tsense_sampler_schmitt
XI2 out sharp vdd vss tsense_sampler_inv
Cw_ps ps vss 1f
Cw_ramp ramp vss 2f
Cw_sharp sharp vss 1f
.ends tsense_sampler_settle

* Hold delay, about 1 us per edge
.subckt tsense_sampler_hold out in vdd vss vbp vbn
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
XST sharp ramp vdd vss tsense_sampler_schmitt
XMCS vss sharp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate capacitor, about 70 fF, gives the trip a few ns
XI2 sharp_b sharp vdd vss tsense_sampler_inv
XI3 out sharp_b vdd vss tsense_sampler_inv
Cw_ps ps vss 1f
Cw_ns ns vss 1f
Cw_ramp ramp vss 3f
Cw_sharp sharp vss 1f
Cw_sharp_b sharp_b vss 1f
.ends tsense_sampler_hold
