* tsense sampler
.subckt tsense_sampler vdd vss vbp_l vbn_l e1 e2 vcm sum ph_l ph_lb chop_l chop1_l grp0_l grp0_lb grp1_l grp1_lb park_l rst_1 rst_2 brk_top brk_bot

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
* C_BE's bottom plate steps by V_BE with its top on sum, so 111 kohm (tau 57 ns) spreads the
* step. It settles to 1 uV within 0.8 us, well inside the shortest half-period. The 0.35 um
* model is the one that Magic extracts from the strip.
XRBE be_bot be_sw vss sky130_fd_pr__res_high_po_0p35 l=100 $ 111 kohm, tau 57 ns with C_BE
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

.ends tsense_sampler

* Logic cells
.subckt tsense_sampler_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tsense_sampler_inv

.subckt tsense_sampler_nor out a b vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB out b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tsense_sampler_nor

.subckt tsense_sampler_nor3 out a b c vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPC out c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tsense_sampler_nor3

* Exclusive NOR as AOI22 on both polarities
.subckt tsense_sampler_xnor out a b vdd vss
XIA ab a vdd vss tsense_sampler_inv
XIB bb b vdd vss tsense_sampler_inv
XX out a bb ab b vdd vss tsense_sampler_aoi22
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
.ends tsense_sampler_aoi22
