mus2sdm datasheet
=================

mus2sdm is a second-order, single-bit, fully differential switched-capacitor
sigma-delta modulator for the voltage and temperature channel of a
battery-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It
samples at 256 kHz with an oversampling ratio of 256, so its band is 500 Hz,
and full scale is +/-0.9 V differential against a 0.9 V reference pair. The
first integrator's op-amp is switched: it is biased only from the end of
sampling to the end of integration, which halves its average current. A sinc3
decimator by 256 in SystemVerilog turns the bitstream into 25-bit words at
1 kS/s and runs a zero-scale calibration on request.

The loop is v1(n+1) = v1(n) + a (x(n) - y(n)), v2(n+1) = v2(n) + c v1(n) - b y(n),
y = sign(v2), with a = 0.25, c = 0.5 and b = 0.25, so the noise transfer is
(1 - z^-1)^2. Every capacitor is built from one 250 fF cap_mim_m3_1 unit.

Performance
-----------

Every figure below comes from one CI run of ``signoff run
signoff/mus2sdm.toml`` on a clean clone (RUN_PLACEHOLDER). The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 85 C, low). "Extracted" means that the first integrator and
its op-amp are simulated from the capacitance extraction of their layout, with
every other block on its schematic. "Model" means the real-number model
(model/sdm_model.sv) in Icarus, with its parameters from block simulations
made by the same bench at the same corner and mismatch sample.

TABLE_PLACEHOLDER

The model's op-amp noise is an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The white
part is the .noise density over the closed-loop noise bandwidth, folded by the
sampling, and the 1/f part is a bank of first-order sections shaped to the
.noise spectrum between 4 and 500 Hz. kT/C noise is 4kT/C of every switched
capacitor at the corner's temperature.

Plots
-----

The plots are made by ``make plots`` (doc/plots/datasheet.py) from the files
that the sign-off run leaves under build/signoff/mus2sdm/spec.

.. image:: plots/spectrum_peak.png

Output spectrum of the model at its peak SNDR, tt (model bench, 65,536
samples, Hann window). The dashed line is the 500 Hz band edge.

.. image:: plots/sndr_sweep.png

SNDR in the 500 Hz band against input amplitude at each corner (model bench).
Above the peak the second integrator reaches its op-amp's output range, where
the model clips.

.. image:: plots/integ1_settling.png

First integrator's differential output through the full-scale up-step (x = +FS,
y = -1) from the moment its bias comes back (integ1_settle, extracted).

.. image:: plots/ota1_loop.png

OTA1's loop gain and phase in its integrator, from double injection at the
input break (ota1_ac, extracted).

.. image:: plots/integ1_layout.png

The first integrator, 193 x 258 um: the 40-unit common-centroid MIM array with
its ring of dummies on top, the P-side switches on the left, the N-side ones on
the right, and ota1 at the bottom.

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
   * - Y
     - output
     - bitstream, 1 for y = +1; changes just after CLK rises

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
     - high for one clk with each word; low while cal_busy is high
   * - cal_busy
     - output
     - 1
     - high from the start edge until the third word after cal_short falls
   * - cal_error
     - output
     - 1
     - the last mean was refused and the old offset kept

Every output is 0 after reset and the stored offset is 0. The first three
words after reset are partial while the filter fills.

Limitations
-----------

The model is linear inside its op-amps' output ranges and clips at them; it
carries no gain compression below the range. Mismatch was run at the three
corners, not at the crossings of the specification's ranges. The layout was
checked by signoff's DRC and LVS, and neither antenna nor density rules were
run on it.
