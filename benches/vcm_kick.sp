tsense vcm recovery from sampler charge kicks
.include ../spice/tsense.spice

* The kicked bias is compared with a quiet copy of itself, so that its microvolt error is
* taken as a difference and not from two nearly equal values.

* bias loads of the start-up bench
.subckt bias_loads vdd vss vbp vbpc vbn vcm
Ve1 e1 vss 0.68
Ve2 e2 vss 0.625
Vint_p int_p vss 0.7
Vint_n int_n vss 0.7
Vpload pload vss 0.7
Vntail ntail vss 0.3
Vnout nout vss 0.7
Vgtail gtail vss 1.2
Vgdrain gdrain vss 0.4

XP0A p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0B e1 vbpc p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1A p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B e2 vbpc p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2A p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B e2 vbpc p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3A p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3B e2 vbpc p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4A p4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4B e2 vbpc p4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5A p5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5B e2 vbpc p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6A p6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP6B e2 vbpc p6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7A p7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7B e2 vbpc p7 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8A p8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP8B e2 vbpc p8 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

XIPA ip vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIPB int_p vbpc ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN int_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

XOPA1 op1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB1 pload vbpc op1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA2 op2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB2 pload vbpc op2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA3 op3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB3 pload vbpc op3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA4 op4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB4 pload vbpc op4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA5 op5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB5 pload vbpc op5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPA6 op6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOPB6 pload vbpc op6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

XON1 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON2 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON3 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON4 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON5 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON6 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON7 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON8 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON9 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON10 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON11 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON12 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

XG1 gdrain vcm gtail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG2 gdrain vcm gtail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_vbn vbn vss 40f
Cw_vcm vcm vss 40f
.ends bias_loads

* kick capacitors on vcm
* The large plate gives 1.3 pC for a 1.8 V step and the pair of units 0.9 pC.
.subckt kick_caps vcm large small vss
XKL vcm large_plate sky130_fd_pr__cap_mim_m3_1 w=18.85 l=18.85
XKS1 vcm small_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XKS2 vcm small_plate sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Rlarge large large_plate 100
Rsmall small small_plate 100
.ends kick_caps

* ramp the supply, en follows it
Vsupply supply vss pwl(0 0 5u {vdd})
Rsupply supply vdd 10
Vground vss 0 0
Ren vdd en 10k

* kicked bias
Vbias vdd vdd_kicked 0
Xkicked vdd_kicked vss en vbp vbpc vbn vcm tsense_bias
Xkicked_loads vdd vss vbp vbpc vbn vcm bias_loads
Xkicked_caps vcm large small vss kick_caps

* quiet copy
Xquiet vdd vss en vbp_quiet vbpc_quiet vbn_quiet vcm_quiet tsense_bias
Xquiet_loads vdd vss vbp_quiet vbpc_quiet vbn_quiet vcm_quiet bias_loads
Xquiet_caps vcm_quiet still still vss kick_caps
Vstill still vss 0

* step the kick plates with 20 ns edges, one kick every 5 us from 20 us
* 20 us: +1.3 pC, 25 us: -1.3 pC, 30 us: +0.9 pC, 35 us: -0.9 pC
Vlarge large vss pwl(0 0 20u 0 20.02u 1.8 25u 1.8 25.02u 0)
Vsmall small vss pwl(0 0 30u 0 30.02u 1.8 35u 1.8 35.02u 0)

.control
save v(vcm) v(vcm_quiet) i(Vbias)
tran 5n 40u 0 10n
let error = abs(v(vcm) - v(vcm_quiet))

* measure the idle point before the first kick
meas tran vcm_v avg v(vcm) from=19u to=20u
meas tran idd_idle avg i(Vbias) from=19u to=20u

* measure each kick's peak, then its largest error from 2.5 us on
* A measure that fails leaves these failing values in place.
let peak = 1
let settle = 1
let kick = 0
while kick < 4
  let t_kick = 20u + kick * 5u
  let t_settle = t_kick + 2.5u
  let t_next = t_kick + 5u
  let peak_kick = 1
  let settle_kick = 1
  meas tran peak_kick max error from=$&t_kick to=$&t_settle
  meas tran settle_kick max error from=$&t_settle to=$&t_next
  echo "kick $&kick: peak $&peak_kick V, settle $&settle_kick V"
  if kick = 0 | peak_kick > peak
    let peak = peak_kick
  end
  if kick = 0 | settle_kick > settle
    let settle = settle_kick
  end
  let kick = kick + 1
end

let vcm_peak_mv = peak * 1e3
let vcm_settle_uv = settle * 1e6
let idd_bias_ua = idd_idle * 1e6
echo "vcm_peak_mv = $&vcm_peak_mv"
echo "vcm_settle_uv = $&vcm_settle_uv"
echo "vcm_v = $&vcm_v"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
