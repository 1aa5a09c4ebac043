tsense model parameters from the blocks
* One instance of each block, so that every parameter of a sample comes from one mismatch draw.
* The bench runs this deck in its run folder, beside the header and cells that signoff wrote.
.include header.spice
.include cells.spice

* Supply and static inputs
Vsup vsup 0 {vdd}
Rsup vsup vdd 2
Ven en_src 0 {vdd}
Ren en_src en 200
Vlow low_src 0 0
Vhigh high_src 0 {vdd}
Rsel0 low_src sel0 200
Rsel1 high_src sel1 200
Rsel2 high_src sel2 200
Rsel3 high_src sel3 200
Rsel4 high_src sel4 200
Rsel5 high_src sel5 200
Rsel6 high_src sel6 200
Rsel7 high_src sel7 200
Rsel8 high_src sel8 200

* Blocks
Xbias vdd 0 en vbp vbpc vbn vcm tsense_bias
Xpnp vdd 0 vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 e1 e2 tsense_pnp
Xtim vdd 0 vbp vbn ph chop chop1 grp0 grp1 park rst_s vbp_l vbn_l ph_l ph_lb chop_l chop1_l
+ grp0_l grp0_lb grp1_l grp1_lb park_l rst_1 rst_2 brk_top brk_bot isrc_s isnk_s blank_s tsense_timing
Xsamp vdd 0 vbp_l vbn_l e1 e2_s vcm_s sum_s ph_l ph_lb chop_l chop1_l grp0_l grp0_lb grp1_l grp1_lb park_l
+ rst_1 rst_2 brk_top brk_bot tsense_sampler
Xint vdd 0 vbp vbpc vbn vcm_n sum_i vint isrc_i isnk_i rst_i tsense_integrator
Xcmp vdd 0 vbp vint vcm chop_c blank_c cmp tsense_cmp

* Wiring between blocks, as in the top
Cw_vbp vbp 0 60f
Cw_vbpc vbpc 0 40f
Cw_vbn vbn 0 60f
Cw_vcm vcm 0 60f
Cw_e1 e1 0 40f
Cw_e2 e2 0 40f
Cw_sum sum_i 0 15f
Cw_vint vint 0 20f
Cw_cmp cmp 0 23f
Cw_isrc isrc_s 0 13f
Cw_isnk isnk_s 0 13f
Cw_blank blank_s 0 15f
Cw_vbp_l vbp_l 0 10f
Cw_vbn_l vbn_l 0 10f
Cw_ph_l ph_l 0 5f
Cw_ph_lb ph_lb 0 5f
Cw_chop_l chop_l 0 5f
Cw_chop1_l chop1_l 0 5f
Cw_park_l park_l 0 5f
Cw_rst_1 rst_1 0 5f
Cw_rst_2 rst_2 0 5f
Cw_grp0_l grp0_l 0 10f
Cw_grp0_lb grp0_lb 0 10f
Cw_grp1_l grp1_l 0 10f
Cw_grp1_lb grp1_lb 0 10f
Cw_brk_top brk_top 0 15f
Cw_brk_bot brk_bot 0 15f

* Sampler capacitance
* Ve2 drives the emitter side of the sampling capacitors for .ac, and passes e2 otherwise.
Ve2 e2_s e2 dc 0 ac 1

* Sampler charge
* The summing node and the idle top plates are held at vcm by a copy of it, so that the
* charge of each half-period flows through Vq and the sampler's steps stay off the real vcm.
Eref vcm_r 0 vcm 0 1
Vq sum_s vcm_r 0
Vr vcm_s vcm_r 0

* Integrator probes
* Vn carries the OTA's input-referred noise. Rt ties the summing node to vcm while I_int is
* read from Vi, and Rf closes the loop at DC for .ac, .noise and the ramps. Neither is noisy.
Vn vcm_n vcm dc 0 ac 0
Vi sum_i sum_t 0
Rt sum_t vcm 1m noisy=0
Rf vint sum_t 1e15 noisy=0
Iac 0 sum_t dc 0 ac 1n

* Sampler controls
* Reset holds the sampling state until 1 us. Events then walk through an offset group,
* + - - +, one every 3 us, and the run ends in the next group's first T1. Each event's plates
* move after the hold, 1.1 us at tt and 1.5 us at ss with 1.98 V, and settle well before the
* next event. Vchop_dc and Vgrp0_dc set the "-" V_BE state, in which C_BE samples vss, for the
* capacitance readings.
Vrst_s rst_s_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vph ph_src 0 pwl(0 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 9u 0 9.002u {vdd} 12u {vdd} 12.002u 0
+ 15u 0 15.002u {vdd} 18u {vdd} 18.002u 0 21u 0 21.002u {vdd} 24u {vdd} 24.002u 0)
Vchop chop_src 0 pwl(0 0 6u 0 6.002u {vdd} 18u {vdd} 18.002u 0)
Vchop1 chop1_src 0 pwl(0 0 3u 0 3.002u {vdd} 15u {vdd} 15.002u 0)
Rrst_s rst_s_src rst_s 200
Rph ph_src ph 200
Vchop_dc chop_dc chop_src dc 0
Rchop chop_dc chop 200
Rchop1 chop1_src chop1 200
Vgrp0_dc grp0_dc low_src dc 0
Rgrp0 grp0_dc grp0 200
Rgrp1 low_src grp1 200
Rpark low_src park 200

* Integrator and comparator controls
* After reset the integrator ramps up, then down through vcm with chop low, and after chop
* rises, up through vcm again. The crossings fall 2.5 us and 0.6 us after a sampler event, away
* from its latch and plate steps. For the current readings Vrst_dc opens the reset switch, and
* Vsrc_dc or Vsnk_dc turns one current on.
Vrst_i rst_i_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Visrc isrc_pwl 0 pwl(0 0 3.3u 0 3.302u {vdd} 7.5u {vdd} 7.502u 0)
Visnk isnk_pwl 0 pwl(0 0 1.05u 0 1.052u {vdd} 3.3u {vdd} 3.302u 0 7.5u 0 7.502u {vdd})
Vrst_dc rst_i_dc rst_i_src dc 0
Vsrc_dc isrc_dc isrc_pwl dc 0
Vsnk_dc isnk_dc isnk_pwl dc 0
Vchop_c chopc_src 0 pwl(0 0 6.5u 0 6.502u {vdd})
Vblank_c blankc_src 0 0
Rrst_i rst_i_dc rst_i 200
Risrc isrc_dc isrc_i 200
Risnk isnk_dc isnk_i 200
Rchop_c chopc_src chop_c 200
Rblank_c blankc_src blank_c 200

.control
set wr_singlescale
set wr_vecnames
* Seeded runs read the currents and capacitors alone
let timing = 1

* Keep the supply level in variables, since a vector belongs to its plot
let supply = @vsup[dc]
let reset_off = -supply
set supply_level = $&supply
set reset_level = $&reset_off

* Read each integration current into the held summing node
alter vrst_dc dc = $reset_level
alter vsrc_dc dc = $supply_level
op
print i(vi) > source.txt
alter vsrc_dc dc = 0
alter vsnk_dc dc = $supply_level
op
print i(vi) > sink.txt
print v(vdd) v(vcm) v(e1) v(e2) > levels.txt
alter vsnk_dc dc = 0

* Free the summing node and close the loop at DC alone
alter rt = 1e15
alter rf = 1e9

* Read C_S and C_BE from e2, then C_S alone, with the OTA's loop gain in the first sweep
if timing
  ac dec 10 1k 100meg
else
  ac lin 1 1k 1k
end
wrdata ac_sampling.txt i(vr) v(vint) v(sum_i) v(vcm_n)
alter vchop_dc dc = $supply_level
alter vgrp0_dc dc = $supply_level
ac lin 1 1k 1k
wrdata ac_vss.txt i(vr)
alter vchop_dc dc = 0
alter vgrp0_dc dc = 0
alter vrst_dc dc = 0

if timing
  * Walk the sampler through an offset group, and ramp the integrator through the comparator
  tran 20n 27u
  wrdata tran.txt i(vq) v(ph) v(isrc_s) v(isnk_s) v(vint) v(sum_i) v(vcm) v(cmp) v(chop_c)

  * Take the OTA's input-referred noise on the sparse solver, since KLU breaks .noise
  option sparse
  noise v(vint) vn dec 10 1k 100meg
  print inoise_total onoise_total > noise_total.txt
  setplot previous
  wrdata noise.txt inoise_spectrum onoise_spectrum

  * Take vcm's own noise, which enters the OTA as Vn does
  noise v(vcm) vn dec 10 1k 100meg
  setplot previous
  wrdata noise_vcm.txt onoise_spectrum
end
.endc
.end
