Design review
=============

The plan of tsense was read by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases through it and reported the faults that
they could show. A second review of the same kind followed, a third for the rotation of
the unit sources and the filter on the vcm reference, and a fourth before the remaining blocks
are drawn. The table keeps each failing case,
its severity, the fix and the test or run that covers it. Cases found later in simulation are
in the design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tout and frame were toggled by the 1 MHz domain after a synchroniser, so every group edge
       fell on the 1 us grid. With T_dBE - T_off near 8.6 us one frame carried up to 12 % error
       in X and a 6 mV step in V_res.
     - high
     - tout and frame are registers of the event domain, clocked by cmp.
     - top and offset benches time tout and frame at the pins; seq_bench case
       clock_phase_sweep checks every edge against a cmp edge over all clk phases.
   * - 2
     - Coff1 is precharged in T2 and dumped in the next T1. With one sign bit its plate did not
       move at the + to - and - to + changes, so six of the twelve T1 halves collapsed and the
       frame was 30 % short.
     - high
     - Coff1 takes its own sign bit chop1, set at each T1-to-T2 event to the next sub-cycle's
       chop.
     - seq_bench case frame_sequences checks the dump sign of every capacitor in all 24
       half-periods; the top bench prints every T1 of the frame.
   * - 3
     - After a reset the integrator sits at vcm + V_os and the comparator threshold at
       vcm + V_os,cmp. With one sign of the difference no event ever came and the watchdog
       restarted into the same state.
     - high
     - While rst_int is high the event register is held at sub-cycle 0, T1 and the sampler in
       its sampling state. Releasing rst_int dumps Coff1 (0.225 V on vint), and the event
       register leaves its hold one clock later.
     - seq_bench case startup_and_watchdog (cmp high and low during reset, forced restart).
   * - 4
     - The residual-offset figure could not see the chopper, because every group switched the
       same capacitors.
     - high
     - In the test frame C_S is parked during the offset group and switched, input plate fixed
       on e2, in the zero group. C_S times V_os then survives the subtraction and only the
       + - - + order removes it.
     - offset bench (residual_offset row, 8 samples at every corner).
   * - 5
     - The zero group sampled e1 after the parked C_S sat on vss, and 1 uA could not slew 10 pF
       by 0.68 V within T1.
     - high
     - The zero group runs on e2. C_S now also rests on e2 when it is idle or parked, so there
       is no 0.7 V step of C_S at any group change.
     - top bench prints the emitter error at the end of every sampling window.
   * - 6
     - T1 is shortest at low supply, about 2.7 us at ff, 1.62 V, 70 C.
     - medium
     - I_int 0.17 uA; R_on of the emitter switches below 5 kohm there.
     - crossing runs (`make crossings`, top on commit c8e6657, PNP core and sampler extracted):
       shortest T1 3.86 us at ff, 1.62 V, 70 C, with the ratio at 0.013 %; results in the design
       notes.
   * - 7
     - The group table and the budget disagreed on the capacitor units, a factor of 2 in X.
     - medium
     - One table in 0.25 pF units: C_S 40, C_BE 2, Coff1 2, Coff2 1, C_int 16.
     - the top bench reads the unit counts from the simulated netlist.
   * - 8
     - One frame cannot reach 0.1 C rms.
     - medium (stretch)
     - A conversion is 32 frames counted at 32 MHz.
     - the model's resolution row, a stretch row: 0.37 to 0.47 C rms estimated at the four
       corners, missed and listed in signoff/pending.
   * - 9
     - The CPU budget left out the planted faults and the whole-circuit runs in seeded model
       runs.
     - medium
     - Faults aim at short rows; seeded model runs carry no whole-circuit transient.
     - .ci/run prints its elapsed time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The integrator ramps at about 43 mV/us, and the OTA needs an input error of ramp/(2 pi
       GBW) to follow it. The error reverses with the ramp, as the dumps do, so chopping keeps
       it. C_S leaves the summing node with that error at the end of T2, so in the test frame
       T_zero - T_off carries it and V_res reads it. In the top bench at tt on the
       schematic (GBW 8.7 MHz) the summing node sits 0.81 mV from its static value during the
       ramps, eight times the 100 uV limit.
     - high
     - Every event first stops I_int (a hold of about 1.0 us after a T1-to-T2 event and 1.15 us
       after a T2-to-T1 event), and only then are the plates switched. The lag decays to
       0.014 uV within 0.6 us in the T2 load (integrator_ramp deck at tt, schematic). The hold is the same for every group, so it
       adds a constant to each half-period and cancels in T_x - T_off.
     - offset bench (residual_offset row). The hold alone did not suffice: the charge is fixed
       at the event, and the test frame needed the park on sum of case 10; the row is now met
       at every corner (sign-off run, PNP core extracted). integrator_ramp deck prints the
       settling error at the end of the hold.
   * - 2
     - Constants A, B and a refitted for every corner and sample would absorb slope errors that
       one trim cannot remove, so the accuracy row would pass while shipped parts fail.
     - high
     - The model, when it is built, fits A, B and a once on the typical run without mismatch and
       commits them as product constants. Every corner and sample uses them unchanged and
       adjusts only the single trim value at 35 C.
     - model/fit_constants.py, which wrote model/constants.json from the run at tt without
       mismatch; the temperature_error row (worst of 16 samples 0.46, 0.54 and 0.47 C at tt,
       ss_cold and ff_hot).
   * - 3
     - Dropping oe during frame 32 removed the edge that ends the last delta-V_BE period,
       because the frame start that ends it also samples oe low.
     - high
     - tout makes its closing toggle at the frame start where oe is first sampled low, then
       holds.
     - seq_bench case output_enable (one-frame and 32-frame conversions).

Review of the first transistor cut
----------------------------------

The first transistor cut was read as netlists, decks and figures, and its offset and top
benches were run at tt on the schematic. The revised plan and the next work were then read by
one reviewer who had no part in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The test frame parked C_S on vcm, so C_S was off sum at the offset group's events. The
       OTA lags the ramp by l (about 0.8 mV at tt) with the ramp's sign, and + - - + reverses
       the ramp, so a group's time carries (2 C1 + 2 C3 + C4 - C0) l / I_int. V_res read about
       1.5 l whatever the chopping did, 1147 uV at tt without mismatch.
     - high
     - C_S switches normally in the offset group's first two sub-cycles and is then parked,
       top plate on sum and bottom plate on e2, to the end of the group. Entering and leaving
       the park moves no bottom plate.
     - offset bench, residual_offset row at every corner with 8 samples; seq_bench compares
       park with the reference model at every clk and cmp edge, and the model's own test
       checks the parked halves of both frame types.
   * - 11
     - The ratio at tt missed 0.1 % by 0.019 %. T_BE - T_off is 7.6 us of a 47 us group, so
       0.1 % is 8 ns over eight halves, about 0.4 fC a sub-cycle on C_BE.
     - medium
     - The cause was the comparator's second stage, whose rail-to-rail swing at every event
       kicked the shared vbn, so the vcm buffer rang for about 1 us and e1, 26 kohm behind C_S,
       had not settled when the plates broke. The comparator now runs from a local NMOS gate
       drawn from vbp: 0.0068 % at tt with the extracted core in the sign-off run of
       .ci/run.
     - top bench, ratio_typical row in both configurations; the attempts are in the design
       notes.
   * - 12
     - With only tsense_pnp listed, signoff writes only the extracted core into cells.spice, so
       a figure script that counts C_S and C_BE in cells.spice alone finds no sampler.
     - high
     - The top bench counts the units over the whole simulated netlist (the deck as run and
       cells.spice) and requires exactly one tsense_sampler.
     - ratio_typical row of the drawn core's configuration; figure-script tests with the
       sampler in either file, in both and in neither.
   * - 13
     - CI signed off the configurations one after the other, and every whole-circuit run lasted
       290 us, so CI would take 45 to 60 minutes with the drawn core and the model.
     - high
     - The configurations run side by side. Each whole-circuit run stops 3 us after the frame
       fall that ends its measured chop cycle, and the bench clock is a sine, whose edges
       cost no breakpoints.
     - .ci/run prints its elapsed time and the CPU time of its steps: 23 minutes and 155 CPU
       minutes on 8 cores for 29 whole-circuit runs and the rest (commit 3a13d04); 31.2
       minutes and 199.4 CPU minutes with the error model's 4 whole-circuit and 96 seeded runs
       (commit b5b5a55), 26.8 and 179.9 for commit 57940f4; the spread reaches past the
       30-minute aim and is listed in signoff/pending.
   * - 14
     - The model's parameters had no OTA bandwidth, yet the event term moves every half-period
       by 0.4 to 0.6 % of the chop cycle at tt.
     - medium
     - GBW and the feedback factor from .ac in the model's deck, and the event term in the
       period equations.
     - model_agreement row: 0.030 to 0.040 % at the four corners.
   * - 15
     - A model fault of one unit source at 1.5 or 2 uA would not be caught, because near
       mu = 0.5 a delta-V_BE error is almost a pure offset that the trim at 35 C removes.
     - medium
     - A gross slip, such as one e2 unit steered to e1, checked with the model at every corner.
     - the fault tests/faults/pnp_unit8_on_e1.patch on the temperature_error row (unit 8 on
       e1, ratio 3.5): 3.2 to 4.0 C with two samples at each of the three corners.
   * - 16
     - The phase periods are longest at 1.98 V and 0 C, where the offset charge from the
       supply is largest, and no corner ran there. A review run read 18.82 us at ss, 1.98 V,
       0 C.
     - medium
     - The configuration adds the corner ss_cold_high_vdd (ss, 1.98 V, 0 C, R and C high) and
       the row phase_period_high_vdd. The other crossings run outside CI (make crossings).
     - phase_period_high_vdd row; crossing results in the design notes.

Review of the rotation and the reference filter
-----------------------------------------------

The rotation of the unit sources (dem) and the filter on the vcm reference, with the model's
new noise estimate and the 126-frame conversion, were reviewed in the same way before they were
signed off. The reviewer read the specification, the documents, the circuit and the new
sequencer and model, and ran short simulations on scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sel moved at the frame start, where C_S is still on e1 through the 1.15 us hold. With
       a unit spread of about 4 %, e1 steps by about 1.45 mV and C_S carries 14.5 fC into the
       next offset group: 0.37 % of X per frame, and a V_res error of about 0.36 mV in a test
       frame. Nine frames cancel it, single frames do not.
     - high
     - sel moves at the event that enters half 1, when C_S and C_BE rest on e2 with their tops
       on vcm, and e2 steps by 0.18 mV and settles in 34 ns.
     - seq_bench fails any sel change off the half-1 event; `make dem` reads the offset group
       within 2 to 3 ns over nine cycles (design notes, Rotation of the unit sources).
   * - 2
     - The nine-cycle bench compares each cycle with unit 0's DC ratio, which the rotation
       leaves by about 1.9 % of delta-V_BE in a sample, so its error column cannot show the
       matching.
     - low
     - The run is compared with the model's rotation for the same draw.
     - design notes, Nine-cycle run: 0.02 % between model and transistors in both modes.
   * - 3
     - The noise estimate under review dropped vcm's noise below 100 kHz and the crossings,
       where T2's 10.75 pF puts 2.7 times vcm's noise before the comparator. With them the
       conversion read 0.098 C at tt and 0.112 C at ff_hot.
     - medium
     - The estimate takes both noises at every crossing and event from 1 kHz, with their
       covariance.
     - tests/test_model.py (reversals, offsets, scaling); resolution row, printed at every
       corner.
   * - 4
     - The event estimate that followed weighed the OTA's own noise at an event by
       C_(h-1) - C_h, which cancels an offset in every half and contradicts the period model,
       where a plate joining from vcm takes C V_os. It also gave vcm a C_int term at the
       crossings, although the comparator's reference is vcm.
     - medium
     - C_leave for the OTA's noise at an event, and C_h without C_int for vcm's at a crossing.
     - tests/test_model.py checks that the OTA's offset takes the joining plates and cancels
       over a group with equal currents only, and that vcm's cancels in every half.
   * - 5
     - The gate capacitors of the filter are 0.70 pF each at the reference's 0.7 V, not
       0.8 pF, so 12 make 8.4 pF, a corner near 38 kHz and a time constant of 4.2 us.
     - low
     - The comment and the notes give 8.4 pF.
     - spice/tsense_bias.spice
   * - 6
     - A 126-frame conversion sums up to 298,000 counts at 32 MHz at ss_cold_high_vdd (19 bits)
       and takes 1.52 uJ at tt. A hold inside the host's window uses some units more often
       than others, and the host sees only a missing frame pulse.
     - low
     - The datasheet gives the counter width, the energy and the restart at a missing frame
       pulse.
     - doc/datasheet.rst, Operation

Review of the drawing work
--------------------------

The netlists, the drawn PNP core's script, the design notes and the plan for drawing the other
four blocks were reviewed for faults between the blocks once layout parasitics are real. The
review ran no simulation, and its figures are estimates from the netlists and the measured
cases of the design notes. Cases 17 and 19 set coupling budgets, which are sized with two
scratch runs recorded in the design notes (Coupling budgets). The sampling network meets them;
the blocks not yet drawn keep the row coupling_budgets in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Full-swing event nets (cmp, blank, isrc, isnk, their buffered copies, ph) couple onto
       vbn, vbpc and vbp. About 0.45 pF of drain overlap on vbn once moved the ratio from
       -0.022 to -0.119 %, so each fF from an event net to vbn is worth about 0.1 % of the
       ratio.
     - high
     - A coupling budget of 0.2 fF from any event net to vbn or vbpc and 1 fF to vbp, bias and
       vcm in a channel that event lines cross only at right angles, and a locally decoupled
       copy of vbn where a block switches beside it. tsense.spice keeps the loads between
       blocks until the top level is drawn.
     - The scratch top run at tt with 1 fF from cmp to vbn read -0.0181 % against -0.0004 %
       (design notes, Coupling budgets). The drawn sampling network's couplings onto vbn_l,
       vbp_l and vcm are listed in the design notes (Drawn sampling network), with no logic net
       on either bias line. The integrator, comparator and bias are not drawn yet
       (signoff/pending, coupling_budgets).
   * - 18
     - C_BE carries 325 fC a sub-cycle, so 0.1 % of the ratio is 0.33 fC. Coupling from C_BE's
       bottom-plate nets, unbalanced gate pairs and the latched group bits to sum-side nets acts
       as signal, and a split that moved the plate decode into the timing cell would leave
       those gate lines as unextracted wire loads.
     - high
     - tsense_timing holds only the input buffers, local bias, hold delay, latches, break steps,
       I_int enables and blanking. Every plate switch's decode and driver stays in
       tsense_sampler, to be drawn and extracted with the capacitors.
     - The split, with the top bench at tt before and after (design notes, Timing cell). With
       the network drawn, every extracted coupling above 0.05 fF onto the summing-side nets is
       listed (design notes, Drawn sampling network), and the ratio with the network extracted
       read -0.023, -0.054 and -0.022 % at tt, ss_cold and ss_cold_high_vdd (commit daf3576),
       -0.024 % at tt with the network alone extracted, and every row of signoff/tsense.toml
       runs with it extracted.
   * - 19
     - In the test frame the parked C_S keeps its top plate on sum in the offset group and on
       vcm in the zero group, so an imbalance in the coupling of the Coff bottom plates to C_S's
       top plate reaches sum in one group only: about 10 uV of residual offset per 0.1 fF at
       1.98 V.
     - high
     - Coff units outside the C_S and C_BE centroid behind a dummy row, with no C_S top-plate
       strap over a Coff bottom plate.
     - The scratch run with 0.5 fF from Coff1's bottom plate to C_S's top plate read -56.9 uV
       against -11.4 uV at ss_cold_high_vdd (design notes, Coupling budgets). The drawn network
       has no extracted coupling from either Coff bottom plate to C_S's top plate, and the
       offset bench at ss_cold_high_vdd with the network extracted read -13.3 uV (commit
       daf3576, no mismatch).
   * - 20
     - Four more configurations and five extracted blocks grow CI, whose whole-circuit runs
       took 13 to 17 CPU minutes each on a slower machine. Configurations started side by side
       oversubscribed the cores, and signoff timed runs out after 30 minutes.
     - high
     - .ci/run shares the cores among the configurations, the test frame stops after the zero
       group, the model's seeded runs sweep the PNP core in the small unit deck, and each run's
       time is printed.
     - .ci/run's elapsed, CPU and run times (README, signoff/pending).
   * - 21
     - Halving the OTA's bandwidth for noise would leave about 120 uV of hold settling at ff,
       1.62 V, 70 C and break the 20 us phase period, and would only move ff_hot's resolution
       from 0.150 to about 0.128 C.
     - medium
     - The OTA keeps its bandwidth. The standard conversion is 324 frames (36 rotations), and
       126 frames remain as a short mode.
     - The resolution row prints the frames, the conversion time and the counter width at
       every corner; the datasheet gives both modes.

Cases found in later runs
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Fast transistors narrow the 0.35 um PTAT resistor, so at ff, 1.98 V, 0 C, R high the
       phase period read 20.03 us.
     - medium
     - Four 1.41 um resistor units.
     - phase_period_ff_cold row at ff_cold_rc_high.
   * - 23
     - In both drawn cells the bottom tap row lay 0.10 um inside the psdm edge (psd.5a asks
       0.125 um), and in the PNP core lvtn ended 0.125 um past the two outer switch gates
       (lvtn.4b asks 0.18 um). signoff's KLayout deck runs neither rule.
     - high
     - Tap rows 0.125 um above the row's edge; lvtn 0.2 um past the outer gates.
     - `make marker_rules` in `make test` (clean in the clean-clone CI of commit c8e6657), and
       tests/test_marker_rules.py.
