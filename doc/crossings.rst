Crossings
=========

The sign-off corners pair slow transistors with high resistance and capacitance
at the cold, low-supply end, and fast transistors with low passives at the hot,
high-supply end. The specification's ranges also allow the crossings below, where
a block can fail while every corner passes. Each block's shortest bench was run
once at each of them with ``make crossings``, which runs
``crossings/crossings.toml``. That configuration shares the blocks, benches and
rows of our own with the sign-off, and repeats the specification's limits for
integ1_settle, ota1_gain, ota1_pm, ota2_pm and bias_startup. It is kept out of
``signoff/``, so CI does not run it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Why
   * - ss_cold_fastrc
     - ss
     - 1.62 V
     - -20 C
     - low
     - fast passives against slow transistors
   * - ff_lowv_hot
     - ff
     - 1.62 V
     - 85 C
     - low
     - largest saturation voltages at the lowest supply (output range)
   * - ff_hot_slowrc
     - ff
     - 1.98 V
     - 85 C
     - high
     - slow passives against fast transistors
   * - ss_lowv_hot
     - ss
     - 1.62 V
     - 85 C
     - nominal
     - slow and hot at the lowest supply

The first integrator and its op-amp were simulated from their extraction
(layout/integ1.tcl as drawn), every other block from its schematic. The run
gave SIGNOFF PASS: every row held at every crossing, and no block was mended.

Results
-------

integ1_settle (first integrator, extracted, with its real bias, clocks, DAC
logic and second integrator):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (us, 1 max)
     - Step error (%, 0.5 max)
     - Output CM at end of P2 (V)
     - Output CM at turn-on (V)
     - Highest output at turn-on (V)
   * - ss_cold_fastrc
     - 0.399
     - 0.024
     - 0.891
     - 0.963
     - 1.186
   * - ff_lowv_hot
     - 0.276
     - 0.034
     - 0.865
     - 1.043
     - 1.262
   * - ff_hot_slowrc
     - 0.446
     - 0.056
     - 0.877
     - 1.051
     - 1.264
   * - ss_lowv_hot
     - 0.376
     - 0.015
     - 0.873
     - 0.958
     - 1.183

The outputs drift up in common mode while OTA1 is off (see CR3 in
doc/design_review.rst). At ff_lowv_hot the higher output sits at 1.26 V when
the bias comes back, 0.36 V below the 1.62 V supply, and the integrator still
settles in 0.28 us.

ota1_ac (first op-amp, extracted, loaded by its integrator):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB, 60 min)
     - PM (deg, 60 min)
     - CM loop gain (dB)
     - CM loop PM (deg, 60 min)
     - Output range per side (V)
     - 1/f noise 4 to 500 Hz (uV)
     - Thermal noise in band (uV)
   * - ss_cold_fastrc
     - 68.9
     - 79.8
     - 30.0
     - 79.4
     - 0.54
     - 6.6
     - 6.5
   * - ff_lowv_hot
     - 69.4
     - 81.9
     - 31.0
     - 87.6
     - 0.48
     - 8.2
     - 8.3
   * - ff_hot_slowrc
     - 71.5
     - 83.3
     - 33.9
     - 88.6
     - 0.66
     - 8.5
     - 7.4
   * - ss_lowv_hot
     - 69.1
     - 83.6
     - 31.0
     - 85.8
     - 0.50
     - 7.9
     - 7.8

ota2_ac (second op-amp, schematic, worse of its two phase configurations):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - PM (deg, 60 min)
     - CM loop gain (dB)
     - CM loop PM (deg, 60 min)
     - Output range per side (V)
   * - ss_cold_fastrc
     - 56.5
     - 80.5
     - 33.3
     - 81.2
     - 0.52
   * - ff_lowv_hot
     - 65.3
     - 82.1
     - 35.4
     - 83.9
     - 0.46
   * - ff_hot_slowrc
     - 68.1
     - 84.1
     - 38.8
     - 85.3
     - 0.64
   * - ss_lowv_hot
     - 61.3
     - 83.2
     - 34.9
     - 82.4
     - 0.47

Both op-amps keep more than the 0.40 V per side that the loop needs at -3 dBFS
at ff_lowv_hot, the crossing that DR5 named (0.48 V for OTA1 and 0.46 V for
OTA2).

bias_startup (start time after the ramp, us, 10 max):

.. list-table::
   :header-rows: 1

   * - Crossing
     - 1 us ramp
     - 10 us ramp
     - 100 us ramp
     - IB1 (uA)
   * - ss_cold_fastrc
     - 0.53
     - 0
     - 0
     - 4.30
   * - ff_lowv_hot
     - 0.12
     - 0
     - 0
     - 5.26
   * - ff_hot_slowrc
     - 0.33
     - 0
     - 0
     - 3.88
   * - ss_lowv_hot
     - 0.16
     - 0
     - 0
     - 4.55

comparator and clockgen (rows of our own):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decision at 1 mV (ns, 10 max)
     - Wrong decisions
     - Restore gap (ns, 100 to 250)
     - Gap after P2 (ns, 10 to 100)
     - Early leads (ns, 5 min)
     - CLKC window (ns, 10 min)
   * - ss_cold_fastrc
     - 1.20
     - 0
     - 118.6
     - 15.6
     - 9.8
     - 12.0
   * - ff_lowv_hot
     - 0.67
     - 0
     - 127.3
     - 15.0
     - 8.7
     - 11.8
   * - ff_hot_slowrc
     - 0.58
     - 0
     - 214.4
     - 26.4
     - 14.9
     - 20.8
   * - ss_lowv_hot
     - 0.98
     - 0
     - 167.7
     - 18.5
     - 11.0
     - 14.4

No phase overlap was seen at any crossing. The restore gap is shortest at
ss_cold_fastrc (118.6 ns), because the RC that times it is fast there while the
transistors are slow, and the first integrator still settles in 0.40 us from
switch-on.

Not run at the crossings: top_dc, cal_short and integ1_offset, which are longer
and run at the three sign-off corners only.
