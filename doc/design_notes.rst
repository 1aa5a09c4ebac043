Design notes
============

These notes keep every design failure met while the first transistor-level cut was built, with
its cause and its fix, and the places where the circuit departs from the plan. Each failure
was seen in a simulation of the schematic as it then stood. Whole-circuit figures come from
the top bench at tt (benches/top.sp, through `signoff sim`, or the same deck in plain ngspice
with more nodes saved); block figures come from the block's own bench (startup, ota,
integrator_ramp, vcm_kick) at the corner named, and the hold-delay figures from the sampler
alone with bench bias and ideal sources. No figure here comes from the model or a layout.

Changes to the plan
-------------------

Hold before the plates move
   Every comparator event first stops I_int (isrc and isnk low), and the capacitor plates move
   only after a hold of about 1.0 us (after a T1-to-T2 event) or 1.15 us (after a T2-to-T1
   event). The OTA needs an input error of ramp/(2 pi GBW) to follow the 43 mV/us ramp, 0.81 mV
   with the OTA's 8.7 MHz, and a capacitor that leaves the summing node during the ramp keeps
   that error as charge. The error has the sign of the ramp, so chopping cannot remove it, and
   the test frame would read it as 0.8 mV of residual offset. The hold is the same in every
   group, so it adds a constant to each half-period and cancels in T_x - T_off. The sampler
   therefore drives the integrator's current steering (isrc, isnk) instead of chop reaching the
   integrator directly.

Sampler timing
   The sequencer's outputs change at the event. The sampler delays ph by the hold (a starved
   ramp on a bias pair of its own, sensed by a Schmitt trigger), and an edge of the delayed ph
   opens a bank of latches for 20 to 40 ns, which take ph, chop, chop1, grp and park. The top
   plates break on that edge and the bottom plates two gates later, top plates close 20 to
   40 ns after the latches and bottom plates as long again after that. I_int resumes as soon as
   the latches have taken the new state, because only the moment a plate leaves sum fixes its
   charge. The hold therefore ends on logic edges and repeats to about 1 ns. Bottom plates are
   sampled while the top plate is open, so the bottom switches' charge stays off sum.

Comparator blanking
   The comparator output is forced low from the event until about 0.25 us after I_int resumes
   (the sampler's blank output into a NOR at the comparator output). Without it, a plate step
   drives sum, and vint with it through C_int, toward the event side for some 10 ns before the
   OTA turns it round, and the comparator fires a second event.

Slewed plate steps
   The Coff bottom plates swing the full supply, so they are driven through current limits
   (4 uA for Coff1, 2 uA for Coff2), and C_BE's bottom plate through 100 kohm. Each step then
   takes about 0.2 us and the OTA follows it, where a hard step kicked sum by up to 1 V.

Local bias
   The sampler's starved timing cells and plate current limits run from local copies of vbp
   and vbn, and the hold ramp from a further pair of its own. Kicks from the switching at
   every event otherwise reached the PNP currents and the vcm reference.

Simulator settings
   The half-periods must repeat to about 1 ns, one part in 10^4 of a group. With ngspice's
   default tolerances single half-periods jumped by 20 to 350 ns: a solver step skipped the
   regenerative edge of a Schmitt trigger, or flipped a closed latch, and the step control
   accepted it because the charge involved was below its tolerance. The sign-off runs use
   reltol 1e-4 and trtol 1 (with KLU), the Schmitt outputs carry 70 fF and the latches' stored
   nodes 70 fF, so that every such edge is a charge step that the step control resolves. With
   this the hold delays agree within 2 ns between trapezoidal and Gear integration, and repeat
   within 0.3 ns from event to event.

Idle capacitors rest on e2
   C_S rests on e2 (both sources e2) in the offset and V_BE groups and while parked, and C_BE
   rests on e2 outside the V_BE group. Both carry no charge there, as with vss, but the 7 pC
   step of C_S at every group change into vcm and e2 is gone.

Output from the first frame
   The sequencer takes oe at the release of its hold too, so tout already marks the second and
   third groups of the first frame. frame stays low in that frame, because its offset group
   starts at the release and not on a cmp edge. The benches use this to measure one chop cycle
   (V_BE and delta-V_BE of the first frame, offset of the second), which shortens each
   whole-circuit run by a third.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - sampler
     - A false event followed every chop change. The bottom-plate step kicks sum, vint follows
       through C_int toward the event side, and the swapped comparator fired on it.
     - Blanking of the comparator output, and slewed bottom plates.
   * - sampler
     - The latches that take the sequencer's outputs opened by themselves. Their opening pulse
       ended on the latched ph, which makes a loop with two stable states whenever ph and its
       delayed copy differ, and the simulator settled in the open one.
     - The pulse is taken from the delayed ph alone, through an edge detector.
   * - sampler
     - Some latches missed the update. The edge-detector pulse was a few hundred ps wide.
     - The pulse is stretched to 20 to 40 ns by a starved step cell.
   * - sampler
     - vcm was kicked by 50 to 130 mV at every event and by far more at group changes. Every
       capacitor that returns to its sampling state takes its bottom-plate step through vcm,
       up to 1.3 pC an event, and 7 pC when C_S moved between vss and e2.
     - Idle capacitors rest on e2, plate steps are slewed, and the vcm driver in the bias was
       redesigned (push-pull buffer, 30 pF).
   * - sampler
     - e1, e2 and vcm moved by 0.2 to 2.5 mV at every event before any plate had moved. The
       starved timing cells and current limits hung on vbp and vbn, and their switching kicked
       the lines that also set the PNP currents and the vcm reference.
     - The timing cells run from local copies of the bias lines, mirrored by two static
       devices.
   * - sampler
     - Half-periods differed by 15 to 20 ns between integration methods of the simulator. The
       hold delay sensed its slow ramp with a plain inverter, whose soft transition has no
       well-defined switching time.
     - Schmitt triggers sense the hold and blanking ramps.
   * - sampler
     - The hold delay scattered by 15 ns from event to event. Its ramp current shared a bias
       line with the switching cells, and its own switching kicked that line by 7 mV.
     - A bias pair of its own, and 70 fF on the Schmitt output.
   * - sampler
     - I_int restarted up to 36 ns early in single events. A closed latch flipped inside one
       solver step, because the charge of its few-fF nodes was below the step control's
       tolerance.
     - 70 fF on the latch's stored nodes, and trtol 1 in the sign-off runs.
   * - sampler
     - The I_int restart waited for three 20 ns step cells, whose slow edges scattered too.
     - I_int restarts on the latched ph.
   * - sampler
     - Top and bottom plates broke on the same edge, so a bottom switch could open while its
       top plate was still on sum.
     - The bottom break starts two gates later.
   * - pnp
     - e1 drifts by 77 uV during the holds after the "-" T1-to-T2 events of the delta-V_BE
       group, about 0.06 % of the ratio.
     - Open. 3.4 pF on vbp and vbpc in the PNP block did not help and was taken out.
   * - sampler
     - The hold delay inverted ph, and C_S never reached e2 in the delta-V_BE group: a missing
       inversion in the delay cell, and x2_b where x2 belongs in the C_S decode.
     - Both corrected; the block bench with ideal sources checks the charge of every transfer.
   * - top bench
     - The first whole-circuit run took 10.6 CPU minutes against 7. It ran two full frames
       after reset, and 40 % of its time points sat at the 20 ns step limit.
     - The sequencer enables tout from the first frame, so one chop cycle is measured a frame
       earlier (a third shorter run), and the KLU solver is used.
   * - top bench
     - At ss_cold only three of the four tout edges fell inside 250 us, so the figure script
       refused the run.
     - The top and offset runs last 290 us.
   * - top bench
     - d_cosim stopped with time reversal in the Icarus shim. After an output of the logic,
       d_cosim cuts the analog step to 1/3 of its delay past the logic's time, and a rejected
       step then fell behind it.
     - The d_cosim delay is 3 ns (1 ns of margin).
   * - bias
     - Start-up at ss_cold took 2.8 us after the ramp, because long-channel kick devices loaded
       the kick node.
     - Smaller kick devices with one weak pull-up.
   * - bias
     - The block drew 11 uA while disabled. The floating follower node turned on the vcm assist
       device against the park switch.
     - That node is parked at vdd.
   * - bias
     - A purely PTAT vcm reference spread by 40 to 55 mV (sigma) and from 0.64 to 0.77 V over
       corners.
     - The replica current hangs on a divider from a V_EB: sigma 17 mV, 0.68 to 0.72 V.
   * - bias
     - The vcm follower oscillated by 15 mV at ff_hot once its devices were enlarged.
     - Smaller level-shift device and more decoupling; later replaced by the push-pull buffer.
   * - bias
     - Mirror ratios of w=4 to w=48 were off by about 30 %, because the devices fall in
       different width bins of the models. Short lvt mirrors carried 1.6 times their ratio.
     - Mirrors are kept within one bin (W of 7 um or more) and at l=1.25 um.
   * - integrator
     - Single wide PMOS sources gave 22 % less current than the same width as unit devices.
     - Repeated unit devices.
   * - integrator
     - Regular-Vt steering switches stayed off at 1.62 V with vcm at 0.8 V.
     - lvt switches.
   * - integrator
     - The I_int source and sink differed by 6 %.
     - Widened stack devices: 171 nA each at tt, within 2.6 % at every corner.
   * - integrator
     - DC gain at the low swing end was 67.9 dB at ff_hot.
     - Longer driver and mirror.
   * - integrator
     - With a GBW near 5 MHz the hold settling error was 5.3 uV at 0.6 us.
     - Three compensation units instead of five, GBW 8.7 MHz: 0.014 uV.
   * - integrator
     - The first loop-gain method injected at vcm and read the common-mode gain too.
     - Tian's probe on the relocated C_int.
   * - sequencer
     - read_slang refused a flop with both asynchronous set and clear for the frame type.
     - Two copies, one cleared and one set by the hold, selected by a clk-domain flop.
   * - sequencer bench
     - The first bench could not see whether the event register stays in reset for one
       clock after rst_int falls.
     - A case with a cmp bounce inside that clock.

Ratio at the typical corner
---------------------------

The row ratio_typical (0.1 %) is not met yet. Each attempt below is a whole-circuit run of the
top bench at tt on the schematic (`signoff sim signoff/tsense.toml top --corner tt`).

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Circuit
     - Ratio error
     - CPU
   * - 1
     - First cut with hold, blanking and slewed Coff plates; default simulator tolerances.
     - +0.84 %
     - 10.6 min
   * - 2
     - Local bias for the sampler's timing, hold ramp on its own bias pair sensed by a
       Schmitt trigger, I_int restart on the latched ph, 70 fF on the latches, C_BE plate
       through 100 kohm; reltol 1e-4, trtol 1.
     - -0.115 %
     - 5.4 min
   * - 3
     - As 2, with the bottom-plate break two gates after the top-plate break.
     - -0.119 %
     - 4.9 min
   * - 4
     - As 3, with 3.4 pF on vbp and vbpc in the PNP block (reverted).
     - -0.132 %
     - 5.3 min

From attempt 2 on, the holds of the three groups agree within 1 ns, and the half-periods
repeat exactly from group to group, so the remaining error is charge and not timing: the
V_BE group's signal charge reads 0.13 % high against the delta-V_BE group's. vcm agrees within
14 uV between the groups at C_S's sampling and disconnection instants (about 0.01 %). e1 sits
up to 77 uV above its DC value at the end of the holds that follow the "-" T1-to-T2 events of
the delta-V_BE group, which accounts for about 0.06 % of the error. The rest is not yet
explained. The 0.3 % row (ratio) is met at tt.

Residual offset
---------------

The first cut parked C_S on vcm through the whole offset group of the test frame, and the
offset bench read 1.05 to 1.35 mV at tt over 8 mismatch samples (schematic), against 100 uV.
The cause is the ramp lag at the comparator events. The OTA lags the ramp by
l = (I_int/C_int)/(2 pi GBW), about 0.8 mV at tt, with the sign of the ramp, and during the hold
every capacitor on sum gives up C l to C_int. Because + - - + reverses the ramp between
sub-cycles, a group's time carries (2 C1 + 2 C3 + C4 - C0) l / I_int, where Ck is the
capacitance on sum at the event that ends sub-cycle k and C0 at the event that ends the group
before. A normal frame hangs the same capacitors on sum at every event, so the term cancels in
T_x - T_off. The parked C_S was missing from C1 to C4 of the offset group and from C0 of the
zero group, and V_res read about 1.5 l whatever the chopping did. The hold cannot remove it,
because the charge is fixed at the event and not when the plate leaves.

C_S now switches normally in the first two sub-cycles of the test frame's offset group (one
transfer in "+" and one in "-", so their C_S V_os charges cancel), and is parked from the
event that ends the second sub-cycle to the end of the group, top plate on sum and bottom plate
on e2. Both groups then hang the same capacitors on sum at every event that ends a
sub-cycle, and only the chopping can remove C_S V_os of the zero group. The offset group rests
C_S on e2 anyway, so entering and leaving the park moves only the top plate. A park on sum from
the group's first event would move the bottom plate from e1 to e2 under a connected top plate
and put C_S delta-V_BE into the integrator (13.4 mV in a review run on a scratch copy).

With the park on sum the offset bench reads -51.5 uV at tt without mismatch (schematic,
`signoff sim signoff/tsense.toml offset --corner tt --samples 0`). The remaining figures are in
the README.
