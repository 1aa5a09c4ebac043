Integrator ramps and hold settling in the T2 configuration

.include ../spice/tsense.spice

* Set vcm to the end of its range that leaves the least headroom at this supply.
.param vcmv = {vdd < 1.7 ? 0.8 : (vdd > 1.9 ? 0.6 : 0.7)}

* Tighten the tolerances because the hold error is read in microvolts.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

Vdd vdd 0 {vdd}
Vcm vcmsrc 0 {vcmv}

* bench bias
Ibp vbp 0 1u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibpc vbpc 0 1u
XBPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibn vdd vbn 1u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rcm vcmsrc vcm 10k

* sequencer drives through 1 kohm with 2 ns edges
* reset to 2 us, source ramp 3 to 8 us, sink ramp 12 to 22 us, holds between
Vrst rst_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Visrc isrc_drive 0 pwl(0 0 3u 0 3.002u {vdd} 8u {vdd} 8.002u 0)
Visnk isnk_drive 0 pwl(0 0 12u 0 12.002u {vdd} 22u {vdd} 22.002u 0)
Rrst rst_drive rst_int 1k
Risrc isrc_drive isrc 1k
Risnk isnk_drive isnk 1k

Vdd1 vdd1 0 {vdd}
X1 vdd1 0 vbp vbpc vbn vcm sum vint isrc isnk rst_int tsense_integrator

* T2 load and comparator input
Rs sum cs 2k
Rb sum cbe 2k
Ro sum coff 2k
XCS_1 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_2 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_3 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_4 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_5 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_6 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_7 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_8 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_9 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_10 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_11 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_12 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_13 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_14 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_15 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_16 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_17 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_18 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_19 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_20 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_21 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_22 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_23 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_24 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_25 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_26 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_27 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_28 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_29 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_30 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_31 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_32 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_33 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_34 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_35 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_36 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_37 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_38 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_39 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS_40 cs 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE_1 cbe 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCBE_2 cbe 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCO_1 coff vdd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Ccmp vint 0 50f

* replica of C_int, charged at 0.1 V/us to read its value at this corner
Vcint cint_ramp 0 pwl(0 0 26u 2.6)
XCR_1 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_2 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_3 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_4 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_5 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_6 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_7 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_8 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_9 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_10 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_11 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_12 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_13 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_14 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_15 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR_16 cint_ramp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
save v(sum) v(vint) v(vcm) i(vcint) i(vdd1)
tran 2n 26u 0 5n

* Preset every measure to a flag value, because a failed measure keeps it.
foreach name icint vs1 vs2 vk1 vk2 ss06 ss10 ssend sk06 sk10 skend idd_hold
  let $name = 1e9
end

* read C_int from the replica
meas tran icint avg i(vcint) from=5u to=25u
let c_int = -icint / 1e5

* read the ramp slopes away from the edges
meas tran vs1 find v(vint) at=4u
meas tran vs2 find v(vint) at=7.5u
meas tran vk1 find v(vint) at=13u
meas tran vk2 find v(vint) at=21.5u
let slope_src = (vs2 - vs1) / 3.5u
let slope_snk = (vk2 - vk1) / 8.5u
let i_int_src_na = -c_int * slope_src * 1e9
let i_int_snk_na = c_int * slope_snk * 1e9
let ramp_mv_per_us = -slope_src / 1e3
let mismatch_pct = 100 * (i_int_src_na - i_int_snk_na) / i_int_snk_na

* compare the summing node 0.6 us and 1 us into each hold with its value at the end
* Read it against vcm, because a measure keeps only seven digits of a node voltage.
let error_sum = v(sum) - v(vcm)
meas tran ss06 find error_sum at=8.6u
meas tran ss10 find error_sum at=9u
meas tran ssend find error_sum at=11.9u
meas tran sk06 find error_sum at=22.6u
meas tran sk10 find error_sum at=23u
meas tran skend find error_sum at=25.9u
let settle_uv = 1e6 * max(abs(ss06 - ssend), abs(sk06 - skend))
let settle_1us_uv = 1e6 * max(abs(ss10 - ssend), abs(sk10 - skend))

* report the idle supply current of the block during the hold
meas tran idd_hold avg i(vdd1) from=10u to=11.9u
let idd_ua = -idd_hold * 1e6

* report the figures only when every measure succeeded
let good = (icint lt 1e8) & (vs1 lt 1e8) & (vs2 lt 1e8) & (vk1 lt 1e8) & (vk2 lt 1e8) & (ss06 lt 1e8) & (ss10 lt 1e8) & (ssend lt 1e8) & (sk06 lt 1e8) & (sk10 lt 1e8) & (skend lt 1e8) & (idd_hold lt 1e8)
if good
  echo "i_int_src_na = $&i_int_src_na"
  echo "i_int_snk_na = $&i_int_snk_na"
  echo "ramp_mv_per_us = $&ramp_mv_per_us"
  echo "settle_uv = $&settle_uv"
  echo "settle_1us_uv = $&settle_1us_uv"
  echo "i_int_mismatch_pct = $&mismatch_pct"
  echo "integrator_idd_ua = $&idd_ua"
else
  echo "error: a ramp or hold measure failed"
  quit 1
end
.endc

.end
