* tsense top

* Leaf cells
* A sign-off configuration replaces the cells that it lists with its own netlists, so a
* configuration of one drawn block takes the other blocks from these schematics.
.include tsense_bias.spice
.include tsense_pnp.spice
.include tsense_timing.spice
.include tsense_sampler.spice
.include tsense_integrator.spice
.include tsense_cmp.spice

.subckt tsense vdd vss en ph chop chop1 grp0 grp1 park rst_int sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 cmp

* Blocks
Xbias vdd vss en vbp vbpc vbn vcm tsense_bias
Xpnp vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 e1 e2 tsense_pnp
Xtim vdd vss vbp vbn ph chop chop1 grp0 grp1 park rst_int vbp_l vbn_l ph_l ph_lb chop_l chop1_l
+ grp0_l grp0_lb grp1_l grp1_lb park_l rst_1 rst_2 brk_top brk_bot isrc isnk blank tsense_timing
Xsamp vdd vss vbp_l vbn_l e1 e2 vcm sum ph_l ph_lb chop_l chop1_l grp0_l grp0_lb grp1_l grp1_lb park_l
+ rst_1 rst_2 brk_top brk_bot tsense_sampler
Xint vdd vss vbp vbpc vbn vcm sum vint isrc isnk rst_int tsense_integrator
Xcmp vdd vss vbp vint vcm chop blank cmp tsense_cmp

* Wiring between blocks
* Bias lines run across the whole macro. The summing node is kept short between the sampler
* and the integrator.
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 40f
Cw_vbn vbn vss 60f
Cw_vcm vcm vss 60f
Cw_e1 e1 vss 40f
Cw_e2 e2 vss 40f
Cw_sum sum vss 15f
Cw_vint vint vss 20f
Cw_isrc isrc vss 10f
Cw_isnk isnk vss 10f
Cw_blank blank vss 15f
Cw_en en vss 20f
Cw_ph ph vss 20f
Cw_chop chop vss 30f
Cw_chop1 chop1 vss 20f
Cw_grp0 grp0 vss 20f
Cw_grp1 grp1 vss 20f
Cw_park park vss 20f
Cw_rst_int rst_int vss 30f
Cw_cmp cmp vss 20f
Cw_sel0 sel0 vss 20f
Cw_sel1 sel1 vss 20f
Cw_sel2 sel2 vss 20f
Cw_sel3 sel3 vss 20f
Cw_sel4 sel4 vss 20f
Cw_sel5 sel5 vss 20f
Cw_sel6 sel6 vss 20f
Cw_sel7 sel7 vss 20f
Cw_sel8 sel8 vss 20f

* Crossings of the east branch
* cmp and blank run north past the integrator's bias spur, the only place where an event line
* crosses the bias channel. Each crossing is taken as 0.03 fF, two minimum lines on adjacent
* metals at a right angle.
Cc_cmp_vbp cmp vbp 0.03f
Cc_cmp_vbpc cmp vbpc 0.03f
Cc_cmp_vbn cmp vbn 0.03f
Cc_cmp_vcm cmp vcm 0.03f
Cc_blank_vbp blank vbp 0.03f
Cc_blank_vbpc blank vbpc 0.03f
Cc_blank_vbn blank vbn 0.03f
Cc_blank_vcm blank vcm 0.03f

* Timing to sampler
* The breaks, the latched group lines and the local bias run into the sampling network to the
* plate drivers and the Coff current limits. The other latched lines end at the decode on its
* near edge. The drawn network's extraction now holds the part of these routes inside it, so
* the estimates count that part twice and stand on the heavy side until the timing cell is
* drawn.
Cw_vbp_l vbp_l vss 10f
Cw_vbn_l vbn_l vss 10f
Cw_ph_l ph_l vss 5f
Cw_ph_lb ph_lb vss 5f
Cw_chop_l chop_l vss 5f
Cw_chop1_l chop1_l vss 5f
Cw_park_l park_l vss 5f
Cw_rst_1 rst_1 vss 5f
Cw_rst_2 rst_2 vss 5f
Cw_grp0_l grp0_l vss 10f
Cw_grp0_lb grp0_lb vss 10f
Cw_grp1_l grp1_l vss 10f
Cw_grp1_lb grp1_lb vss 10f
Cw_brk_top brk_top vss 15f
Cw_brk_bot brk_bot vss 15f
.ends tsense
