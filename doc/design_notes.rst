Design notes
============

These notes keep every design failure met while tsense was built, with its cause and its fix,
and the places where the circuit departs from the plan. Each figure names its bench and says
which blocks were simulated extracted from their layouts. Whole-circuit figures come from the
top and offset benches (benches/top.sp and benches/offset.sp, through `signoff sim`, or the
same deck in plain ngspice with more nodes saved); block figures come from the block's own
bench (startup, ota, integrator_ramp, vcm_kick) at the corner named, and the hold-delay figures
from the timing cell and sampler with bench bias and ideal sources. Until the PNP core was
drawn every figure came from the schematics. Only the figures of the section Error model come
from the model, and they say so.

Changes to the plan
-------------------

Hold before the plates move
   Every comparator event first stops I_int (isrc and isnk low), and the capacitor plates move
   only after a hold of about 1.0 us (after a T1-to-T2 event) or 1.15 us (after a T2-to-T1
   event). The OTA needs an input error of ramp/(2 pi GBW) to follow the 43 mV/us ramp, 0.81 mV
   with the OTA's 8.7 MHz, and a capacitor that leaves the summing node during the ramp keeps
   that error as charge. The error has the sign of the ramp, so chopping cannot remove it, and
   the test frame would read it as 0.8 mV of residual offset. The hold is the same in every
   group, so it adds a constant to each half-period and cancels in T_x - T_off. The timing cell
   therefore drives the integrator's current steering (isrc, isnk) instead of chop reaching the
   integrator directly.

Timing cell
   The sequencer's outputs change at the event. The timing cell (tsense_timing) delays ph by
   the hold (a starved ramp on a bias pair of its own, sensed by a Schmitt trigger), and an edge
   of the delayed ph
   opens a bank of latches for 20 to 40 ns, which take ph, chop, chop1, grp and park. The top
   plates break on that edge and the bottom plates two gates later, top plates close 20 to
   40 ns after the latches and bottom plates as long again after that. I_int resumes as soon as
   the latches have taken the new state, because only the moment a plate leaves sum fixes its
   charge. The hold therefore ends on logic edges and repeats to about 1 ns. Bottom plates are
   sampled while the top plate is open, so the bottom switches' charge stays off sum.

   The timing cell was first part of the sampler. It was split off before the sampling network
   is drawn, and it holds the input buffers, the local bias, the hold delay, the latches with
   their opening pulse, the break steps, the I_int enables and the blanking. Every plate
   switch's decode and driver stays in tsense_sampler with the capacitors, because the coupling
   of those gate lines to the summing node acts as signal and must be extracted with the
   network. Between the two cells run the latched controls, the two reset steps, the two breaks
   and the local bias of the Coff current limits. The split changed no device, and the top bench
   at tt read the same chop cycle (141.41 us), longest phase period (13.541 us) and x_dc, with
   the ratio error -0.0066 % against -0.0147 % before, inside the 0.02 % by which runs differ
   (`signoff sim signoff/tsense.toml top --corner tt`, PNP core extracted, before and after).

Comparator blanking
   The comparator output is forced low from the event until about 0.25 us after I_int resumes
   (the timing cell's blank output into a NOR at the comparator output). Without it, a plate step
   drives sum, and vint with it through C_int, toward the event side for some 10 ns before the
   OTA turns it round, and the comparator fires a second event.

Slewed plate steps
   The Coff bottom plates swing the full supply, so they are driven through current limits
   (4 uA for Coff1, 2 uA for Coff2), and C_BE's bottom plate through 100 kohm. Each step then
   takes about 0.2 us and the OTA follows it, where a hard step kicked sum by up to 1 V.

Local bias
   The starved timing cells and the plate current limits run from local copies of vbp and vbn
   in the timing cell, and the hold ramp from a further pair of its own. Kicks from the switching at
   every event otherwise reached the PNP currents and the vcm reference.

Comparator bias
   The comparator runs from an NMOS gate of its own, a unit diode fed by one unit PMOS source
   from vbp, and no longer takes vbn. Its second stage swings rail to rail at every event, and
   on the shared vbn that swing upset the vcm buffer for about 1 us, which reached the
   sampling instants through C_S and e1 (see the ratio below). With the extracted PNP core the
   top bench at tt read -0.134 % before and -0.013 % after the change, and the offset bench at
   tt, without mismatch, -51.5 uV before and -13.1 uV after (`signoff sim` at tt with
   --samples 0; the -51.5 uV run still had the core's schematic).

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

Park on sum in the test frame
   C_S is parked from the event that ends the second sub-cycle of the test frame's offset group
   to the end of the group, with its top plate on sum and its bottom plate on e2. The first
   plan parked it on vcm through the whole group. The section on the residual offset below
   gives the cause and the figures.

Drawn PNP core
   tsense_pnp is drawn by layout/tsense_pnp.py (`make layout`, 57.0 x 37.2 um). Q1 and Q2 are
   four units each of the kit's PNP cell in a 4 x 2 checkerboard with a common centroid,
   inside a ring of 16 dummies whose emitters sit on vss. The cells overlap by 0.26 um (pitch
   6.44 um), so that their collector taps touch, because at the cell's own 6.7 um the taps
   stand 0.26 um apart against the 0.27 um that the rules ask. The nine unit sources stand in
   one row in the order 7 5 3 1 0 2 4 6 8 with a dummy stack at each end, under continuous vbp
   and vbpc gate strips, so unit 0, the one on e1, sits at the centre. The dummy stacks are in
   the schematic, because they load the bias lines. The core passes KLayout's and Magic's DRC
   with no error, meets psd.5a and lvtn.4b (`make marker_rules`), and matches its schematic
   in netgen, and both configurations simulate it extracted (capacitance only).

Extracted wiring against the estimates
   The PNP core's schematic lost its estimated wire loads when it was drawn. Magic extracts
   134 fF of wiring in all, against 271 fF of estimates, and the split shows where the
   estimates of the other blocks stand. The long emitter lines agree (e1 31 fF and e2 33 fF
   against 30 fF each), and the bias lines carry about half the estimate (vbp 11 fF against 20,
   vbpc 4 fF against 20). Short local nets carry far less: the select lines 0.8 to 1.9 fF
   against 2 to 10 fF, and the nodes between source and cascode under 1 fF against 2 to 3 fF.
   The other blocks carry the same kind of estimates (2 fF on every logic net, 30 fF on sum and
   on C_S's top plate), so they stand on the safe side, and the long lines, where the charge
   matters, are close.

Floorplan
   The macro is planned at 375 x 254 um by layout/tsense_floorplan.py (`make layout_png` writes
   doc/figures/tsense_floorplan.png). The drawn blocks take their drawn sizes and the others
   their estimates. vbp, vbpc, vbn, vcm and the timing cell's local copies vbp_l and vbn_l run
   in one channel along the south edge, with a branch up the west side of the sampling network
   to the bias, the PNP core and the local bias at the timing cell's west end, and a branch up
   the east edge to the integrator and the comparator. The timing cell lies along the north
   edge, so the latched controls enter the sampling network from the north and the event
   lines (isrc, isnk, blank, cmp) reach the integrator and the comparator from above without
   running beside the channel. e1 and e2 cross the west branch at a right angle, and sum leaves
   the sampling network's east side straight into the integrator. The only event lines that
   cross the channel are cmp and blank, which pass the integrator's bias spur off the east
   branch at a right angle. spice/tsense.spice takes each of those eight crossings as 0.03 fF,
   beside its wire loads between blocks, until the top level is drawn.

   .. image:: figures/tsense_floorplan.png
      :width: 100%

   .. list-table::
      :header-rows: 1
      :widths: 22 26 52

      * - Block
        - Side
        - Ports
      * - tsense_sampler
        - west
        - e1, e2
      * -
        - east
        - sum
      * -
        - north
        - ph_l, ph_lb, chop_l, chop1_l, grp0_l, grp0_lb, grp1_l, grp1_lb, park_l, rst_1,
          rst_2, brk_top, brk_bot, vdd
      * -
        - south
        - vbp_l, vbn_l, vcm, vss
      * - tsense_pnp
        - south
        - sel0 to sel8, vss
      * -
        - west
        - vbp, vbpc
      * -
        - east
        - e1, e2
      * - tsense_bias
        - east
        - vbp, vbpc, vbn, vcm
      * - tsense_integrator
        - west
        - sum
      * -
        - south
        - vint
      * -
        - north
        - isrc, isnk, rst_int
      * -
        - east
        - vbp, vbpc, vbn, vcm
      * - tsense_cmp
        - north
        - vint
      * -
        - east
        - cmp, blank, chop, vbp, vcm
      * - tsense_timing
        - south
        - the latched controls, isrc, isnk, blank, cmp, vbp_l, vbn_l

Coupling budgets
   Two scratch runs on a copy of commit 68eac6d, whose circuit is the one described here before
   the sampling network was drawn, sized the budgets of the drawing review. A 1 fF capacitor
   from cmp to vbn moved the ratio of the top bench at tt from -0.0004 % to -0.0181 %, so an
   event net costs about 0.018 % of ratio per fF on vbn. A 0.5 fF capacitor from Coff1's bottom
   plate to C_S's top plate moved the offset bench at ss_cold_high_vdd without mismatch from
   -11.4 uV to -56.9 uV, about 9 uV per 0.1 fF. Both are on the schematic with the PNP core
   extracted. The budgets below keep each coupling to a few hundredths of the ratio row and a
   few uV of the residual offset.

   .. list-table::
      :header-rows: 1
      :widths: 50 18 32

      * - Coupling
        - Budget
        - Cost at the budget
      * - any event net to vbn or vbpc
        - 0.2 fF
        - about 0.004 % of ratio
      * - any event net to vbp
        - 1 fF
        - not run, the review's figure
      * - a latched group line to sum
        - 0.25 fF
        - 0.45 fC at a group start, spread over the group's four sub-cycles, against 0.33 fC a
          sub-cycle for 0.1 % of ratio
      * - imbalance of Coff1's and Coff2's plates to C_S's top plate
        - 0.1 fF
        - about 9 uV of residual offset

Drawn sampling network
   tsense_sampler is drawn by layout/tsense_sampler.py (`make layout`, 154.3 x 201.5 um,
   31,084 um^2). C_S's 40 units and C_BE's 2 fill a 6 x 7 common centroid, with C_BE on the two
   sites either side of the centre, so that a linear gradient across the array moves C_S and
   C_BE alike. A ring of 30 dummy units, both plates on vss, surrounds the array. Coff1, Coff2
   and Coff1 stand in a row north of the ring, so the ring's dummy row lies between them and
   C_S, and no C_S strap runs over a Coff bottom plate. C_S's top plates join on one met5 strap
   over each array column, tied at both ends, and the north header runs up the east side to the
   sum switch beside the sum pin. The straps of the two middle columns stop at the units beside
   C_BE, so no cs_top metal crosses C_BE.

   The straps give every C_S unit 4.44 fF of plate-to-plate wiring in Magic's extraction. C_BE's
   met3 and met4 links lie on top of each other, 1.14 um wide, so that its two units carry the
   same 4.44 fF each, and the extracted C_S/C_BE stays at 20. The width was set on the typical
   extraction only.

   The switches stand in one row above the Coff row: bottom-plate switches west, C_BE's pair
   beside its resistor, top-plate switches east by the sum pin. Each plate's two switches share
   a diffusion, so their complementary gate lines run side by side. The decode gates fill one
   row along the north edge under the control pins, wired through a channel of hand-ordered
   met3 tracks, and the Coff current limits have their own column at the west edge, where
   vbp_l and vbn_l rise from their south pins without meeting a logic line. C_BE's resistor is
   one straight high-po strip, 0.35 um wide and 100 um long. Magic extracts it as the kit's
   0.35 um model, 111 kohm (tau 57 ns with C_BE), and the schematic names the same model.

   The block has no DRC error in KLayout's deck or Magic's, meets psd.5a and lvtn.4b
   (`make marker_rules`), and netgen matches 216 devices and
   21 ports to the schematic, which lost its estimated wire loads. The dummy units drop out as
   shorted devices. Every bench of signoff/tsense.toml runs it extracted (capacitance only), and
   signoff/tsense_sampler.toml runs the top bench with it alone extracted. Its planted fault
   draws C_BE's met4 link one pitch too long, onto the next C_S unit's top plate, which LVS
   catches.

   Extracted couplings above 0.05 fF onto the summing-side nets and the bias nets, from
   `signoff extract signoff/tsense_sampler.toml`:

   .. list-table::
      :header-rows: 1
      :widths: 30 14 56

      * - Coupling
        - fF
        - Against the budget
      * - g_cs_ts to sum
        - 0.058
        - the sum switch's own gate, on sum only while C_S transfers. The only logic net above
          0.05 fF, and every other gate line carries 0.03 fF or less onto a summing-side net.
      * - grp0_l, grp0_lb, grp1_l, grp1_lb to sum, cs_top, be_top
        - none extracted
        - budget 0.25 fF each
      * - o1_bot, o2_bot to cs_top
        - none extracted
        - budget 0.1 fF of imbalance. They read 0.058 and 0.029 fF until the north header moved
          3 um south.
      * - any logic net to vbn_l or vbp_l
        - none extracted
        - budgets 0.2 and 1 fF
      * - o1_dn, o2_dn to vbn_l
        - 0.43, 0.22
        - the sinks' own drains, which swing at each Coff step. vbn_l is the timing cell's local
          copy, a diode fed from a source on vbp, with 0.8 pF of gate decoupling, so 0.43 fF
          moves it by at most 1 mV. The shared lines see it only through that source's drain.
      * - o1_up, o2_up to vbp_l
        - 0.92, 0.32
        - the sources' own drains, inside the 1 fF budget of vbp
      * - sum to vcm, cs_top to vcm, o2_top, be_top, o1_top to vcm
        - 3.22, 0.70, 0.42, 0.39, 0.30
        - quiet nets. They add to the summing node's capacitance.
      * - o1_top, o2_top, be_top, cs_top to sum
        - 0.32, 0.33, 0.31, 0.31
        - the top plates' own switch terminals
      * - be_top to cs_bot
        - 2.04
        - not budgeted. C_BE's top-plate exit runs through the row gap over C_S's bottom-plate
          links. In the delta-V_BE group it acts as 2 fF more of C_S (about 0.02 % of the ratio,
          estimated).
      * - be_top to cs_top
        - 1.79
        - not budgeted. Both plates switch between sum and vcm together, so it carries no charge
          except while C_S is parked.
      * - o1_top to o2_top
        - 1.89
        - not budgeted. Both plates sit at vcm or sum, a few uV apart.
      * - o1_bot to o2_top, o2_bot to o1_top
        - 0.24, 0.19
        - not budgeted. Both Coff capacitors are offset charge, which chopping cancels.
      * - be_bot to cs_top
        - 0.16
        - not budgeted. In the V_BE group it adds to C_BE (about 0.03 % of the ratio,
          estimated).

   Runs of commit daf3576 with the network and the PNP core extracted, the other blocks on their
   schematics, without mismatch (`signoff sim signoff/tsense.toml top --corner
   tt,ss_cold,ss_cold_high_vdd`, `offset --corner ss_cold_high_vdd`, `model --corner tt`):

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Figure
        - tt
        - ss_cold
        - ss_cold_high_vdd
      * - Ratio, signed
        - -0.023 %
        - -0.054 %
        - -0.022 %
      * - The same on the schematic (CI of 68eac6d)
        - -0.0004 %
        - -0.033 %
        - -0.022 %
      * - Phase period, longest
        - 13.36 us
        - 16.26 us
        - 18.74 us
      * - Chop cycle
        - 141.35 us
        - 173.86 us
        - 203.4 us
      * - Residual offset
        -
        -
        - -13.3 uV (-11.4 uV on the schematic)

   The top bench of signoff/tsense_sampler.toml, with only the network extracted, read
   -0.024 % at tt. The supply current at tt is 47.7 uA. The model at tt reads C_S = 10.179 pF
   and C_BE = 0.5090 pF from the extracted block (C_S/C_BE = 19.998), 0.075 pF on the summing
   node, a resolution of 0.073 C for the standard conversion (on the coarse integral, see
   Failures while the model was built) and 0.064 % of model_agreement.
   spice/tsense.spice keeps its estimates for the routes from the timing cell into the network
   (5 to 15 fF a line), which were meant to cover the part inside the network too. That part is
   now extracted as well, so those lines carry it twice, on the heavy side, until the timing
   cell is drawn.

   The summing node's reading subtracts the current through C_int from the injected current,
   so it is a small difference of large ones, and it read from -0.001 pF (ss_cold, schematic)
   to 0.29 pF (ff_hot) over the runs of these notes. It enters the model only beside the
   10.75 pF that T2 hangs on the node, so it is kept as a rough figure.
   The couplings between C_BE's and C_S's plates listed above are of the size that moves the
   ratio by a few hundredths of a percent, and no run separated them from the rest of the
   0.023 % shift at tt.

Whole-circuit harness
   The top, offset and converter decks share benches/whole_circuit.inc (supply, host inputs,
   the sequencer through d_cosim and the run control), and each deck instantiates its circuit.
   The top and offset decks differ only in the parameter test_frames. A run stops 3 us after
   frame falls, the last tout edge that the figures use, instead of running 290 us: about
   217 us in the test frame and 225 us in the normal frame at tt. The bench clock is a 1 MHz
   sine through 200 ohm, which the logic's input bridge squares. The corners of a 2 ns pulse
   cost a fifth of the run's time points, although the clock reaches nothing but the logic.
   On the machine of these notes the offset bench at tt, with the PNP core's schematic, took
   11.7 CPU minutes with 290 us, 9.2 with the early stop and 7.2 with the sine clock as well.
   The step-limit, tolerance and bypass trials below ran the top and offset benches at tt
   with the core extracted (`signoff sim`, no mismatch). A 50 ns step limit saved a further
   12 % and moved the ratio by 0.0006 % and the residual offset by 6 uV, and reltol 3e-4 saved
   35 % but moved the ratio from -0.013 % to -0.070 %. Device bypass (bypass=1) moved the ratio
   by 0.04 % and the residual offset by 26 uV, and is not used. A whole sign-off run with the
   drawn core, 29 whole-circuit runs in all, took 23 minutes and 155 CPU minutes on an idle
   8-core machine (commit 3a13d04). The error model added four whole-circuit runs and 96 short
   seeded runs (48 of them for its fault), and the run of commit d39c894 took 32.7 minutes and
   220.7 CPU minutes, over the 200 CPU minutes that CI may use. The 50 ns step limit then
   brought the whole run to 197.4 CPU minutes (commit 5c22921), but it failed three rows:
   the ratio read 1.53 % at ff_hot and 3.30 % at ss_cold_high_vdd (0.016 and 0.011 % at 20 ns),
   the residual offset 0.88 to 11.4 mV in four ff_hot samples, and model_agreement 0.85 % at
   ss_cold_high_vdd, where the whole circuit's chop cycle had moved. The trial at tt alone had
   not shown it (ratio_typical 0.0203 % against 0.0068 %). The whole-circuit runs therefore
   stay at 20 ns. The run of commit b5b5a55, with the same settings as d39c894, took
   31.2 minutes and 199.4 CPU minutes, so the CPU time of a whole run varies by about 10 %
   between runs on this machine and CI sits at the edge of its budget (signoff/pending).

   A profile of the top bench at tt (ngspice with rusage and perf, core extracted) counted
   47,839 time points, 24 % of them rejected, and 178,350 Newton iterations. Device loading
   took 70 % of the CPU, factoring 13 %, and the Icarus co-simulation 0.1 %. 71 % of the time
   goes to the measured cycle and 21 % to the first offset group, and 65 % of the measured
   cycle's points fall within 50 ns of a ph edge or 1.0 to 1.5 us after it, in bursts of 40 to
   200 steps of 6 to 20 ps while the sampler's gate drivers, breaks and latches switch. The
   kit's transistor models carry three body-network nodes each (rbodymod=1), 2,049 of the 3,938
   equations. Stopping 50 ns after the last ph_d edge that the figures read, in place of 3 us
   after frame falls, leaves every figure unchanged but saves only 0.5 % of the points, and is
   not used. The trials below, on copies of the tt run folder, cut nothing that the figures
   allow.

   .. list-table::
      :header-rows: 1
      :widths: 34 66

      * - Trial
        - Result against the present settings
      * - itl4=30
        - figures bit-identical, since no point needed 10 iterations
      * - method=gear
        - 22 % more iterations, 31 % more points, ratio moved by 0.009 %
      * - chgtol=1e-13
        - 43 % fewer points (3.6 against 6.7 CPU minutes at ss_cold_high_vdd), but every half
          0.3 to 2 ns shorter and single halves up to 3.5 ns off, against about 12 uV of
          residual offset for each ns of the zero group
      * - default tolerances until four halves before the measured cycle
        - no saving, ratio moved by 0.0085 %
      * - reltol 5e-5, trtol 0.5
        - 37 % more iterations, chop cycle 0.012 % longer, which is the present settings' own
          error

   The run of commit 55a78b4, with the rotation's fault and the unit readings added, took
   40.3 minutes and 203.8 CPU minutes on an idle 8-core machine.

   Pausing and resuming a run at the same settings moved the ratio at tt by 0.017 %, so the
   whole-circuit figures repeat to about 0.02 % of the ratio between runs that differ only in
   their stops, well inside the 0.1 % row.

   A second profile was taken before the remaining blocks are drawn, on a machine on which the
   top bench at tt took 17.4 CPU minutes (1043 s in plain ngspice on a copy of the run folder).
   The run holds 35,820 accepted time points. The 41 us before reset release take 2,800 of them
   and about 6 % of the CPU. Each of the 32 comparator events after release costs about 30 s:
   some 300 points within 0.1 us of the ph edge, about 700 at the end of the hold, where the
   latches, breaks, decode, drivers and plate switches change state one gate after another, and
   about 100 at the end of the blanking. In a run of the block deck's sampler walk with every
   node saved, each logic edge took 5 to 8 steps of 10 to 15 ps, and the gates of a chain switch
   one after another, so the points follow the number of gates that switch at an event and not
   the length of the run. The trials below were made on copies of the run folder.

   .. list-table::
      :header-rows: 1
      :widths: 34 66

      * - Trial
        - Result against the present settings
      * - trtol=7
        - bit-identical, because ngspice sets trtol back to 1 whenever the deck holds XSPICE
          devices ("Reducing trtol to 1 for xspice 'A' devices")
      * - maximum step 40 ns
        - 13 % fewer points but only 2.5 % less CPU, since the long steps fall where each
          point converges at once, and the ratio moved from -0.0147 to -0.0138 %
      * - sampler walk without XSPICE: trtol=7, reltol=1e-3, chgtol=1e-12
        - 29, 37 and 55 % less CPU. The looser tolerances move single half-periods by
          nanoseconds (chgtol=1e-13 above), and trtol cannot be raised in the whole circuit.
      * - sampler walk: method=gear, xmu=0.4, newtrunc
        - 18 % more CPU, and no change for the other two

   The cuts that were kept shorten the runs and count them. The test frame's run now stops
   3 us after its second tout edge, at the end of the zero group (see Residual offset), which
   took the offset bench at tt from about 17 to 9.3 CPU minutes with the same circuit. The
   model's PNP sweep moved from the block deck to the unit deck, which holds only the bias and
   the PNP core, so a seeded model run takes about 27 CPU s instead of about 50 (the same
   sample read 0.0600 C of temperature error either way, and its V_BE points agree within
   20 nV). .ci/run gives every configuration its share of the cores, so no more simulations
   run at once than the machine has cores.

   The clean-clone run of commit 68eac6d with an empty HOME took 81.3 minutes and 435 CPU
   minutes on an otherwise idle 8-core machine, on which the top bench at tt takes about 17 CPU
   minutes. By bench, in run minutes (wall time of each run, with every core busy): offset 237
   (24 runs, 9.9 on average), model 110 (four runs with the whole circuit of up to 22.9, and
   48 seeded runs), top 72 (4 runs), the model's fault 31 (48 seeded runs), tsense_pnp's top 17,
   the flow 3.3, and the rest under 1. Both configurations read SIGNOFF PASS. The aim of 120
   CPU minutes is missed and stands in signoff/pending, because the locked rows alone ask for
   24 offset runs and 8 whole-circuit runs.

   With the sampling network extracted, the clean-clone run of commit 25e79a1 took 48.2 minutes
   and 281 CPU minutes, and that of commit ac99d30 35.6 minutes and 201 CPU minutes, on the same
   kind of machine. tsense_pnp's top bench, whose circuit did not change, took 8.9 and 5.7
   minutes in those runs against 17.4 in the run of 68eac6d, so the machine's speed, and not
   the extraction, sets most of the difference.

   With the corner ff_cold_rc_high added, the clean-clone run of commit 5308fc7 took 58.9
   minutes and 354 CPU minutes: offset 131 run minutes, model 133 (five runs with the whole
   circuit and 48 seeded runs), top 53, the model's fault 21, tsense_pnp's and tsense_sampler's
   top 9.9 and 10.5. Each model run without a seed took 22.9 to 26.5 minutes, of which the
   timing transient of the blocks deck took 11.4 to 15.4 and the whole circuit 10.2 to 11.1.
   The longest, at ff_cold_rc_high, used 26.5 of the 30 minutes after which signoff stops a
   run, so on a machine 13 % slower signoff would stop it. The clean-clone run of commit
   d9ae607, with the same corners, took 42.7 minutes and 256 CPU minutes. The top bench at tt
   (PNP core and sampler extracted) took 547, 551 and 540 s on commits b8bc162, d9ae607 and
   ddc02ad, run side by side on one machine, so neither the bias's resistor units nor the lvt
   switches lengthen the runs. The clean-clone run of commit c8e6657, with the same corners and
   benches, took 39.5 minutes and 228 CPU minutes: offset 77 run minutes, model 89, top 35, the
   model's fault 17, tsense_pnp's and tsense_sampler's top 6.2 and 6.6. Its model runs without
   a seed took 14.4 to 17.6 minutes. Its circuit differs from that of 5308fc7 only in the tap
   rows' and the switch row's implant edges, and tsense_pnp's top bench took 6.2 minutes there
   against 9.9, so the machine's speed sets most of the difference.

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
     - 3.4 pF on vbp and vbpc in the PNP block did not help and was taken out. The drift came
       from vcm through C_S, and went with the comparator's kick on vbn (next row): 9 uV.
   * - pnp
     - The model bench stopped at ss_cold sample 6, whose e2 missed its V_BE polynomial by
       44.5 uV (clean-clone run of commit d9ae607). The bias's new resistor units had moved
       every later device's mismatch draw, so the sample was new. At ss, 1.62 V, 0 C a regular
       NMOS switch on e2 (0.75 V, gate at 1.62 V) sits in weak inversion. In 40 seeded ss_cold
       runs of the unit deck (scratch runs on commit d9ae607, not kept, whose netlist view was
       not recorded) the largest switch drop had a median of 0.27 V, and in that sample one
       switch could not pass its unit current and pushed the unit source out of saturation.
     - The switches are lvt, under an lvtn layer over the switch row. Over the same 40 seeds on
       commit ddc02ad the largest drop is 14 mV. In the sign-off run of commit c8e6657 (PNP
       core extracted) no ss_cold sample of the model bench misses its polynomials by more
       than 0.02 uV.
   * - pnp, sampler
     - psdm enclosed the bottom tap row of the PNP core and of the sampling network's decode
       row by 0.10 um, against the 0.125 um of psd.5a, and lvtn enclosed the PNP core's two
       outer switch gates by 0.125 um, against the 0.18 um of lvtn.4b (drawings of commit
       41c393d, `make marker_rules`). signoff's KLayout deck runs neither rule, so its DRC
       passed.
     - The tap rows start 0.125 um above the row's edge, lvtn reaches 0.2 um past the outer
       gates, and `make marker_rules`, part of `make test`, checks both rules on both cells.
   * - cmp
     - The ratio read -0.12 % at tt, from C_S's charge in the delta-V_BE group. The second
       stage's output swings rail to rail at every event and pulled the shared vbn down by
       4 mV through the drain overlap of its sinks. The vcm buffer, whose tail hangs on vbn,
       dipped by 0.6 mV and rang for about 1 us, and e1 (26 kohm behind C_S, 0.27 us) followed
       vcm and had not settled when the plates broke, 1.04 us after the event.
     - The comparator runs from a local NMOS gate drawn from vbp.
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
     - The top and offset runs lasted 290 us. They now stop 3 us after the frame fall that ends
       the measured cycle (Whole-circuit harness), which covers the longest chop cycle,
       212.6 us at ff, 1.98 V, 0 C with R and C high.
   * - top bench
     - d_cosim stopped with time reversal in the Icarus shim. After an output of the logic,
       d_cosim cuts the analog step to 1/3 of its delay past the logic's time, and a rejected
       step then fell behind it.
     - The d_cosim delay is 3 ns (1 ns of margin).
   * - startup bench
     - Once the comparator moved to vbp, a copy of its PMOS bias unit was added to the bench's
       load with its drain on the fixed 0.7 V node of the OTA load copies. The 30 us run then
       crawled past 10 CPU minutes at every corner, where it had taken seconds.
     - The copy drives a unit NMOS diode, as the comparator's own bias does, and the run takes
       seconds again.
   * - top bench
     - ngspice printed "Too many iterations without convergence" where the first stop (frame
       rising) paused the run, and went on after it. The saved waveforms are continuous across
       that instant, and the offset bench at tt read -51.0 uV with the stops against -51.5 uV in a
       run without them (PNP core on its schematic, no mismatch).
     - None needed; the message is kept in mind when a run's log is read.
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
   * - bias
     - The longest phase period read 20.03 us at ff, 1.98 V, 0 C with R and C high (top bench,
       PNP core and sampler extracted, commit b8bc162). The 0.35 um high-po resistor that sets the unit current takes its width
       from the kit's poly CD, which follows the transistor corner. It was 3 % narrower than at
       tt, and the unit current read 0.781 uA there against 0.836 uA at ss, 1.98 V, 0 C, with
       the same 49.68 mV across the resistor (operating point of the bias's schematic).
     - The resistor is four 1.41 um units (55 kohm), whose width moves by 0.8 %. The unit
       current reads 0.801 and 0.814 uA (bias schematic, commit d9ae607), and the phase period
       19.57 us at ff_cold_rc_high (sign-off run of commit c8e6657, PNP core and sampler
       extracted), a corner of the sign-off configuration with the row phase_period_ff_cold.
   * - integrator
     - Single wide PMOS sources gave 22 % less current than the same width as unit devices.
     - Repeated unit devices.
   * - integrator
     - Regular-Vt steering switches stayed off at 1.62 V with vcm at 0.8 V.
     - lvt switches.
   * - integrator
     - The I_int source and sink differed by 6 %.
     - Widened stack devices: 171 nA each at tt, within 2.6 % at every corner. The sink was
       later made a mirror of the source (Residual offset).
   * - integrator
     - DC gain at the low swing end was 67.9 dB at ff_hot.
     - Longer driver and mirror.
   * - integrator
     - With a GBW near 5 MHz the hold settling error was 5.3 uV at 0.6 us.
     - Three compensation units instead of five, GBW 8.7 MHz: 0.014 uV.
   * - integrator
     - The first loop-gain method injected at vcm and read the common-mode gain too.
     - Tian's probe on the relocated C_int.
   * - sampler layout
     - The first drawn array coupled Coff1's and Coff2's bottom plates to C_S's top plate by
       0.058 and 0.029 fF. The north header of the C_S straps ran along the dummy row's centre,
       under the Coff row's plate links.
     - The header runs 3 um further south, and the extraction reads no coupling between them.
   * - sampler layout
     - C_BE's resistor extracted as 111 kohm against 98 kohm in the schematic. The schematic
       named the generic high-po model, whose sheet resistance at 0.35 um differs from that of
       the 0.35 um model that Magic assigns to the drawn strip.
     - The schematic names the 0.35 um model, so both simulate 111 kohm (tau 57 ns, settled
       within 0.8 us).
   * - sequencer
     - read_slang refused a flop with both asynchronous set and clear for the frame type.
     - Two copies, one cleared and one set by the hold, selected by a clk-domain flop.
   * - sequencer bench
     - The first bench could not see whether the event register stays in reset for one
       clock after rst_int falls.
     - A case with a cmp bounce inside that clock.

Crossings of the ranges
-----------------------

Each block's shortest bench is run at the crossings of the specification's ranges: startup for
the bias, ota for the integrator, and top for the PNP core, sampler and comparator, which have
no shorter bench (`make crossings`, through benches/crossings/tsense_crossings.toml). The table
comes from `signoff sim` runs of these benches without mismatch: top on commit c8e6657, with the
PNP core and the sampling network extracted, and startup and ota on commit d9ae607, whose bias
and integrator are the same. ss_cold_high_vdd and ff_cold_rc_high are
also corners of the sign-off configuration, with their own rows phase_period_high_vdd and
phase_period_ff_cold. Every run meets every row that the specification sets at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 10 10 10

   * - Crossing
     - Ratio error
     - Longest phase period
     - Shortest T1
     - Emitter error
     - OTA gain
     - Phase margin
     - Start-up
   * - ss, 1.62 V, 0 C, R and C high (ss_cold)
     - -0.042 %
     - 16.65 us
     - 7.78 us
     - 32 uV
     - 79.0 dB
     - 85.1 deg
     - 1.2 us
   * - ss, 1.98 V, 0 C, R and C high (ss_cold_high_vdd)
     - -0.043 %
     - 19.18 us
     - 9.37 us
     - 18 uV
     - 78.6 dB
     - 85.1 deg
     - 0.1 us
   * - ff, 1.98 V, 0 C, R and C high (ff_cold_rc_high)
     - -0.046 %
     - 19.57 us
     - 9.58 us
     - 16 uV
     - 78.1 dB
     - 85.5 deg
     - 0 us
   * - ff, 1.62 V, 70 C, R and C low (ff_hot_low_vdd)
     - 0.013 %
     - 8.85 us
     - 3.86 us
     - 54 uV
     - 78.6 dB
     - 71.6 deg
     - 0.4 us
   * - ss, 1.62 V, 0 C, R and C low (ss_cold_rc_low)
     - -0.022 %
     - 9.97 us
     - 4.63 us
     - 34 uV
     - 79.0 dB
     - 74.7 deg
     - 1.0 us
   * - ff, 1.98 V, 70 C, R and C high (ff_hot_rc_high)
     - -0.027 %
     - 16.89 us
     - 7.82 us
     - 38 uV
     - 76.8 dB
     - 82.7 deg
     - 0.1 us

The emitter error is the largest error of e1 or e2 against its DC value at the end of a
sampling window in which a capacitor is connected to it. The shortest T1, 3.86 us at ff,
1.62 V, 70 C, stays above the 3.2 us of the plan's budget, and its emitter error of 54 uV is the
largest of the crossings, but it enters the ratio only through the + - - + sum and the ratio
there is 0.013 %. The phase periods grow with the offset charge from the supply and with the
fall of the PTAT unit current at 0 C and high R. The longest, 19.57 us at ff, 1.98 V, 0 C with
R and C high, leaves 2.1 % to the 20 us limit, and the chop cycle there lasts 212.6 us. The
unit current is 0.801 uA there against 0.814 uA at ss, 1.98 V, 0 C, because fast transistors
come with narrow poly and the PTAT resistor is then slightly narrower (Design failures, bias).

Ratio at the typical corner
---------------------------

The row ratio_typical (0.1 %) is met since attempt 5. Each attempt below is a whole-circuit run
of the top bench at tt (`signoff sim signoff/tsense.toml top --corner tt`), attempts 1 to 5 with
the PNP core's schematic, a 290 us run and a pulse clock, attempt 6 with the extracted core and
the harness that stops after the measured cycle.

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
   * - 5
     - As 3, with the comparator on a local NMOS gate instead of vbn.
     - -0.022 %
     - 7.3 min
   * - 6
     - As 5, with the PNP core extracted and the shared harness (sine clock, early stop).
       The same deck read -0.134 % without the comparator change.
     - -0.013 %
     - 8.0 min

Attempt 3 reads -0.122 % on this machine, and -0.127 % with reltol 1e-5 and a 10 ns step
limit. Attempt 5 reads -0.020 % with reltol 1e-5 and a 10 ns step limit (14 CPU minutes), so
its figure has converged to within 0.002 %.

Where the charge sat
   From attempt 2 on, the holds of the three groups agree within 1 ns and the half-periods
   repeat exactly from group to group, so the error is charge and not timing. To find it, the
   deck of attempt 3 was rerun in plain ngspice with sum, vcm, vbp, vbn and both plates of every
   capacitor saved, and each capacitor's voltage was read 30 ns before its top plate breaks and
   compared with the same instant of the offset group. C_BE in the V_BE group is within 3 uV of
   V_BE, and Coff1, Coff2 and sum are within 6 uV of the offset group. C_S in the delta-V_BE
   group is 53 uV short of delta-V_BE on average over the four sub-cycles (-0.097 %), and all of
   it is on e1: 77 uV above its DC value where C_S samples e1 in the "-" sub-cycles, and 49 uV
   below it where C_S leaves sum in the first "+" sub-cycle. The rest (about -0.03 %) is in T1:
   the T1 that follows a "+" delta-V_BE sub-cycle is 2.7 ns shorter than in the other groups,
   from the same e1 error at the end of the hold before it.

Why e1
   e1 is the slow node behind C_S. Q1 runs at 1 uA, so r_e is 26 kohm and e1 answers anything
   that moves C_S's top plate with r_e (C_S + C_e1), about 0.27 us, while the plates break 1.04
   to 1.11 us after the event. In the other groups C_S sits on e2 (3.2 kohm, about 35 ns) and
   follows without error. At every event the comparator's second stage swings rail to rail, and
   through the drain overlap of its two vbn sinks it pulled the shared vbn down by 4 mV for
   about 0.1 us. The vcm buffer, whose tail hangs on vbn, answered with a 0.6 mV dip and a ring
   of about 1 us, still 0.25 mV off at the break, and e1 followed vcm through C_S. The hold
   shortens as the supply falls and as the temperature rises (its ramp current is PTAT and its
   trip point follows the supply), which gave the error's trend: -0.172 % at 1.62 V and
   -0.059 % at 1.98 V, -0.08 % at 0 C and -0.21 % at 70 C.

Converter deck
   benches/converter.sp runs the converter without the PNP core, fed from bench emitters
   through the r_e of Q1 (26 kohm) and Q2 (3.25 kohm), with vbe, dvbe, re1 and re2 as
   parameters and the top bench's figure script. On the circuit of attempt 3 it reads -0.084 %
   at 0.698 V and 54.4 mV, and +0.006 % with e1 driven through 3.25 kohm like e2: the same
   circuit with a stiff e1 has no ratio error. On attempt 5 it reads -0.017 %.

The fix
   Attempt 5 moves the comparator to a gate of its own (Comparator bias, above). vbn now stays
   within 0.1 mV at the events, vcm moves by less than 50 uV during the holds, and e1 is within
   9 uV of its DC value where C_S samples it.

What is left
   At the two "+" events of the delta-V_BE group the ramp lag (about 0.9 mV) leaves sum when
   I_int stops, e1 follows sum through C_S and is still 41 uV low when C_S leaves sum, so C_S's
   share of the event term arrives 4.6 % short. The next T1 reads it: 2.7 ns shorter in the
   next delta-V_BE sub-cycle and 2.9 ns longer in the first sub-cycle of the offset group.
   With the 9 uV at the sampling instants this leaves about -0.02 %. Every other capacitor on
   sum at an event settles through a fast bottom path: C_BE through 100 kohm (50 ns), the Coff
   plates through their current limits at the rails, and C_S on e2. In normal frames the same
   capacitors and switch junctions hang on sum at every event of every group.

Attempt 5 at the other corners and crossings (top bench, schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Ratio error
     - Attempt 3
     - Longest sub-cycle
   * - tt, 1.8 V, 27 C
     - -0.022 %
     - -0.122 %
     - 13.55 us
   * - tt, 1.62 V
     - -0.025 %
     - -0.172 %
     - 12.61 us
   * - tt, 1.98 V
     - -0.005 %
     - -0.059 %
     - 14.48 us
   * - tt, 0 C
     - -0.013 %
     - about -0.08 %
     - 14.27 us
   * - tt, 70 C
     - -0.027 %
     - about -0.21 %
     - 12.67 us
   * - ss_cold (ss, 1.62 V, 0 C)
     - -0.024 %
     - 0.078 %
     - 16.34 us
   * - ss, 1.98 V, 0 C
     - -0.020 %
     - -0.015 %
     - 18.80 us
   * - ff_hot (ff, 1.98 V, 70 C)
     - -0.010 %
     - +0.246 %
     - 10.63 us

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

With the park on sum the offset bench read -51.5 uV at tt without mismatch (PNP core on its
schematic, `signoff sim signoff/tsense.toml offset --corner tt --samples 0`), and 3 to 62 uV over
three mismatch samples at each of tt, ss_cold and ff_hot (`signoff sim ... --samples 3`, core
extracted, comparator still on vbn). With the comparator on its local bias
and the core extracted it reads -13.1 uV at tt without mismatch. In the sign-off run the 8
samples read 4.9 to 71.3 uV at tt, 0.9 to 86.7 uV at ss_cold and 0.9 to 47.7 uV at ff_hot. The
fourth sample is the worst at all three corners (-71.3, -86.7 and -47.7 uV), so the margin to
100 uV is set by one mismatch draw.

The cause is the OTA's offset V_os together with unequal integration currents. A plate that
joins the summing node from vcm takes C V_os, and this charge keeps its sign when the chop
reverses the ramp, so over + - - + it adds 2 C V_os (1/I+ - 1/I-) to a group and cancels only
if the source and the sink match. The zero group transfers C_S in all four sub-cycles and the
parked offset group in two, so V_res carries a part of V_os (I- - I+)/I. Sample 4 combines
V_os = -2.97, -3.05 and -2.86 mV with a sink 6.4, 8.8 and 3.5 % stronger than the source (tt,
ss_cold, ff_hot; V_os from an op of the block deck with the reset switch closed, the currents
from the model bench with its timing analyses forced on, on a scratch copy of commit c05e5f5).
Its products (-190, -268 and -100 uV) order the three corners as the residuals do, and two
other samples lie on the same side of the value without mismatch as their products: ss_cold sample 1 (-3.12 mV, source 2.6 % stronger)
reads +4.0 uV and sample 3 (+1.61 mV, sink 0.8 % stronger) -9.8 uV, against about -10 uV
without mismatch. Two pairs of runs on scratch copies without mismatch showed it directly
(`signoff sim signoff/tsense.toml offset --corner tt --samples 0`, reference filter in). The
sink made 9.5 % wider, then 8.6 % narrower, moved V_res from -16.0 to -23.4 and -13.0 uV with
the nominal V_os of -0.09 mV. With XM1 made 8 % wider as well (V_os of about 3 mV), the same two
read +49.0 and -164.0 uV: the change flips with the sign of the current difference and scales
with its size (72 against 151 uV for 6 against 13 %). The samples of that circuit are other
draws than those above, because the reference filter's 12 transistors come first in the netlist
and take their own draws. In the sign-off run of commit 55a78b4 the 8 samples read 1.8 to
41.8 uV at tt, 6.6 to 40.0 uV at ss_cold and 0.5 to 61.0 uV at ff_hot.

Integration currents from one source
   The sink is now a mirror of the source, so the two differ by one mirror ratio and no longer
   by a PMOS stack against an NMOS stack. The source (six pfet_01v8 4.3/2 on vbp under a vbpc
   cascode, 0.176 uA at tt) feeds sum while isrc is high and the mirror's input otherwise. Each
   side of the mirror is three nfet_01v8 1/20 in series (V_ov about 0.3 V) under an lvt nfet 4/1
   on the common gate, which holds both long stacks at the same drain voltage: a plain mirror
   drifted 0.12 % for 0.1 V between its drains, and this one 0.005 %. The mirror's output feeds
   sum while isnk is high and the dummy node otherwise. A keeper, an exact copy of the source,
   feeds the mirror's input while the source is on sum, so the mirror stays biased. The
   mirror's time constant is 0.60 to 0.64 us at every corner, longer than a hold, and what it
   has not relearned by the first sink run of a group is the same in every group. The zero
   group's residual lies in its third and fourth sub-cycles, which each follow a half of the same
   direction, so the mirror has held the source for at least 5 us there.

   Matching and settling trade against each other at a fixed product: over 60 simulated pairs
   at tt, 2, 3 and 4 long devices a side gave a sigma of 0.64, 0.50 and 0.38 % with a time
   constant of 339, 611 and 902 ns. Three were kept. The kit's Vt matching constant is
   3.36 mV um for nfet_01v8 against 5.86 for pfet_01v8, which is why the mirror is NMOS.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Source against sink (source/sink - 1), 16 samples, model bench
        - tt
        - ss_cold
        - ff_hot
      * - PMOS and NMOS stacks, sigma
        - 4.56 %
        - 4.99 %
        - 3.98 %
      * - PMOS and NMOS stacks, range
        - -9.73 to +10.17 %
        - -12.21 to +9.62 %
        - -6.58 to +10.69 %
      * - Mirrored sink, sigma
        - 0.62 %
        - 0.69 %
        - 0.53 %
      * - Mirrored sink, range
        - -1.47 to +1.12 %
        - -1.63 to +1.26 %
        - -1.29 to +0.95 %
      * - Mirrored sink, without mismatch
        - +0.009 %
        - +0.009 %
        - +0.011 %

   The scratch test of the section above, with about 3 mV of OTA offset planted (XM1 8 % wider)
   and the source 9.5 % wider or 8.6 % narrower (the reference of the new circuit, so the keeper
   was 9 % off as well), read -21.9 and -16.8 uV against -23.1 uV without the plants (offset
   bench at tt without mismatch, whole-cycle definition), where the stacks had read +49 and
   -164 uV. The product of V_os and the current difference no longer survives chopping. The
   OTA rows did not move (78.8 dB and 79.6 deg at tt, 76.8 dB and 71.6 deg at ff_hot), the
   keeper adds 0.2 uA, and vbn now reaches the integrator only as its wire load.

   In the sign-off run of commit 68eac6d (`.ci/run` on a clean clone, PNP core extracted, the
   sub-cycle definition below) the 8 samples read 3.4 to 15.6 uV at tt, 2.4 to 13.3 uV at
   ss_cold and 5.7 to 15.1 uV at ff_hot, all of the same sign, against 61 uV before. The
   model's chop period now lies 0.04 to 0.08 % above the whole circuit's, against 0.016 % at
   most before, because the model takes the sink as the source's mirror ratio at the block
   deck's drain voltage; model_agreement allows 0.5 %.

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Failure while the mirror was built and cause
        - Fix
      * - The first keeper, three devices in series under a cascode, ran 27 % above the
          source (224 against 176.5 nA), because a stack of three runs above a stack of six of
          the same width to length. The first sink run of each group then carried 0.46 % more
          charge than the second.
        - The keeper is an exact copy of the source. It reads within 0.05 % of it at tt,
          ss_cold and ff_hot, and the first sink run differs from the second by 0.04 %.

Shorter test frame
   The figure first came from a whole chop cycle: V_res = delta-V_BE (T_zero - T_off)/(T_dBE -
   T_zero), with the zero and delta-V_BE groups of the first frame and the offset group of the
   second, so each run went through four groups after release. The offset group and the zero
   group differ only in their last two sub-cycles, where the offset group keeps C_S parked on sum
   and the zero group transfers it. The run now stops after the zero group and compares
   sub-cycles 3 and 4 of the first offset group after release (which starts at the release
   rather than on an event) with those of the zero group. The excess is referred to C_S through
   the integrator's own ramps: a DC input V on C_S adds C_S V (2/I+ + 2/I-) to a group, and
   I = C_int times the slope of vint, fitted in T1 from 1.5 us after ph_d to 0.1 us before the
   next event, so V_res = (T_zero,34 - T_off,34) (C_int/C_S) / (2/s+ + 2/s-), with C_int/C_S
   from the unit counts (16/40). The first fit began 0.4 us after ph_d, where vint still
   settles from the plates' steps, and the two ramps of a run differed by more than the 1 % that
   the figure script accepts. The fit now begins 1.5 us after ph_d, where they agree within
   0.02 % at tt.

   The three runs below went through the whole chop cycle with vint saved, on a scratch copy,
   and give both figures from the same waves (`signoff sim signoff/tsense.toml offset`, PNP core
   extracted, the other blocks on their schematics, before the change of the integration
   currents).

   .. list-table::
      :header-rows: 1
      :widths: 34 22 22 22

      * - Figure
        - tt, no mismatch
        - ff_hot, sample 1
        - ff_hot, sample 2
      * - Whole cycle, previous definition
        - -13.5 uV
        - -60.1 uV
        - -29.1 uV
      * - Sub-cycles 3 and 4
        - -7.0 uV
        - -49.6 uV
        - -18.5 uV
      * - Sub-cycles 3 and 4, with the second frame's offset group instead of the first
        - -7.1 uV
        - -51.6 uV
        - -16.7 uV

   The two definitions differ by a constant 6.5 to 10.6 uV, which is the first two sub-cycles.
   The previous definition took T_off from an offset group that follows a delta-V_BE group, and
   e1's settling after that group lengthens the offset group's first T1 by about 2.9 ns (Ratio at
   the typical corner, What is left). The zero group follows the offset group and lacks it, so
   the previous figure carried about -8 uV of group order, which is part of the ratio and not of
   the chopped offset. Over sub-cycles 3 and 4 the first offset group after release and the
   second frame's agree within 0.03 ns at tt and 0.3 ns at ff_hot (2 uV), so the start-up does
   not reach them. The same run at tt without mismatch on the shortened deck read -7.0031 uV,
   as the whole-cycle wave did, in 9.3 CPU minutes.

Error model
-----------

The model (model/tsense_model.py) computes every half-period of a frame from the charge that it
integrates and the current that integrates it, with the delays around each event:

   half = t_restart + (Q - s overshoot + C_h l) / I + t_cross

   overshoot = I (t_cross + t_stop) + C_h l

Here s is +1 when the ramp keeps its direction and -1 when it turns (twice in every group),
t_cross = 1/(2 pi f_u) + t_comparator + t_logic is the time from the integrated charge reaching
the threshold to the ph edge, t_stop and t_restart are the times from the ph edge to I_int
stopping and flowing again, C_h is the capacitance on the summing node during the half, and
l = I/(2 pi f_u C_int) is the summing node's lag during a ramp. A constant delay then cancels
while the ramp keeps its direction and adds twice at each reversal, and the lag adds
4 C_T2 l / I to every group, as in the plan. The group times give X, then mu = alpha X / (1 +
alpha X), T = A mu + B, and the trim subtracts the reading's error at 35 C. A, B and alpha
(model/constants.json) were fitted once by model/fit_constants.py to the run at tt without
mismatch (`make model_fit`): alpha 0.56227, A 679.864 C, B -290.763 C, which leave 0.0055 C of
error over 0 to 70 C at that run.

One deck (model/blocks.sp) holds one instance of each block, so that every parameter of a
sample comes from one mismatch draw, and the model bench (model/model_bench.py) runs it in
signoff's run folder with the run's header and netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Analysis
   * - V_BE, delta-V_BE
     - dc temp 0 to 70 C in 10 C steps, bias and PNP core (extracted); a fourth-order
       polynomial through the points, which misses none by more than 2 uV
   * - I_int, source and sink
     - op, with the summing node tied to vcm through an ammeter and the reset switch open
   * - C_S, C_BE
     - .ac from e2 with the sampler held in its "+" offset state (C_S and C_BE on e2), then in
       its "-" V_BE state (C_BE on vss); Coff1, Coff2 and C_int from C_S's unit
   * - f_u, summing node capacitance
     - .ac of the integrator, closed at DC through 1 Gohm: |A| f from 50 to 200 kHz, and the
       current that the node takes besides C_int from 1 to 5 MHz
   * - charge of each half, t_stop, t_restart
     - tran: the sampler walks through an offset group, 3 us an event, with the summing node
       held at vcm by a copy of it; the charge of each half is read from the ammeter, and the
       bench fails if a window still takes charge at its end
   * - comparator delays, OTA offset and lag
     - tran: the integrator ramps through vcm into the comparator, once in "+" and once in "-"
   * - OTA noise
     - .noise at vint, referred to the OTA input, run last and on the sparse solver, since KLU
       gives no .noise result

Seeded runs read the PNP, the currents and the capacitors alone (about 12 s each). The timing
parameters are the same in every group, so they cancel in X, as the model's tests show, and
the temperature error does not need them. Runs without a seed add the timing analyses and the
whole circuit, for the chop-cycle period on transistors (about 1.7 and 5.5 CPU minutes).

The model reads the ratio from the DC emitter voltages, so it does not contain the emitter
settling that leaves the whole circuit's ratio 0.007 to 0.04 % below the DC value (Ratio at the
typical corner). Nor does it contain the noise of I_int and of the comparator.

Agreement and temperature error
   Figures from the sign-off run of `.ci/run` on a clean clone of commit 55a78b4 (PNP core
   extracted, other blocks on their schematics; the model's figures are model figures, the
   chop period on transistors is the whole circuit's). The earlier run of commit b5b5a55, before
   the filter on the vcm reference, read 0.030 to 0.040 % for model_agreement and 0.009 to
   0.543 C for temperature_error. The filter's transistors take their own mismatch draws, so the
   samples are other draws than before.

   .. list-table::
      :header-rows: 1
      :widths: 30 17 17 17 19

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - ss_cold_high_vdd
      * - Chop cycle, model
        - 141.414 us
        - 173.289 us
        - 108.174 us
        - 202.612 us
      * - Chop cycle, transistors
        - 141.410 us
        - 173.289 us
        - 108.156 us
        - 202.612 us
      * - model_agreement
        - 0.003 %
        - 0.0003 %
        - 0.016 %
        - 0.0003 %
      * - temperature_error, 16 samples
        - 0.006 to 0.483 C
        - 0.012 to 0.417 C
        - 0.008 to 0.563 C
        -
      * - temperature_error, no mismatch
        - 0.0055 C
        - 0.087 C
        - 0.103 C
        - 0.088 C
      * - temperature_error_body, no mismatch
        - 0.0022 C
        - 0.028 C
        - 0.024 C
        - 0.028 C

   The agreement improved from about 0.035 % when the reference was filtered, because vcm no
   longer wanders with the bias core's response to the event kicks, which the model's
   parameters, taken from static and short readings, do not contain.

   The worst sample error comes from delta-V_BE. Its spread over the samples (sigma 0.57 mV at
   every corner) is an offset in millivolts and not a share of delta-V_BE: the worst sample at
   tt reads +1.03 mV at 0 C and +0.99 mV at 70 C against the run without mismatch. The trim at
   35 C removes the offset that this gives at 35 C and leaves a slope error at both ends of the
   range (0.18 C for 0.57 mV in the model at tt, against 0.037 C for a 1 % share). On the whole circuit at tt (top bench at 0,
   35 and 70 C, `signoff sim signoff/tsense.toml top --corner tt --at temp=0,35,70`, core
   extracted) the constants read -0.038, 34.967 and 69.972 C before trim, and within 0.005 C
   after it.

Long sweep
   `make model_sweep` simulates the PNP voltages every 1 C for the 16 samples of tt, ss_cold and
   ff_hot (48 seeded runs, about 80 s each, and the three runs without a seed). The worst errors
   are 0.461 C at tt, 0.544 C at ss_cold and 0.468 C at ff_hot, and the 47 samples that the
   sweep read in full differ from the 10 C steps by 0.004 C at most. ss_cold sample 2 stopped at
   first, because its points missed the fourth-order polynomial by 12.3 uV at 0 C (V_BE and
   delta-V_BE alike, so e2 alone; the size lies within reltol's tolerance on the emitter node,
   and the cause was not looked for further). A sweep that simulates every grid temperature now
   uses its points as they are, and the same simulation then reads 0.544 C (0.543 C with 10 C
   steps). doc/figures/temp_error.png is drawn from this sweep.

Resolution
   The model estimates the noise of a conversion (324 frames, 36 rotations of the unit sources,
   read by a 32 MHz counter) from .noise, because ngspice has no periodic noise analysis and its
   devices are silent in transient. The OTA's own input noise e reaches the summing node
   through the loop's pole with the half's capacitors on the node (C_h besides C_int), and a
   half h lasts, beyond its noiseless length,

      s_h [(C_int + C_h) e(c_h) - (C_int + C_(h-1)) e(c_(h-1)) + C_leave e(v_(h-1))] / I_h

   where c_h is the crossing that ends it and v_(h-1) the event after the hold that starts it.
   The first two terms are the comparator's threshold, which the integrator meets with charge
   (C_int + C_h) e. They cancel between halves that ramp the same way and add at each reversal,
   two in every + - - + group, and they carry the 10.75 pF that hangs on the node in T2. The last
   term is the charge that the plates take when they leave the node. A plate that joins from vcm
   takes C_join e later, which the chopping removes as it removes an offset (with unequal
   source and sink currents it leaves the residual offset of the section above). vcm's own
   noise u moves both ends of the comparator and of every plate that moves between vcm and the
   node, so its terms are C_h u at the crossings and (C_(h-1) - C_h) u at the event.
   tsense_model.event_weights() takes e and u at the 25 crossings and 24 events of a frame with
   their covariance from each density, from 1 kHz. kT/C of each transfer and the counter's
   quantisation at both ends of every group are added, and frames are taken as independent.

   The first estimate took the capacitors leaving the node at each event alone and the noise at
   vint only at the two group edges, and read 0.42 C rms for 32 frames at tt. The transient
   check below read twice its figure, because it missed the threshold terms at the reversals.
   It also blamed the OTA's 1/f noise. A breakdown of the .noise run by device showed that 90 %
   of the input-referred density from 10 kHz to 1 MHz (580 of 631 nV/rtHz at 100 kHz) was vcm's
   own noise, from the bias core through the vcm reference, which reaches the OTA's input as
   its own noise does. The bench now takes vcm's density from a second .noise run and
   subtracts it, so the resolution prints both parts.

   The conversion is now 324 frames, and the resolution row is met at every corner. The
   estimate below is from the sign-off run of commit c8e6657 (`.ci/run` on a clean clone, PNP
   core and sampling network extracted, the other blocks on their schematics, model figures),
   with the covariance integrated on the fine grid. Each part is alone, and the parts add as
   squares. The estimate leaves out the comparator's and I_int's own noise. The conversion was
   set 16 % above what the worst corner needed on the coarse integral, and the fine one leaves
   8 % at ff_hot. The sign-off run of commit 68eac6d, on the coarse integral with the sampling
   network on its schematic, read 0.078, 0.079, 0.084 and 0.079 C.

   .. list-table::
      :header-rows: 1
      :widths: 30 14 14 14 14 14

      * - Part
        - tt
        - ss_cold
        - ff_hot
        - ss_cold_high_vdd
        - ff_cold_rc_high
      * - Standard conversion, 324 frames
        - 0.080 C
        - 0.072 C
        - 0.092 C
        - 0.074 C
        - 0.073 C
      * - Short conversion, 126 frames
        - 0.128 C
        - 0.116 C
        - 0.147 C
        - 0.118 C
        - 0.117 C
      * - One frame
        - 1.44 C
        - 1.30 C
        - 1.65 C
        - 1.32 C
        - 1.32 C
      * - OTA's own noise, 324 frames
        - 0.061 C
        - 0.055 C
        - 0.069 C
        - 0.055 C
        - 0.055 C
      * - vcm's noise, 324 frames
        - 0.048 C
        - 0.045 C
        - 0.054 C
        - 0.047 C
        - 0.046 C
      * - Counter at 32 MHz, 324 frames
        - 0.019 C
        - 0.014 C
        - 0.028 C
        - 0.014 C
        - 0.013 C
      * - kT/C, 324 frames
        - 0.004 C
        - 0.003 C
        - 0.004 C
        - 0.003 C
        - 0.003 C
      * - Standard conversion time
        - 45.9 ms
        - 57.7 ms
        - 34.1 ms
        - 67.5 ms
        - 68.9 ms

   Before that, with 126 frames, the row was missed at every corner (0.120 to 0.150 C, commit
   001f6c1), and three attempts were made on the circuit:

   1. The vcm reference now has 12 nfet_01v8 gate capacitors (0.70 pF each at the reference's
      0.7 V, 8.4 pF in all) on its 0.5 Mohm, a corner near 38 kHz. The input-referred density at
      160 kHz fell from 610 to 176 nV/rtHz, and at tt the frame's estimate from 3.14 to 1.35 C.
      The reference settles with a time constant of about 4.5 us after en, which the first
      frame, discarded by the host, covers.
   2. The OTA's mirror load was lengthened, on a scratch copy. The phase margin at ff_hot fell
      to 45.6 and 54.6 degrees against 55, and the frame's estimate fell by 1 % only, because
      the part that counts lies above 1 MHz. Reverted.
   3. The conversion was lengthened from 32 to 126 frames. A narrower OTA bandwidth would cost
      the zero group's hold settling (about 120 uV of residual offset at 2 MHz at ff, 1.62 V,
      70 C), so the OTA keeps its bandwidth and the conversion grew to 324 frames instead.

Transient check of the estimate
   benches/noise_check.py (`make noise_check`, outside CI) runs the whole circuit at tt with a
   noise voltage between vcm and the OTA's input pair, built from 26 trrandom bands with fixed
   seeds and fitted to the .noise density from 1 kHz to 10 MHz (band powers within 8 % of the
   density in six bands from 1 kHz to 10 MHz), and measures the spread of X over the frames against a run
   with the source at zero. On the circuit before the reference filter, with its whole density
   injected, three seeds of four measured frames each read 3.57, 2.30 and 5.45 C per frame,
   3.99 C pooled (95 % interval 2.86 to 6.58 C), and 3.70 C (3.01 to 4.81 C) from the 36 group
   times. The first model estimate gave 2.00 C for the same density. The estimate above, with
   the injected density as the OTA's own noise (which it is, since the source sits between vcm
   and the input pair), gives 3.92 C. Each run took about 22 CPU minutes. The check was not
   repeated on the filtered reference, nor after the estimate's integral moved to a fine grid
   (Failures while the model was built), so the 3.92 C is a figure of the coarse integral.

   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Failure of the noise check and cause
        - Fix
      * - The run without noise stopped with "Timestep too small" at 8.64 and 11.52 us. Each
          trrandom source schedules its next change one minimum break early, and bands meant to
          change together on the 40 ns grid drifted 1e-20 s apart.
        - The bands' start delays are staggered by 40 ns/(bands + 1).
      * - Octave bands fitted 0.3 to 1 MHz up to 20 % low, where most of the held noise lies.
        - Half-octave steps, with the fit weighted by frequency times density.
      * - The source check read 1.02 in the 3 to 10 MHz band against 0.91 expected, because
          reading once per slot folded the staircase's roll-off below 12.5 MHz.
        - The record is read four times per slot.
      * - A 20 ns base step made every band change a breakpoint and slowed the run.
        - A 40 ns base step, which leaves out the band above about 10 MHz.

Model fault
   tests/faults/pnp_unit8_on_e1.patch draws unit 8's e2 switch onto the e1 rail, so Q1
   carries 2 uA and Q2 7 uA. With two samples at each corner (`signoff sim
   signoff/tsense.toml model --corner tt,ss_cold,ff_hot --samples 2` on a patched copy, layout
   redrawn and extracted) the model read 3.30 and 3.90 C at tt, 3.37 and 3.95 C at ss_cold and
   3.20 and 3.80 C at ff_hot, against 1.5 C. The sign-off runs catch it on all 48 samples.

Failures while the model was built
   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Failure and cause
        - Fix
      * - With the sampling network extracted the resolution read 0.095 C at ss_cold and ff_hot
          against 0.079 and 0.084 C on the schematic, and 0.072 C at ss_cold_high_vdd against
          0.079 C, although the .noise densities of both runs agree to every digit. Swapping the
          switch charges or the restart delays of the extracted run for the schematic's (the
          restart delays differ by 0.2 % at most) moved the OTA's part at ss_cold between 0.053
          and 0.084 C. The covariance
          integral sampled cos(2 pi f dt) on the .noise grid of ten points a decade, which
          aliases for separations of tens of us.
        - The density is interpolated onto a uniform grid at 0.2 / (longest separation), about
          1 kHz for a frame. The OTA's part at ss_cold then reads 0.0545 C for both runs and for
          every swap, and a grid four times finer changes it by less than 1e-6.
      * - Once the estimate moved to the fine grid, the noise check's test on reused waves failed
          by 1e-6. It compared the printed ratio to the model with the ratio of two printed
          figures, and each was rounded to six digits.
        - benches/noise_check.py prints its figures with nine digits, and the test keeps its
          assertion.
      * - The sampler walk read 0.06 to 1.04 pC for halves that carry 0.45 and 0.9 pC. Its
          events came every 1.25 us, but the plates move only after the hold (1.1 us at tt), so
          each charge fell into the next half's window.
        - Events every 2 us.
      * - model_agreement read 1.91 % at ss_cold_high_vdd, where the hold is 1.5 us and the
          slewed plates end 1.8 us after the event: the 2 us windows cut off part of every
          charge (T1 1.4 % and T2 4 % short). The other corners read 0.02 to 0.04 %.
        - Events every 3 us, and the bench fails when a window still takes charge at its end.
      * - The capacitors read 11.3 and 10.5 pF for 10.5 and 10.0 pF. The integrator's .ac
          stimulus was 1 A, and the loop's swing moved vcm, which the sampler's top plates
          follow.
        - A 1 nA stimulus.
      * - The first loop gain was that of a follower. The reset switch's control starts high for
          the transient, and .ac took its operating point there.
        - A series source holds the reset switch open through the readings.
      * - The PNP sweep took 17 s for 15 temperatures. In signoff's start-up file
          (ngbehavior=hsa) every point of a dc temp sweep starts again with gmin stepping, about
          1 s each.
        - 8 temperatures and a polynomial; the sweep target simulates every 1 C.
      * - The bench first took the whole circuit's stop-and-resume message ("simulation
          interrupted") for an error.
        - It no longer counts that message.
      * - The 1 C sweep stopped at ss_cold sample 2, whose points missed the polynomial by
          12.3 uV at 0 C.
        - A sweep that simulates every grid temperature uses its points without a fit.
      * - The first current readings read nothing: the supply level was kept in a vector of the
          operating-point plot, which the dc sweep that followed had replaced.
        - The level is kept in control variables, read from the supply source.
      * - The first walk read every charge with the wrong sign. A "+" dump takes charge out of
          the held summing node.
        - Each half's charge is signed against its ramp, and a charge against it fails.

Sequencer reset test and flow
-----------------------------

tests/seq/seq_reset.sv resets the sequencer at power-up and seven times more, in every group
and at the frame start, at clk offsets of 0 to 999.9 ns and cmp offsets of 0 to 5850 ns, with
every zero_test and oe combination, and checks every output bit at every clk and cmp edge
until three frames after each reset. flow/run_flow.py takes rtl/tsense_seq.sv through the stock
flow on sky130hd with the slow and fast Liberty and a 5 % derate, and times the routed block
one corner at a time with that corner's extraction rules. In the sign-off run of b5b5a55 the
worst setup slack is 797.9 ns (the 200 ns port budgets) and the worst hold slack 0.107 ns (the
removal check of reset_sync at the fast corner), with no routing violation.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Failure and cause
     - Fix
   * - The flow asked ABC for 1 GHz. The stock flow reads the first -period of the SDC as
       picoseconds.
     - ABC_CLOCK_PERIOD_IN_PS is set to 1000000.
   * - extract_parasitics wrote its totCap file into the folder it started in.
     - make and openroad run inside the flow's work folder.
   * - With rst_n low from time 0, Icarus saw no falling edge, and the outputs stayed unknown
       until the first clk edge.
     - The bench starts rst_n high and then lowers it.
   * - The per-case unknown counts did not add up to the total, because the time between
       cases counted in neither.
     - Each case counts from the end of the one before.
   * - Icarus 13 refused an unpacked array parameter for the cmp pattern.
     - The pattern is two case functions.

Rotation of the unit sources
----------------------------

With dem high the sequencer moves the unit source that feeds Q1 on by one at every frame, so any
nine consecutive frames use each of the nine units on Q1 once. dem passes two clk flops like oe,
one event flop (dem_frame) takes it at the frame start, and sel, now a register in the event
domain, loads its own rotation at the next event, which enters half 1. A hold forces unit 0.
The cocotb bench checks 21 rotated frames (every window of nine holds each unit once), dem
raised and lowered mid-frame and as a short pulse, and a watchdog restart, en low and rst_n
low inside a rotation, and fails any sel change off the half-1 event and any code other than one
unit on e1 (`make seq_bench`, 9 cases, 0 failures). The reset test resets with dem high and low,
some resets inside a rotation (`make seq_reset`, 13,423 checks, no unknown output). The stock flow
on the new RTL gives 797.9 ns of setup slack, 0.118 ns of hold slack and no routing violation
(`make seq_flow`). tests/faults/seq_dem_rotation.patch turns the rotation into a shift, which
leaves no unit on e1 after unit 8, and the bench reports 1560 failures.

The model reads e1 and e2 with each unit on e1 from model/units.sp, a transient that steps the
nine units through e1 for 2 us each, once at 0 C and once at 70 C, on the same mismatch draw as
the block deck (the bench fails if unit 0 reads more than 2 uV away from the block deck's sweep).
Each unit's shift from unit 0 is taken as linear in temperature between the two, and a
conversion's group times are the sums over one frame of each unit. Over the 16 samples at each
corner (`signoff sim signoff/tsense.toml model --corner tt,ss_cold,ff_hot --samples 16`, model of
commit 001f6c1, PNP core extracted, model figures):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, 16 samples
     - tt
     - ss_cold
     - ff_hot
   * - Spread of the unit currents (one sigma of a sample's nine)
     - 1.9 to 4.1 %
     - 1.9 to 4.1 %
     - 1.8 to 3.9 %
   * - temperature_error, dem low
     - 0.006 to 0.483 C
     - 0.012 to 0.416 C
     - 0.008 to 0.563 C
   * - temperature_error_dem, dem high
     - 0.006 to 0.253 C
     - 0.023 to 0.213 C
     - 0.016 to 0.341 C
   * - Error over 30 to 45 C, worst sample, dem low and high
     - 0.132 and 0.067 C
     - 0.106 and 0.066 C
     - 0.156 and 0.093 C
   * - Trim, sigma over the samples, dem low and high
     - 1.92 and 0.45 C
     - 1.93 and 0.46 C
     - 1.89 and 0.43 C

The rotation takes the unit currents' mismatch out of delta-V_BE, which cuts the spread of the
trim by four and the worst error after trim by about 40 %. What it leaves is the PNPs' own
mismatch and the spread of V_BE, which no rotation of the currents reaches.

Nine-cycle run
   `make dem` (benches/dem.sp, outside CI) runs the whole circuit at tt with dem high for nine
   measured chop cycles, so that cycles 1 to 9 put units 0 to 8 on e1, with mismatch samples 1
   and 2 side by side. It ran on commit b6fb998, before the reference filter (PNP core
   extracted, other blocks on their schematics, transistor figures), in 39 CPU minutes a sample.
   The model ran on the same circuit and the same draws (a scratch copy of that commit with the
   model of commit 55a78b4, `signoff sim signoff/tsense.toml model --corner tt --samples 2`;
   both read V_BE 0.698221 and 0.700663 V and delta-V_BE 54.081 and 55.458 mV).

   .. list-table::
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - Ratio X
        - Sample 1, transistors
        - Sample 1, model
        - Sample 2, transistors
        - Sample 2, model
      * - Unit 0 on e1 (cycle 1, and dem low)
        - 1.548817
        - 1.54916
        - 1.582033
        - 1.58234
      * - Mean of the nine cycles, and the rotation
        - 1.559915
        - 1.56023
        - 1.552047
        - 1.55235
      * - Spread of the nine cycles
        - 3.55 %
        -
        - 5.53 %
        -

   The model reads 0.02 % above the transistors in both modes and both samples, the emitter
   settling that the section Ratio at the typical corner describes. With unit 0 on e1 the two
   samples read 3.6 C apart before trim (108.6 C per unit of X at this ratio), and with the
   rotation 0.85 C apart. The bench's error column compares each cycle with the DC ratio of
   unit 0, which the rotation is meant to leave, so it shows the units' mismatch and not a
   fault.

Failures while the mode was built
   .. list-table::
      :header-rows: 1
      :widths: 50 50

      * - Failure and cause
        - Fix
      * - The first model scaled each unit's shift as PTAT, and its rotated error came out larger
          than the plain one (0.52 against 0.46 C in a tt sample). The sources' mismatch is a
          threshold offset in weak inversion, so V_T ln(I_k/I_0) stays nearly constant with
          temperature, and the PTAT scaling left a slope of 0.3 mV over the range.
        - The units are read at both ends of the range and interpolated.
      * - Reading the nine units with dc temp sweeps took 22 s a sample, because signoff's
          start-up file restarts every dc point with gmin stepping. The same steps inside the
          block deck's transient would have met the sampler's walk on e1 and e2.
        - A deck of its own, with a transient that steps the units (about 4 s).
      * - ngspice left "$unit" unexpanded in a redirected file name of a foreach loop.
        - Every unit appends to one file under an echoed label.
      * - The rotation first moved sel at the frame start. The hold keeps C_S on the emitters
          about 1 us after that event, and a new unit steps e1 by about 1.3 mV, so the offset
          group moved by up to 70 ns a frame (`make dem`, cycle 1 read +0.29 and -0.39 % against
          -0.017 and -0.062 % in the top bench with the same seeds).
        - sel moves at the event that enters half 1, when C_S and C_BE rest on e2 with their
          tops on vcm. The offset group then repeats within 2 to 3 ns.
      * - Nine sel flops reading the synchronised dem could split on a dem change at their edge
          and leave two units or none on e1.
        - One flop takes dem at the frame start, and sel reads it a half-period later.
      * - signoff sim refuses --samples 1.
        - `make dem` runs two samples side by side.
      * - With dem low the top bench's ratio at tt moved from 0.0068 to 0.0137 % (chop cycle and
          longest phase period unchanged). sel, now a register, is unknown for about 0.25 us of
          the supply ramp until the first clk edge resets the sequencer, as the other outputs
          were already. A copy of the old RTL read 0.0068 % with the new harness, and the new RTL
          with sel set at time 0 read 0.0068 % too.
        - None. The only RTL cure is an initial statement, which the flow would drop, and the
          ratio stays far inside its row (0.015 % in the sign-off run of commit 55a78b4).
      * - benches/converter.sp includes the harness but set no dem_frames, so it stopped on an
          undefined parameter.
        - It sets dem_frames to 0, as top and offset do.
