tsense datasheet
================

tsense is a body-temperature sensor for SKY130 at 1.8 V. It reads 0 to 70 C and, after one
trim at 35 C, stays within 1.5 C of the true temperature at every process corner and mismatch
sample of the error model, and within 0.19 C when it rotates its current sources (dem high). Two substrate PNPs give V_BE and delta-V_BE, a charge-balancing
oscillator turns an offset signal, V_BE and delta-V_BE into periods in turn, and your chip's
counter measures those periods on one pin. You compute the temperature from three counts with
the formula below, so the sensor needs no reference voltage, no ADC and no trimming inside the
macro.

The IP has two parts: the analog macro tsense (spice/tsense.spice, six blocks at transistor
level) and its phase sequencer tsense_seq (rtl/tsense_seq.sv), which you synthesise with your
logic. The PNP core (layout/tsense_pnp.py) and the sampling network (layout/tsense_sampler.py)
are drawn, each in common centroid, and the electrical tables below come from runs with both
extracted. The bias, timing cell, integrator and comparator are still schematics. The worked
example and the two plots come from earlier runs, named where they stand, with the sampling
network on its schematic.

.. image:: figures/tsense_pnp_layout.png
   :width: 70%
   :alt: The drawn PNP core, with Q1 and Q2 in a checkerboard inside a ring of dummies and the
         nine unit sources below

.. image:: figures/tsense_sampler_layout.png
   :width: 70%
   :alt: The drawn sampling network, with C_S and C_BE in one common centroid inside a ring of
         dummy units, the Coff row, the plate switches and the decode row

Pins
----

Your logic drives the sequencer's inputs and reads its two outputs. The other signals run
between the sequencer and the macro only.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - clk
     - input
     - 1 MHz supervisor clock
   * - rst_n
     - input
     - asynchronous reset, low active; its release is synchronised to clk
   * - en
     - input
     - starts the bias and, 32 clocks later, the converter; low stops both
   * - oe
     - input
     - enables tout and frame; taken at the start of each frame
   * - zero_test
     - input
     - selects the test frame (offset, zero, delta-V_BE) for production test
   * - dem
     - input
     - rotates the unit current source on Q1 one step a frame; taken at the start of each frame
   * - tout
     - output
     - toggles at the first comparator event of each group
   * - frame
     - output
     - high during the offset group of every frame after the first
   * - ph, chop, chop1, grp[1:0], park, sel[8:0], rst_int
     - sequencer to macro
     - phase controls of the sampler, integrator and PNP core
   * - cmp
     - macro to sequencer
     - comparator output, a short high pulse at each event, whose rising edge clocks the sequencer's event domain

Operation
---------

After you raise en, the sequencer holds the integrator in reset for 32 clocks while the bias
starts (within 1.2 us at every corner, bias schematic), and then the converter runs freely. A
frame has three groups in the order offset, V_BE and delta-V_BE. Each group has four chop
sub-cycles (+ - - +) of two half-periods each, and lasts 30 to 78 us, so a frame (one chop
cycle) takes 105 to 213 us over the corners (141.4 us at tt; whole circuit with the PNP core and
sampling network extracted, in the sign-off run of Electrical characteristics). The first frame
after the start is not timed: frame stays low through it.

To read a conversion, count your fast clock between tout edges. frame rises at the start of an
offset group, and the next three tout edges end the offset, V_BE and delta-V_BE groups. Add the
counts of each group over 324 frames (36 rotations of the unit sources) to get N_off, N_BE and
N_dBE. This standard conversion takes 45.9 ms at tt and 68.9 ms at the slowest corner (ff, 1.98
V, 0 C, R and C high; model, same run), and with a 32 MHz counter each sum needs 20 bits. A
short conversion of 126 frames takes 17.8 ms at tt and 26.8 ms at the slowest corner, with
18-bit sums (19 bits at the slowest corner), at 1.6 times the noise (Conversion modes). If you
lower oe, tout makes one last edge to close the delta-V_BE group that is running, and then
holds.

Raise dem to rotate the unit current sources of the PNP pair. Q1 is fed by one of nine equal
1 uA sources and Q2 by the other eight. With dem low, unit 0 always feeds Q1, and the 1:8 ratio
carries that unit's mismatch. With dem high, the unit on Q1 moves on by one at every frame
(0, 1, ..., 8, 0, ...), so any nine consecutive frames use each unit on Q1 exactly once and a
conversion of a multiple of nine frames, such as the 324 and 126 above, reads the mean ratio. The
sequencer takes dem at a frame start, like oe, and moves the unit at the next event, when the
sampling capacitor has left the emitters. A hold (en low, or the watchdog) returns Q1 to
unit 0. Start a conversion at a frame pulse and restart it if a frame pulse is missing, since
a hold inside the window would use some units more often than others.

The test frame (zero_test high) replaces the V_BE group by a zero group, in which the sampling
capacitor sees no input. Its periods give the converter's residual offset:
V_res = delta-V_BE (T_zero - T_off)/(T_dBE - T_zero).

Computing the temperature
-------------------------

From the three counts:

   X = (N_dBE - N_off) / (N_BE - N_off)

   mu = alpha X / (1 + alpha X)

   T = A mu + B - T_trim

with the constants of model/constants.json:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Constant
     - Value
     - Note
   * - alpha
     - 0.56227294
     - includes the capacitor ratio C_S/C_BE = 20
   * - A
     - 679.86383 C
     -
   * - B
     - -290.762699 C
     -
   * - T_trim
     - per unit
     - the reading at 35 C minus 35 C, found once at test and stored by your chip

The constants were fitted once to the model at tt without mismatch (model/fit_constants.py),
and hold unchanged for every corner and unit. The trim is the only value that you store per
unit, and it is a digital correction after the counter. Over the model's 48 mismatch samples at
tt, ss_cold and ff_hot in the sign-off run of Electrical characteristics, T_trim lies between
-3.6 and +3.9 C.

Worked example
~~~~~~~~~~~~~~

The whole circuit at tt (top bench at 0, 35 and 70 C, `signoff sim signoff/tsense.toml top
--corner tt --at temp=0,35,70`) gives these group times for one frame. The counts date from
commit 8b4c309, with the PNP core extracted and the sampling network on its schematic, and
were not rerun for the drawn network.
They are those of 32 frames at 32 MHz, a shorter sum than a conversion, which keeps the
numbers short.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - True
     - N_off
     - N_BE
     - N_dBE
     - X
     - T before trim
     - T after trim
   * - 0 C
     - 44,715
     - 54,225
     - 57,351
     - 1.32871
     - -0.038 C
     - -0.005 C
   * - 35 C
     - 40,374
     - 48,258
     - 53,271
     - 1.63584
     - 34.967 C
     - 35.000 C
   * - 70 C
     - 37,025
     - 43,589
     - 50,221
     - 2.01036
     - 69.972 C
     - 70.005 C

At 35 C, X = 12,897/7,884 = 1.63584 and mu = 0.47911, so T = 679.864 x 0.47911 - 290.763 =
34.967 C. This unit's T_trim is therefore -0.033 C, and every later reading is raised by 0.033 C.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - the offset charge comes from the supply, so periods grow with it
   * - Temperature
     - 0 to 70 C
     -
   * - clk
     - 1 MHz
     - a sine or square from your oscillator
   * - Counter clock
     - 32 MHz
     - a slower counter adds quantisation noise

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, R and C high), ff_hot (ff, 1.98 V,
70 C, R and C low), ss_cold_high_vdd (ss, 1.98 V, 0 C, R and C high) and ff_cold_rc_high (ff,
1.98 V, 0 C, R and C high). Transistor figures and model figures come from the sign-off run of
commit c8e6657 (`.ci/run` on a clean clone,
PNP core and sampling network extracted, the other blocks on their schematics with estimated
wire loads), the model
with the constants above. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 12 12 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_high_vdd
     - ff_cold_rc_high
     - Source
   * - Temperature error after trim, 0 to 70 C, worst of 16 samples, dem low
     - 1.5 C
     - 0.41 C
     - 0.45 C
     - 0.46 C
     -
     -
     - model
   * - The same, dem high
     - 1.5 C
     - 0.13 C
     - 0.17 C
     - 0.19 C
     -
     -
     - model
   * - Temperature error after trim, 30 to 45 C, no mismatch
     - 0.5 C
     - 0.002 C
     - 0.018 C
     - 0.014 C
     - 0.018 C
     - 0.008 C
     - model
   * - Resolution, standard conversion of 324 frames, estimate from .noise
     - 0.1 C rms
     - 0.080 C
     - 0.072 C
     - 0.092 C
     - 0.074 C
     - 0.073 C
     - model
   * - Resolution, short conversion of 126 frames
     -
     - 0.128 C
     - 0.116 C
     - 0.147 C
     - 0.118 C
     - 0.117 C
     - model
   * - Standard conversion time, counter width at 32 MHz
     -
     - 45.9 ms, 20 bits
     - 57.7 ms, 20 bits
     - 34.1 ms, 19 bits
     - 67.5 ms, 20 bits
     - 68.9 ms, 20 bits
     - model
   * - Chop cycle (one frame)
     -
     - 141.4 us
     - 178.0 us
     - 105.1 us
     - 208.2 us
     - 212.6 us
     - transistors
   * - Model against transistors, chop cycle
     - 0.5 %
     - 0.063 %
     - 0.063 %
     - 0.087 %
     - 0.049 %
     - 0.030 %
     - model and transistors
   * - Longest phase period
     - 20 us
     - 13.37 us
     - 16.65 us
     - 10.13 us
     - 19.18 us
     - 19.57 us
     - transistors
   * - Ratio X against the DC PNP voltages
     - 0.1 % (tt), 0.3 %
     - 0.021 %
     - 0.042 %
     - 0.0046 %
     - 0.043 %
     - 0.046 %
     - transistors
   * - Residual offset, worst of 8 samples
     - 100 uV
     - 17.2 uV
     - 16.3 uV
     - 20.0 uV
     -
     -
     - transistors
   * - Supply current, output enabled
     - 90 uA (tt)
     - 47.7 uA
     - 37.9 uA
     - 65.0 uA
     - 39.8 uA
     - 40.9 uA
     - transistors
   * - Bias start-up after the supply ramp
     - 20 us
     - 0.3 us
     - 1.2 us
     - 0.1 us
     - 0.1 us
     - 0 us
     - transistors (bias alone)

The resolution is set by the integrator OTA's own noise above 1 MHz and by vcm's noise, which
the comparator and the plates that move at each event take up. It falls as the square root of
the conversion's length. The estimate leaves out the comparator's and I_int's own noise, so the
standard conversion keeps 8 % of margin at the worst corner (ff_hot).

Conversion modes
~~~~~~~~~~~~~~~~

The standard conversion sums 324 frames and the short one 126, both whole rotations of the
unit sources, and either runs with dem low or high. Only the length sets time, energy and
noise, so energy x resolution^2 is the same for both. The figures are at tt, 1.8 V, from the
sign-off run of commit c8e6657: the supply current and chop cycle of the top bench
(transistors, PNP core and sampling network extracted) and the model's resolution estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Mode
     - Conversion
     - Energy
     - Resolution
     - Energy x resolution^2
   * - standard
     - 324 frames, 45.9 ms, 20-bit counter
     - 3.94 uJ
     - 0.080 C rms
     - 25 nJ K^2
   * - short
     - 126 frames, 17.8 ms, 18-bit counter
     - 1.53 uJ
     - 0.128 C rms
     - 25 nJ K^2

.. image:: figures/temp_error.png
   :width: 90%
   :alt: Temperature error after the trim at 35 C over 0 to 70 C, every corner with its
         mismatch samples, on the model

.. image:: figures/ratio_temperature.png
   :width: 90%
   :alt: Group times and the ratio X of the whole circuit at tt against temperature

The first plot is the model's error after trim at every 1 C with dem low (`make model_sweep`,
PNP voltages simulated every 1 C, 16 samples at each corner; thick lines without mismatch). The
second is the whole circuit on transistors at tt (run named in the worked example): the group
times on the left and, on the right, X from the periods against X from the DC PNP voltages,
with their difference in percent. Both plots were drawn from runs of commit d39c894, before the
filter on the vcm reference was added. The filter's transistors take their own mismatch draws
and move every later draw, so the samples of the plot are other draws than those of the table,
with errors of the same size. The plots were not redrawn.

Changes from the 5 V original
-----------------------------

tsense follows the interface of CMOS Bandgap References and Temperature Sensors and Their
Applications (G. Wang, PhD thesis, Delft University of Technology, 2005), section 6.2: the
three-signal technique, the modified charge-balancing oscillator with second-order chopping,
and the capacitive division of V_BE. The original ran from 5 V in a 0.7 um process. These
changes follow from SKY130 at 1.8 V and from the sensor's use.

Supply and headroom
   At 1.62 V a cascoded source, a PNP and a switch leave little room, so every stack was
   counted at ss_cold, the OTA is a two-stage Miller design with lvt inputs around a vcm near
   0.7 V, and the integrator swings only 0.3 V either side of vcm.

Offset charge from the supply
   As in the original, Coff1 and Coff2 take their charge from vdd. At 1.8 V the charge is
   smaller, so the half-periods are shorter for the same capacitors, and they grow with the
   supply. They also grow as the PTAT unit current falls at 0 C and high R, so the longest
   phase period falls at 1.98 V, 0 C with R and C high. Fast transistors come with narrow
   poly, which makes the PTAT resistor slightly narrower, so ff is the longest there.

MIM capacitors
   The capacitors are the kit's cap_mim_m3_1 in 0.25 pF units (C_S 40, C_BE 2, Coff1 2, Coff2
   1, C_int 16). V_BE is divided by the capacitor ratio C_S/C_BE = 20 rather than by rotating
   four sampling capacitors.

Hold before the plates move
   Each comparator event stops I_int, and the capacitors move only about 1.1 us later, once
   the summing node has settled from the ramp. Without the hold the OTA's lag (0.8 mV at tt)
   would be frozen into every capacitor that leaves the summing node.

Dynamic element matching as a mode
   The original rotated its current sources to cancel their mismatch. tsense does so when dem
   is high, one step a frame, and keeps unit 0 on Q1 when it is low. The rotation shares the
   frame with the chop cycle, so a conversion of the rotation takes a multiple of nine frames.

One-point digital trim
   The original trimmed V_BE by switching emitter area in a 6-bit network. tsense stores one
   number per unit, found at 35 C, and subtracts it after the counter, so the macro has no fuses
   and no trim network.

Host counter instead of an on-chip divider
   The original divided the oscillator's output on chip. tsense puts out the group edges, and
   your counter sums 324 frames.
