mus2sdm datasheet
=================

mus2sdm is a second-order, single-bit, fully differential switched-capacitor
sigma-delta modulator for the voltage and temperature channel of a
battery-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It
samples at 256 kHz with an oversampling ratio of 256, so its band is 500 Hz,
and full scale is +/-0.9 V differential against a 0.9 V reference pair. The
first integrator's op-amp is switched: it is biased only from the end of
sampling to the end of integration, which saves about a third of its current.
A sinc3 decimator by 256 in SystemVerilog turns the bitstream into 25-bit words
at 1 kS/s and runs a zero-scale calibration on request.

The loop is v1(n+1) = v1(n) + a (x(n) - y(n)), v2(n+1) = v2(n) + c v1(n) - b y(n),
y = sign(v2), with a = 0.25, c = 0.5 and b = 0.25, so the noise transfer is
(1 - z^-1)^2. Every capacitor is built from one 250 fF cap_mim_m3_1 unit.

Performance
-----------

Every figure below comes from one CI run of ``signoff run
signoff/mus2sdm.toml`` on a clean clone (the CI run of commit 34027cf), with CHOP
low; the CHOP mode has its own section below. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, low). "Extracted" means that both integrators, their
op-amps and the comparator are simulated from the capacitance extraction of
their layout, with bias, clockgen and daclogic on their schematics. "Model" means the real-number model
(model/sdm_model.sv) in Icarus, with its parameters from block simulations
made by the same bench at the same corner and mismatch sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Source
     - Bench
   * - Peak SNDR in 500 Hz (97.7 Hz sine, 65,536 samples)
     - 78 dB min (84 stretch)
     - 90.62 dB (91.43 tt, 92.52 ss_cold)
     - ff_hot
     - model
     - model
   * - Input amplitude of the peak
     -
     - -3.0 dBFS (-3.0 tt, -3.5 ss_cold)
     - ff_hot
     - model
     - model
   * - Largest v1 and v2 at the peak, per side, against the end of each op-amp's gain table
     -
     - v1 0.353 of 0.675 V, v2 0.338 of 0.650 V
     - ss_cold
     - model
     - model
   * - Input-referred offset after calibration, 10 mismatch samples a corner
     - 50 uV max
     - 28.6 uV (24.6 tt, 13.7 ss_cold)
     - ff_hot sample 1
     - model
     - model_offset
   * - Input-referred offset before calibration, 30 samples
     - reported
     - 3.57 mV (0.35 mV least)
     - ff_hot sample 8
     - model
     - model_offset
   * - Calibrated offset drift, -20 to 85 C, 10 samples, judged with CHOP high
     - 1 uV/C max (stretch)
     - 8.82 uV/C, missed (4.26 uV/C least)
     - tt sample 10
     - model
     - model_drift
   * - Model against the first integrator's V1, 64 integrations at +0.4 FS
     - 5 mV max
     - 1.09 mV (0.45 tt, 0.72 ss_cold)
     - ff_hot
     - model and extracted
     - model_match
   * - Bitstream mean error at +0.25 FS, 256 cycles after 16
     - 0.02 max
     - 0.00036 (0.00012 tt, 0.00024 ff_hot)
     - ss_cold
     - extracted
     - top_dc
   * - VDDA current, averaged over the run
     - 110 uA max at tt
     - 56.7 uA (39.7 ss_cold, 82.4 ff_hot)
     - tt
     - extracted
     - top_dc
   * - First integrator settling to 0.1% from bias switch-on
     - 1 us max
     - 0.727 us (worst of the start near zero, the start from v1 at 0.34 V a side and the chopped steps)
     - ss_cold
     - extracted
     - integ1_settle
   * - OTA1 DC gain, loaded
     - 60 dB min
     - 78.8 dB
     - ff_hot
     - extracted
     - ota1_ac
   * - OTA1 open-loop gain with its outputs 0.36 V from VCM a side
     - 60 dB min (ours)
     - 74.7 dB (67.2 dB with the supply at 1.62 V)
     - ff_hot
     - extracted
     - ota1_ac
   * - OTA1 output range, where its gain falls to 60 dB, per side
     -
     - 0.474 V (0.401 V at 1.62 V)
     - ff_hot
     - extracted
     - ota1_ac
   * - Second integrator settling to 0.1% within its phase
     - 1 us max (ours)
     - 0.338 us
     - ss_cold
     - extracted
     - integ2_settle
   * - Comparator decision at 1 mV
     - 10 ns max (ours)
     - 2.14 ns
     - ss_cold
     - extracted
     - comparator
   * - OTA1 phase margin, loaded
     - 60 deg min
     - 77.7 deg
     - ss_cold
     - extracted
     - ota1_ac
   * - OTA2 phase margin, loaded
     - 60 deg min
     - 81.0 deg
     - ff_hot
     - extracted
     - ota2_ac
   * - Bias within 5% after the supply ramp (1, 10 and 100 us ramps)
     - 10 us max
     - 0.71 us
     - ss_cold
     - schematic
     - bias_startup
   * - OTA1 input noise, 1/f 4 to 500 Hz and thermal in band (.noise estimate)
     -
     - 8.1 uV and 8.2 uV
     - ff_hot
     - extracted
     - ota1_ac
   * - Decimator testbench: failures, words compared
     - 0 max, 64 min
     - 0, 102
     - tt
     - RTL and model
     - decim_bench
   * - Decimator outputs unknown after reset
     - 0 max
     - 0
     - tt
     - RTL
     - decim_reset
   * - Decimator flow: routing and antenna violations
     - 0 max
     - 0
     - slow and fast
     - sky130hd
     - decim_flow
   * - Decimator flow: worst setup and hold slack, 5% derate
     - 0 ns min
     - 1170.5 ns and 0.147 ns
     - slow and fast
     - sky130hd
     - decim_flow

The decimator is 2,481 sky130_fd_sc_hd cells (taps included) with 19,852
um2 of cell area on a 188.5 x 188.5 um die, timed at ss 100 C 1.60 V and ff
-40 C 1.95 V, the kit's Liberty corners nearest the specification's range.
Every row above is held by signoff; the drift row is a stretch row, printed and
not met. The transistor rows at every corner, and the rows of the project's
own, are in the README.

The model's op-amp noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The white
part is the .noise density over the closed-loop noise bandwidth, folded by the
sampling, and the 1/f part is a bank of first-order sections shaped to the
.noise spectrum between 4 and 500 Hz. kT/C noise is 4kT/C of every switched
capacitor at the corner's temperature.

CHOP mode
---------

With CHOP high the first integrator's chopper swaps OTA1's inputs and outputs
every cycle, so OTA1's offset and 1/f noise move to fs/2, where the sinc3
decimator has a null. Every figure below is from the clean-clone CI run of
34027cf (integ1 and ota1, integ2, ota2 and the comparator extracted; bias,
clockgen and daclogic on their schematics); the model's figures take their
parameters from the transistor decks at the same corner and mismatch sample,
and the CHOP-high decks run on Gear's rule (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Figure
     - CHOP low
     - CHOP high
     - Bench
   * - Peak SNDR in 500 Hz, model, tt / ss_cold / ff_hot
     - 91.43 / 92.52 / 90.62 dB
     - 89.77 / 90.87 / 88.25 dB (78 dB min, ours)
     - model
   * - First integrator's raw offset, transistors, nominal mismatch, tt / ss_cold / ff_hot
     - 0.097 / 0.109 / 0.106 mV
     - 0.137 / 0.049 / 0.202 mV
     - model_cal
   * - The same, 10 mismatch samples at each corner, largest
     - 3.42 / 3.15 / 3.57 mV
     - 0.56 / 0.44 / 0.71 mV
     - model_offset
   * - Input-referred offset after calibration, nominal mismatch, tt / ss_cold / ff_hot
     - 9.0 / 4.8 / 23.9 uV
     - 1.7 / 1.8 / 16.3 uV
     - model_cal
   * - The same, 10 mismatch samples at each corner, largest
     - 24.6 / 13.7 / 28.6 uV (50 uV max)
     - 16.9 / 7.2 / 20.3 uV
     - model_offset
   * - Calibrated drift from -20 to 85 C, 10 samples at tt
     - 0.22 to 1.42 uV/C (1.42 and 1.08 at samples 1 and 2, the other eight within 0.79)
     - 4.26 to 8.82 uV/C (1 uV/C stretch, missed)
     - model_drift_default, model_drift
   * - Share of v1 the first integrator loses each cycle, transistors, tt / ss_cold / ff_hot
     - about 0.01% (OTA1's finite gain)
     - 0.127 / 0.202 / 0.149%
     - model (integ1_steps_chop)
   * - Whole circuit at +0.25 FS, triangular mean of 64 cycles after 16, distance from 0.25
     - top_dc's 256 cycles: 0.00012 / 0.00036 / 0.00024
     - 0.00189 / 0.00000 / 0.00758 (0.02 max, ours), the chop phase moving 64 times in 64 cycles at each corner
     - top_dc, top_chop
   * - Model against V1 at the end of each of 64 integrations, tt
     - 0.45 mV (5 mV max)
     - 6.47 mV (5 mV max, ours), missed; the model gains about 0.1 mV a cycle on the transistors
     - model_match, model_match_chop

With CHOP high OTA1's offset no longer reaches the bitstream, and the raw
offset under mismatch falls about fivefold. What is left is the chopper's own
kick at each swap (doc/failures.rst, "A chopper that leaked v1"): it leaves a
residual offset of up to 0.71 mV that moves with temperature several times as
much as the default mode's calibrated residual, and a loss of 0.13 to 0.20% of
v1 a cycle, ten or more times what OTA1's finite gain costs, which costs the
modulator 1.7 to 2.4 dB of peak SNDR against the default mode rather than
gaining it. So the default mode is the better one for a calibrated channel
that must hold over temperature, and CHOP high gives the lower offset before
calibration. Calibrate in the mode you convert in.

The calibrated drift with CHOP low, which no row judges, is run by
``make drift_default`` (bench model_drift_default, tt, 10 mismatch samples,
the same netlists as the sign-off). At 34027cf it read 1.416, 1.079, 0.791,
0.219, 0.559, 0.739, 0.249, 0.370, 0.375 and 0.320 uV/C for samples 1 to 10
(signoff sim through the make target, on 8 cores, about 11 minutes).

Plots
-----

The plots are made by ``make plots`` (doc/plots/datasheet.py) from the files
that the sign-off run leaves under build/signoff/mus2sdm/spec; the ones here
are from the clean-clone CI run of 34027cf, with CHOP low.

.. image:: plots/spectrum_peak.png

Output spectrum of the model at its peak SNDR, tt (model bench, 65,536
samples, Hann window). The dashed line is the 500 Hz band edge.

.. image:: plots/sndr_sweep.png

SNDR in the 500 Hz band against input amplitude at each corner (model bench).
Above about -3 dBFS the single-bit loop nears overload and the SNDR falls. At
-1.5 dBFS v2 reaches 0.46 V a side, past OTA2's 6 dB range at ff_hot (0.36 V),
so the model's leak there includes the fall of OTA2's gain; no integrator
reaches the end of its gain table.

.. image:: plots/integ1_settling.png

First integrator's differential output through the full-scale up-step (x = +FS,
y = -1) from the moment its bias comes back (integ1_settle, extracted).

.. image:: plots/ota1_gain_swing.png

OTA1's open-loop gain against the swing of one output from VCM, from the
unity-feedback DC sweep (ota1_ac, extracted). The dotted lines mark v1's
largest swing at the SNDR peak, 0.36 V a side, and the dashed line the 60 dB
that the rows ota1_gain_swing and ota1_gain_swing_lowv hold there.

.. image:: plots/ota1_loop.png

OTA1's loop gain and phase in its integrator, from double injection at the
input break (ota1_ac, extracted).

.. image:: plots/integ1_layout.png

The first integrator, 193 x 258 um: the 40-unit common-centroid MIM array with
its ring of dummies on top, the P-side switches on the left, the N-side ones on
the right, and ota1 at the bottom. The second integrator (156 x 169 um, with
ota2) and the comparator (22.6 x 27.0 um) are drawn the same way; their
pictures are in the README.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - switch-driver and logic supply, same voltage as VDDA
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - 256 kHz clock; sampling while high, integration while low
   * - VINP, VINN
     - input
     - differential input about VCM, +/-0.9 V differential full scale
   * - VCM
     - input
     - 0.9 V common mode
   * - REFP, REFN
     - input
     - 1.35 V and 0.45 V references
   * - CAL
     - input
     - high shorts the input to VCM for the zero-scale calibration
   * - CHOP
     - input
     - high chops the first op-amp; static, set before a conversion
   * - Y
     - output
     - bitstream, 1 for y = +1; changes just after CLK rises

Modes
-----

With CHOP high, two choppers inside the first integrator swap its op-amp's
inputs and outputs on every other cycle, so the op-amp's offset and 1/f noise
land at fs/2, where the sinc3 has a null. Both swap inside the restore gap,
40 to 70 ns after sampling ends, with the op-amp back on. With CHOP low the
choppers stay straight from the next cycle on and every figure above holds.
Calibrate in the mode you convert in.

.. list-table::
   :header-rows: 1

   * - Pin
     - What changes
     - Figure
     - Value
     - Run
   * - CHOP
     - the first op-amp chopped
     - whole circuit at +0.25 FS, triangular mean of 64 cycles after 16, distance from 0.25 (0.02 max, ours)
     - 0.00189 tt, 0.00000 ss_cold, 0.00758 ff_hot (CI of 34027cf)
     - top_chop, transistors, every corner
   * - CHOP
     -
     - settled full-scale steps from v1 at 0.34 V a side, each in both chop states (0.5% max, ours)
     - 0.514% tt, 0.520% ss_cold, 0.539% ff_hot (CI of 34027cf), unmet (signoff/pending)
     - integ1_settle, extracted integ1

Decimator
---------

The decimator (rtl/decim.sv) is a third-order CIC filter that decimates the
256 kHz bitstream by 256. Y enters as 0 or 1, so the filter is unsigned and
its words run from 0 to 2^24; mid-scale is removed and the word is clipped to
+/-2^23 (+/-0.9 V, 107 nV a step). A calibration, started by cal_start, raises
cal_short (to the modulator's CAL), drops three words, averages the next 16,
lowers cal_short, drops three more and from then on subtracts the mean from
every word. A mean above 1% of full scale (83,886 steps) is refused, the old
offset is kept and cal_error stays high until the next calibration. No word is
delivered while cal_busy is high, and a calibration takes 21 to 22 ms.

The filter holds a full impulse response (766 bits) only after three words, so
data_valid stays low for the first three words after reset and the first word
comes with the 1,025th rising edge of clk after reset is released. Without this
hold, the first two words of a bitstream of density 0.5 + 0.3 sin would read
-0.84 and -0.15 of full scale.

CHOP selects whether the first op-amp is chopped. The host holds it static, and
the decimator takes it through two flops because it is asynchronous to clk. A
change either way restarts the filter from zero on the third rising edge that
samples it, and the words then start as after reset, the first one 1,028
cycles after the change. The modulator's offset is not the same in the two
modes, so a host calibrates in the mode it converts in. The decimator keeps the
mode in which the stored offset was measured and raises offset_stale while that
mode is not the one in use, and also from reset until a calibration is
accepted. A refused calibration leaves offset_stale as it was.

A CHOP change during a calibration aborts it. cal_short and cal_busy fall on the
restart edge, the stored offset is left as it was and cal_aborted stays high
until the next cal_start. Without the abort, a change in the third settling
word would put the second word after the restart into the average with 15 full
words. That word holds 83% of the impulse response and reads about -1/6 of full
scale at zero input, so the stored offset would move by about -1% of full scale
(-9.6 mV), which the refusal limit lets through. A change after the 16 words
are in, while cal_busy is still high, aborts as well, but the new offset is
already stored and offset_stale marks it. A reset during a calibration also
ends it, but it clears the stored offset and every flag, so cal_aborted stays
low and offset_stale is high after it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 256 kHz CLK; the rising edge clocks every register but the input one
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; release it synchronously to clk
   * - bit_in
     - input
     - 1
     - Y, registered on the falling edge of clk
   * - cal_start
     - input
     - 1
     - high at a rising edge while idle starts a calibration
   * - chop
     - input
     - 1
     - CHOP, high while the first op-amp is chopped; static, asynchronous to
       clk, and a change restarts the filter
   * - cal_short
     - output
     - 1
     - drives CAL, from the start edge until the 16 averaged words are in
   * - data
     - output
     - 25, signed
     - word, clipped to +/-8,388,608; holds its value between words
   * - data_valid
     - output
     - 1
     - high for one clk with each word; low while cal_busy is high and for
       three words after reset or a CHOP change
   * - cal_busy
     - output
     - 1
     - high from the start edge until the third word after cal_short falls
   * - cal_error
     - output
     - 1
     - the last mean was refused and the old offset kept
   * - cal_aborted
     - output
     - 1
     - the last calibration was aborted by a CHOP change and the old offset
       kept; cleared by the next start
   * - offset_stale
     - output
     - 1
     - the stored offset was not measured in the CHOP mode in use, or no
       calibration has been accepted since reset

Every output but offset_stale is 0 after reset, offset_stale is 1 and the
stored offset is 0.

Limitations
-----------

The model carries each op-amp's gain against output swing from a DC sweep, so
its leak grows with swing, but not the op-amps' slew or settling at large
swing beyond the settled step measured near zero. Mismatch was run at the
three corners, not at the crossings of the specification's ranges. Bias,
clockgen and daclogic are not drawn yet and are simulated from their
schematics, and the clock lines carry an estimate of their wiring. The drawn
cells were checked by signoff's DRC and LVS, and neither antenna nor density
rules were run on them. The extraction is of capacitance only.
