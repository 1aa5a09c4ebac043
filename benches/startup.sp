tsense bias start-up after a 5 us supply ramp
.include ../spice/tsense.spice

* ramp the supply, en follows it
Vsupply supply vss pwl(0 0 5u {vdd})
Rsupply supply vdd 10
Vbias vdd vdd_bias 0
Ren vdd en 10k
Vground vss 0 0

* place the bias block
Xbias vdd_bias vss en vbp vbpc vbn vcm tsense_bias

* hold the load drains at their working voltages
Ve1 e1 vss 0.68
Ve2 e2 vss 0.625
Vint_p int_p vss 0.7
Vint_n int_n vss 0.7
Vpload pload vss 0.7
Vntail ntail vss 0.3
Vnout nout vss 0.7
Vgtail gtail vss 1.2
Vgdrain gdrain vss 0.4

* measure the reference current in the e1 unit
Vmeasure probe e1 0

* load vbp and vbpc with the nine PNP unit sources, unit 0 on e1
XP0A p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0B probe vbpc p0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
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

* add the integration current source and sink
XIPA ip vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIPB int_p vbpc ip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN int_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* add six PMOS units of OTA bias and the comparator's bias unit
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
XOPC cmp_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XONC cmp_bias cmp_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* add eight NMOS units of OTA and sampler bias
XON1 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON2 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON3 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON4 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON5 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON6 ntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON7 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XON8 nout vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load vcm with the OTA input pair
XG1 gdrain vcm gtail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XG2 gdrain vcm gtail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* add the bias wiring to the other blocks
Cw_vbp vbp vss 60f
Cw_vbpc vbpc vss 60f
Cw_vbn vbn vss 40f
Cw_vcm vcm vss 40f

.control
tran 10n 30u
let iu = i(Vmeasure)
let idd = i(Vbias)
meas tran iu_final avg iu from=29u to=30u
meas tran idd_final avg idd from=29u to=30u
meas tran vcm_final avg v(vcm) from=29u to=30u

* find the last crossing of the 5 percent band after the ramp
* A reference that has not started, or is still outside the band at the end of the run, is
* given the whole run after the ramp, so the row fails with a number.
let ramp_end = 5u
let run_end = 30u
let t_start = run_end - ramp_end
if iu_final > 0.5u
  let deviation = abs(iu / iu_final - 1)
  let last_deviation = deviation[length(deviation) - 1]
  if last_deviation < 0.05
    meas tran t_leave when deviation=0.05 cross=LAST
    let t_start = t_leave - ramp_end
    if t_start < 0
      let t_start = 0
    end
  end
end

* round up to the 0.1 us resolution of the figure
let t_start_us = 0
if t_start > 0
  let t_start_us = ceil(t_start * 1e7 - 1e-6) / 10
end
let iu_ua = iu_final * 1e6
let idd_bias_ua = idd_final * 1e6
echo "t_start_us = $&t_start_us"
echo "iu_ua = $&iu_ua"
echo "vcm_v = $&vcm_final"
echo "idd_bias_ua = $&idd_bias_ua"
.endc
.end
