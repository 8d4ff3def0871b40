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

The drawn cells (integ1, ota1, integ2, ota2 and the comparator) were
simulated from their extraction, every other block from its schematic. The
last run, with OTA1's standard-Vt cascodes, the gain rows against output swing
and integ1_settle's walked start, gave SIGNOFF PASS: every row held at every
crossing, and no block was mended.

Results
-------

integ1_settle (first integrator, extracted, with its real bias, clocks, DAC
logic and second integrator). Settling and step error are the worse of the
start from v1 near zero and the start from v1 walked to 0.34 V a side:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (us, 1 max)
     - Step error (%, 0.5 max)
     - Output CM at end of P2 (V)
     - Output CM at turn-on (V)
     - Highest output at turn-on (V)
   * - ss_cold_fastrc
     - 0.428
     - 0.071
     - 0.891
     - 0.979
     - 1.314
   * - ff_lowv_hot
     - 0.291
     - 0.046
     - 0.864
     - 0.970
     - 1.299
   * - ff_hot_slowrc
     - 0.461
     - 0.063
     - 0.877
     - 0.968
     - 1.303
   * - ss_lowv_hot
     - 0.392
     - 0.051
     - 0.873
     - 0.973
     - 1.307

The highest output at turn-on now comes from the walked start, where v1 sits
0.34 V a side from VCM as OTA1 wakes. At ff_lowv_hot it is 1.30 V, 0.32 V below
the 1.62 V supply, and the integrator settles in 0.29 us.

ota1_ac (first op-amp, extracted, loaded by its integrator). The gain figures
come from the unity-feedback DC sweep, the range is where the gain falls to
60 dB:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, AC (dB, 60 min)
     - Gain at 0.36 V a side (dB, 60 min)
     - Gain at 0.40 V a side (dB)
     - Range to 60 dB (V a side)
     - PM (deg, 60 min)
     - CM loop PM (deg, 60 min)
     - 1/f noise 4 to 500 Hz (uV)
     - Thermal noise in band (uV)
   * - ss_cold_fastrc
     - 78.8
     - 74.9
     - 72.8
     - 0.48
     - 74.8
     - 79.2
     - 6.4
     - 6.4
   * - ff_lowv_hot
     - 76.0
     - 67.2
     - 60.2
     - 0.40
     - 80.0
     - 87.6
     - 8.0
     - 8.2
   * - ff_hot_slowrc
     - 80.0
     - 77.3
     - 74.9
     - 0.51
     - 81.5
     - 88.6
     - 8.3
     - 7.3
   * - ss_lowv_hot
     - 76.7
     - 69.3
     - 64.2
     - 0.42
     - 81.0
     - 85.8
     - 7.8
     - 7.6

ota2_ac (second op-amp, extracted, worse of its two phase configurations;
range where the gain falls 6 dB below balance):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, AC (dB)
     - Gain at 0.36 V a side (dB)
     - Range to 6 dB below balance (V a side)
     - PM (deg, 60 min)
     - CM loop PM (deg, 60 min)
   * - ss_cold_fastrc
     - 58.5
     - 55.2
     - 0.41
     - 78.9
     - 82.9
   * - ff_lowv_hot
     - 65.7
     - 50.6
     - 0.26
     - 81.1
     - 85.5
   * - ff_hot_slowrc
     - 68.5
     - 64.9
     - 0.39
     - 83.4
     - 86.6
   * - ss_lowv_hot
     - 63.0
     - 54.0
     - 0.32
     - 82.3
     - 83.7

OTA1 holds 60 dB to 0.40 V a side at ff_lowv_hot, the crossing that DR5 and
RV1 named. OTA2's gain falls faster with swing there (50.6 dB at 0.36 V a
side). Its errors reach the input only through the first integrator's gain, so
it has no row of its own, but the model now carries its gain curve at each
corner.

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

comparator (extracted) and clockgen (schematic, each phase loaded by the
gates that it drives), rows of our own:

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
     - 2.14
     - 0
     - 118.3
     - 15.3
     - 9.5
     - 11.6
   * - ff_lowv_hot
     - 1.17
     - 0
     - 127.2
     - 14.8
     - 8.4
     - 11.5
   * - ff_hot_slowrc
     - 0.99
     - 0
     - 214.4
     - 26.2
     - 14.6
     - 20.6
   * - ss_lowv_hot
     - 1.73
     - 0
     - 167.5
     - 18.2
     - 10.6
     - 14.1

No phase overlap was seen at any crossing. The restore gap is shortest at
ss_cold_fastrc (118.3 ns), because the RC that times it is fast there while the
transistors are slow, and the first integrator still settles in 0.43 us from
switch-on.

Not run at the crossings: top_dc, cal_short, integ1_offset, integ2_settle and
the model benches, which are longer or carry no row here and run at the three
sign-off corners only.
