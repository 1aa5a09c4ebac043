* tsense top

* Leaf cells
* A sign-off configuration replaces the cells that it lists with its own netlists, so a
* configuration of one drawn block takes the other blocks from these schematics.
.include tsense_bias.spice
.include tsense_pnp.spice
.include tsense_sampler.spice
.include tsense_integrator.spice
.include tsense_cmp.spice

.subckt tsense vdd vss en ph chop chop1 grp0 grp1 park rst_int sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 cmp

* Blocks
Xbias vdd vss en vbp vbpc vbn vcm tsense_bias
Xpnp vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 e1 e2 tsense_pnp
Xsamp vdd vss vbp vbn e1 e2 vcm sum ph chop chop1 grp0 grp1 park rst_int isrc isnk blank tsense_sampler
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
.ends tsense
