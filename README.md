# mus2sdm

mus2sdm is a second-order, single-bit, fully differential switched-capacitor
sigma-delta modulator for the voltage and temperature channel of a
battery-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It
samples at 256 kHz with OSR 256 (a 500 Hz band) against a 0.9 V differential
reference, so full scale is +/-0.9 V differential. The first integrator uses a
switched op-amp, biased only from the end of sampling to the end of
integration, which roughly halves its current. A sinc3 decimator with
zero-scale calibration in SystemVerilog (rtl/decim.sv) turns the bitstream into
1 kS/s words, and a real-number SystemVerilog model of the loop
(model/sdm_model.sv) carries the blocks' figures into the long records.

Every analog block is a hand-written SPICE subcircuit under `spice/` on the
PDK's devices (sky130_fd_pr), with the reasons for its sizes beside the
devices. Both integrators, their op-amps and the comparator are also drawn, by
Magic Tcl scripts under `layout/` that place the kit's device generators. The benches
under `benches/` are plain ngspice decks. The datasheet is doc/datasheet.rst.

```
VINP/VINN -> cal mux -> INTEG1 ----> V1 -> INTEG2 ----> V2 -> COMP --> Y
   CAL ----^            a = 0.25           c = 0.5            StrongARM
                        DAC a = 0.25       DAC b = 0.25       + NAND SR latch
                        OTA1 switched      OTA2 always on
CLK -> CLOCKGEN -> P1 P1E P2 P2E (both polarities), EN1, CLKC
Y, P2, CAL -> DACLOGIC -> DP DPB DN DNB, CALI CALIB        BIAS -> IB1, IB2
```

## Results

The drawn cells (integ1 with ota1, integ2 with ota2, and the comparator) are DRC
clean in the kit's KLayout deck and in Magic's full rules and LVS matched
(`signoff/integ1.toml`, `signoff/integ2.toml`, `signoff/comparator.toml`), and
every bench simulates them from their capacitance extraction. Bias, clockgen
and daclogic are simulated from their schematics. Every figure below is from
the CI run of `signoff run` on a clean clone (commit CI_COMMIT), with ngspice
and, for the model, Icarus.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low). The model's figures are from the
real-number model, with its parameters from block runs (integ1 and ota1
extracted) made by the same bench at the same corner and sample. The datasheet
(doc/datasheet.rst) gathers the figures with their worst corners and plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | integ1 and ota1 |
|---|---|---|---|---|---|---|
| Bitstream mean error at +0.25 FS (triangular, 256 cycles after 16) | 0.02 max | 0.00024 | 0.00012 | 0.00024 | top_dc | extracted |
| VDDA current, averaged over the run | 110 uA max at tt | 57.1 uA | 40.0 uA | 82.9 uA | top_dc | extracted |
| OTA1 output common mode at the end of P2, from VCM | 50 mV max (ours) | 14.8 mV | 4.5 mV | 29.9 mV | top_dc | extracted |
| First integrator settling to 0.1% from bias switch-on | 1 us max | 0.365 us | 0.670 us | 0.259 us | integ1_settle | extracted |
| Settled full-scale steps against a(x - y), larger distance | 0.5% max (ours) | 0.038% | 0.010% | 0.079% | integ1_settle | extracted |
| OTA1 output common mode at bias switch-on | | 0.958 V | 0.959 V | 1.059 V | integ1_settle | extracted |
| Highest OTA1 output at bias switch-on | | 1.18 V | 1.18 V | 1.27 V | integ1_settle | extracted |
| First integrator input-referred offset, 10 mismatch samples | 4.5 mV max (ours) | 3.34 mV | 3.20 mV | 3.97 mV | model_offset | extracted |
| OTA1 DC gain, loaded | 60 dB min | 70.4 dB | 68.8 dB | 71.3 dB | ota1_ac | extracted |
| OTA1 phase margin, loaded | 60 deg min | 83.2 deg | 82.1 deg | 81.2 deg | ota1_ac | extracted |
| OTA1 common-mode loop gain, mid-band | | 32.3 dB | 32.0 dB | 31.1 dB | ota1_ac | extracted |
| OTA1 common-mode loop phase margin | 60 deg min (ours) | 87.6 deg | 79.7 deg | 88.7 deg | ota1_ac | extracted |
| OTA1 output range per side (1% gain drop) | | 0.67 V | 0.55 V | 0.63 V | ota1_ac | extracted |
| OTA1 input noise, 1/f from 4 to 500 Hz (.noise) | | 7.5 uV | 6.7 uV | 8.3 uV | ota1_ac | extracted |
| OTA1 input noise, thermal in band (.noise estimate with folding) | | 6.8 uV | 5.7 uV | 8.4 uV | ota1_ac | extracted |
| OTA2 DC gain, loaded | | 62.9 dB | 56.7 dB | 67.5 dB | ota2_ac | schematic |
| OTA2 phase margin, loaded | 60 deg min | 83.5 deg | 83.4 deg | 81.9 deg | ota2_ac | schematic |
| OTA2 common-mode loop gain, mid-band | | 36.6 dB | 35.7 dB | 35.7 dB | ota2_ac | schematic |
| OTA2 common-mode loop phase margin | 60 deg min (ours) | 84.1 deg | 81.5 deg | 85.0 deg | ota2_ac | schematic |
| Bias current within 5% after the supply ramp, worst of 1, 10 and 100 us ramps | 10 us max | 0.46 us | 0.71 us | 0 us | bias_startup | schematic |
| Bias output current (IB1) | | 4.00 uA | 3.04 uA | 5.45 uA | bias_startup | schematic |
| Restore gap, P1 falling to P2E rising | 100 to 250 ns (ours) | 154 ns | 195 ns | 127 ns | clockgen | schematic |
| Non-overlap gap after P2 | 10 to 100 ns (ours) | 19.5 ns | 25.5 ns | 15.5 ns | clockgen | schematic |
| Comparator evaluate window (CLKC high) | 10 ns min (ours) | 15.3 ns | 19.6 ns | 12.2 ns | clockgen | schematic |
| Comparator decision at 1 mV | 10 ns max (ours) | 0.66 ns | 1.20 ns | 0.58 ns | comparator | schematic |
| Calibration short, bottom plates against VCM | 1 mV max (ours) | 0.0023 mV | 0.013 mV | 0.0032 mV | cal_short | extracted |
| Calibration short, input seen by the first integrator | 0.05 mV max (ours) | 0.0091 mV | 0.0023 mV | 0.0080 mV | cal_short | extracted |
| Peak SNDR in 500 Hz | 78 dB min (84 stretch) | 91.41 dB | 92.30 dB | 90.35 dB | model | model |
| Input amplitude of the peak | | -3.0 dBFS | -3.5 dBFS | -2.5 dBFS | model | model |
| Largest v1 per side at the peak, against OTA1's range | | 0.360 of 0.671 V | 0.351 of 0.551 V | 0.361 of 0.631 V | model | model |
| Largest v2 per side at the peak, against OTA2's range | | 0.358 of 0.650 V | 0.330 of 0.533 V | 0.392 of 0.605 V | model | model |
| Offset after calibration, 10 mismatch samples | 50 uV max | 26.1 uV | 14.6 uV | 27.5 uV | model_offset | model |
| Offset before calibration, 10 mismatch samples | reported | 0.26 to 3.34 mV | 0.35 to 3.20 mV | 0.26 to 3.97 mV | model_offset | model |
| Calibrated offset drift, -20 to 85 C, 10 samples at tt | 1 uV/C max (stretch) | 1.54 uV/C, missed | | | model_drift | model |
| Model against V1 at the end of each of 64 integrations | 5 mV max | 1.70 mV | 0.66 mV | 3.79 mV | model_match | extracted and model |

A start time of 0 us means that the bias current was already within 5% when
the supply ramp ended; only the 1 us ramp leaves a start time at any corner.
Rows marked "ours" are the project's own, kept in `signoff/include/blocks.toml`
and `signoff/mus2sdm.toml`; the others are the specification's locked rows. The
common-mode loop gain is quoted at its mid-band plateau, because the sense
capacitors give the loop no DC path in an AC run. The integrator offset is the
raw offset that the calibration takes out, read over integrations 3 to 7 of
the model bench's transistor run.

The decimator's testbench on the model compared 82 words with no failure, its
reset test found no unknown output, and the stock OpenROAD flow routed it on
sky130hd with no violation, 1170.7 ns of setup and 0.208 ns of hold slack at
the slow and fast corners with a 5% derate (decim_bench, decim_reset and
decim_flow, no corner). The offset drift is a stretch row and is not met (doc/failures.rst).

`signoff/integ1.toml` holds the specification's 1 us settling row on integ1
alone, at the same three corners, with the bench's bias, clocks, DAC logic and
second integrator on their schematics. It gave 0.365, 0.670 and 0.259 us at
tt, ss_cold and ff_hot. integ1 measures 193 x 258 um and ota1 90 x 80 um.

![First integrator layout](doc/plots/integ1_layout.png)

The picture (made by `make plots` from the built GDS) shows the 40-unit
common-centroid MIM array with its ring of dummies on top, the transmission
gates of the P side on the left and of the N side on the right, and ota1 at
the bottom, its input pair in an A B B A row with a dummy at each end.

### CPU time

top_dc runs at reltol=1e-3 with a 20 ns maximum step and KLU (see
doc/failures.rst for why the step is capped). At ss_cold on the extracted
first integrator, alone on one thread, it takes 87,622 time points (11,013
rejected) and 4 min 37 s. Each model bench runs its block decks one ngspice
start a deck, then the model in Icarus. The longest run of each bench in the
CI run of commit 00760d1, with every bench side by side on 8 cores:

| Bench | Longest run | Runs | Ceiling in the plan |
|---|---|---|---|
| top_dc | 275 s (ss_cold) | 3 | 6 min |
| model | 154 s | 3 | 3 min |
| model_match | 362 s | 3 | 2.5 min, exceeded |
| model_offset | 64 s | 30 | 40 s, exceeded |
| model_drift | 146 s | 10 | 40 s, exceeded |
| cal_short | 107 s | 3 | |
| decim_flow | 202 s | 1 | 8 min |

model_match spends about 4 minutes of its run on the transistors at
reltol=1e-4, which the comparison needs (doc/failures.rst). The sign-off of
signoff/mus2sdm.toml took 1802 s, of which the planted faults took
898 s (fault_circuit_model reruns model_offset for all 30 samples, two at a
time), and CI as a whole 1854 s, 54 s over its 30-minute aim. This is listed in
signoff/pending. Both configurations ended at SIGNOFF PASS.

## Blocks

| Block | File | Contents | Drawn | Size |
|---|---|---|---|---|
| bias | spice/bias.spice | constant-gm beta multiplier on res_high_po, start-up, two 4 uA PMOS outputs | no | |
| ota1 | spice/ota1.spice, layout/ota1.tcl | folded cascode with LVT input pair and standard-Vt cascodes, SC CMFB, EN1 bias switches on the tail and cascode gates | yes | 90 x 80 um |
| integ1 | spice/integ1.spice, layout/integ1.tcl | ota1, Cs1 (4 x 250 fF) and Ci1 (16 x 250 fF) per side, LVT transmission gates, cal mux | yes | 193 x 258 um |
| ota2 | spice/ota2.spice, layout/ota2.tcl | folded cascode with SC CMFB, always on | yes | 68 x 59 um |
| integ2 | spice/integ2.spice, layout/integ2.tcl | ota2, Cs2 (2 units), Cs3 (1 unit) and Ci2 (4 units) per side | yes | 156 x 169 um |
| comparator | spice/comparator.spice, layout/comparator.tcl | StrongARM latch, buffers, NAND SR latch | yes | 22.6 x 27.0 um |
| clockgen | spice/clockgen.spice | non-overlapping phases with early phases, RC restore delay, EN1, CLKC | no | |
| daclogic | spice/daclogic.spice | DP = Y AND P2, DN = YB AND P2 with complements, CAL buffers | no | |
| sdm_top | spice/sdm_top.spice | wiring, with the estimated wire load from the first to the second integrator | no | |

The drawn cells are scripts of Magic Tcl that place the kit's device
generators and share the drawing helpers of layout/draw.tcl. Each has a
configuration of kind analog (signoff/integ1.toml for integ1 and ota1,
signoff/integ2.toml for integ2 and ota2, signoff/comparator.toml) with DRC in
the kit's KLayout deck and Magic's rules, LVS, a capacitance extraction and
one row on the block alone, and every bench of signoff/mus2sdm.toml simulates
them from their extraction. The blocks that are not drawn are simulated from
their schematics.

| integ2 | ota2 | comparator |
|---|---|---|
| ![integ2](doc/plots/integ2_layout.png) | ![ota2](doc/plots/ota2_layout.png) | ![comparator](doc/plots/comparator_layout.png) |

Each op-amp brings out its CMFB sense node (CMSENSE) and its sink gates
(CMGATE) as two ports, which its integrator joins. The AC benches break the
common-mode loop there. The drawn blocks' schematics carry no estimated wire
loads, because their extraction gives them.

## Ports of sdm_top

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | switch-driver and logic supply, same voltage as VDDA |
| VSS | supply | ground |
| CLK | input | 256 kHz clock; P1 (sampling) while high, P2 (integration) while low |
| VINP, VINN | input | differential input about VCM, +/-0.9 V differential full scale |
| VCM | input | 0.9 V common mode |
| REFP, REFN | input | 1.35 V and 0.45 V references |
| CAL | input | high shorts the modulator input to VCM for zero-scale calibration |
| Y | output | bitstream, 1 for y = +1; changes just after CLK rises, register it on CLK's falling edge |

## Running it

The sign-off tool `signoff` (on PATH), ngspice, Magic, Netgen, KLayout, Icarus
Verilog, Yosys (with read_slang built in) and OpenROAD with the stock
OpenROAD-flow-scripts in $FLOW_HOME are needed, with the sky130A kit under
$PDK_ROOT. The project's Python uses numpy, pytest and, for the plots,
matplotlib (`requirements.txt`), and the layout picture the klayout module of
$PYTHON_EXE. Only a final line
of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in `signoff/pending`.

The whole modulator at the typical corner, printing the bitstream mean and the
VDDA current:

    make top

The tests of the measurement code:

    make test

The layout, written to build/layout/ (integ1, ota1, integ2, ota2 and
comparator GDS; nothing built is committed), and the pictures:

    make layout
    make plots

The model's SNDR, calibration and match benches at one corner (nominal), the
decimator's testbench and reset test, and the decimator through the OpenROAD
flow (into build/flow, GDS included, nothing committed):

    make model CORNER=tt
    make decim
    make flow

One bench at one corner is `make bench BENCH=integ1_settle CORNER=ss_cold`, and
the whole sign-off is `make signoff` (signoff/integ1.toml, integ2.toml and
comparator.toml, then signoff/mus2sdm.toml), which CI runs through `.ci/run`. Each block's shortest
bench at the crossings of the specification's ranges, outside CI, is
`make crossings` (results in doc/crossings.rst).

Five planted faults are [[fault]] entries:

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| fault_circuit | tests/faults/bias_no_startup.patch | bias start-up device removed | bias_startup |
| fault_layout | tests/faults/layout_missing_ci1_unit.patch | one P-side Ci1 unit drawn as a dummy | LVS of integ1 |
| fault_circuit_model | tests/faults/cal_mux_vcm_on_refn.patch | N-side VCM leg of the calibration mux on REFN, in schematic and layout | offset_cal_nominal, the calibration bench at nominal mismatch (model_cal) |
| fault_layout (integ2) | tests/faults/layout_missing_ci2_unit.patch | one P-side Ci2 unit drawn as a dummy | LVS of integ2 |
| fault_logic | tests/faults/decim_offset_added.patch | decimator adds the stored offset | decim_bench |

## Documents

- doc/datasheet.rst: the figures with their limits, corners and sources, plots, pins and the decimator's ports
- doc/design_note.rst: what changed from the published design for SKY130 at 1.8 V
- doc/design_review.rst: the plan's review findings and where each stands
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges
