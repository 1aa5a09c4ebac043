* tsense whole-circuit harness

* Supply and host inputs
* Every source enters through a series resistance. The supply ramps in 5 us, en and the
* power-on reset follow it with 2 ns edges, and the output is enabled from the start.
* zero_test follows the supply when the deck sets test_frames to 1, and dem when it sets
* dem_frames to 1.
Vsup vsup 0 pwl 0 0 5u {vdd}
Rsup vsup vdd 2
Vrstn rstn_src 0 pwl 0 0 6u 0 6.002u {vdd}
Rrstn rstn_src rst_n 200
Ven en_src 0 pwl 0 0 7u 0 7.002u {vdd}
Ren en_src en 200
Voe oe_src 0 pwl 0 0 5u {vdd}
Roe oe_src oe 200
Vzero zero_src 0 pwl 0 0 5u {vdd * test_frames}
Rzero zero_src zero_test 200
Vdem dem_src 0 pwl 0 0 5u {vdd * dem_frames}
Rdem dem_src dem 200
* The clock is the sine of a 1 MHz crystal oscillator ahead of its buffer, which the logic's
* input bridge squares. The four corners of a pulse source cost the run a fifth of its time
* points, and the clock reaches nothing but the logic.
Vclk clk_src 0 sin({vdd / 2} {vdd / 2} 1meg 0 0 -90)
Rclk clk_src clk 200
Cl_rst_n rst_n 0 5f
Cl_en en 0 5f
Cl_oe oe 0 5f
Cl_zero zero_test 0 5f
Cl_dem dem 0 5f
Cl_clk clk 0 5f

* Sequencer in Icarus
* The input bridge stands for the logic's input buffer (0.5 ns), the output bridge for its
* output drivers (1 ns edges). Outputs reach the analog pins through 200 ohm of wiring.
aseq_in [clk rst_n en oe zero_test dem cmp] [d_clk d_rst_n d_en d_oe d_zero d_dem d_cmp] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=0.5n fall_delay=0.5n
aseq [d_clk d_rst_n d_en d_oe d_zero d_dem d_cmp]
+ [d_ph d_chop d_chop1 d_grp1 d_grp0 d_park d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_rst d_tout d_frame] seq
.model seq d_cosim simulation="ivlng" delay=3n sim_args=["$ROOT/build/seq.vvp"]
aseq_out [d_ph d_chop d_chop1 d_grp1 d_grp0 d_park d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0 d_rst d_tout d_frame]
+ [q_ph q_chop q_chop1 q_grp1 q_grp0 q_park q_sel8 q_sel7 q_sel6 q_sel5 q_sel4 q_sel3 q_sel2 q_sel1 q_sel0 q_rst q_tout q_frame] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rph q_ph ph_pin 200
Rchop q_chop chop_pin 200
Rchop1 q_chop1 chop1_pin 200
Rgrp1 q_grp1 grp1_pin 200
Rgrp0 q_grp0 grp0_pin 200
Rpark q_park park_pin 200
Rsel8 q_sel8 sel8_pin 200
Rsel7 q_sel7 sel7_pin 200
Rsel6 q_sel6 sel6_pin 200
Rsel5 q_sel5 sel5_pin 200
Rsel4 q_sel4 sel4_pin 200
Rsel3 q_sel3 sel3_pin 200
Rsel2 q_sel2 sel2_pin 200
Rsel1 q_sel1 sel1_pin 200
Rsel0 q_sel0 sel0_pin 200
Rrst q_rst rst_pin 200
Rtout q_tout tout_pin 200
Rframe q_frame frame_pin 200
Cl_tout tout_pin 0 50f
Cl_frame frame_pin 0 50f
Cl_cmp cmp 0 3f

* Circuit
* The deck that includes this harness instantiates the circuit as Xdut on these pins.

* Run to the end of the measured groups
* In normal frames, frame is high during the offset group of every frame after the first, so
* its fall ends a measured chop cycle. The run stops 3 us after the fall that ends cycle
* measured_frames, which leaves the hold that follows the last event. A deck that measures
* more than one cycle sets measured_frames after including this file, because the last .param
* of a name wins throughout the deck. The test frame's figure needs only the first offset group
* and the zero group, so that run stops 3 us after the second tout edge, which ends the zero
* group. The time limit only bounds a run that never gets there.
.param measured_frames=1
.csparam measured_frames={measured_frames}
.csparam test_frames={test_frames}
.csparam dem_frames={dem_frames}
.tran 20n {250u + 150u * measured_frames}
.control
set columns = ( v(tout_pin) v(frame_pin) v(ph_pin) v(rst_pin) v(xdut.e1) v(xdut.e2) v(xdut.xtim.ph_d) i(vsup) )

* Add the unit selects when they rotate, and the integrator output in the test frame
if dem_frames > 0
  set columns = ( $columns v(sel0_pin) v(sel1_pin) v(sel2_pin) v(sel3_pin) v(sel4_pin) v(sel5_pin) v(sel6_pin) v(sel7_pin) v(sel8_pin) )
end
if test_frames > 0
  set columns = ( $columns v(xdut.vint) )
end
save $columns

* Stop at the second tout edge in the test frame
if test_frames > 0
  stop when v(tout_pin) > 0.9
  run
  delete all
  stop when v(tout_pin) < 0.9
  resume
  delete all
end

* Stop at each fall of frame in normal frames
let falls = 0
while falls < measured_frames * (1 - test_frames)
  stop when v(frame_pin) > 0.9
  if falls = 0
    run
  else
    resume
  end
  delete all
  stop when v(frame_pin) < 0.9
  resume
  delete all
  let falls = falls + 1
end

* Run 3 us more
let stop_time = time[length(time) - 1] + 3u
stop when time > $&stop_time
resume
set wr_singlescale
set wr_vecnames
wrdata wave.txt $columns
.endc
