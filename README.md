# mus2sdm

mus2sdm is a second-order, single-bit, fully differential switched-capacitor
sigma-delta modulator for the voltage and temperature channel of a
battery-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It
samples at 256 kHz with OSR 256 (a 500 Hz band) against a 0.9 V differential
reference, so full scale is +/-0.9 V differential. The first integrator uses a
switched op-amp, biased only from the end of sampling to the end of
integration; its reference, bias and replica branches stay on, so this saves
about a third of its current, as read from the schematics' branch currents
(RV10 in doc/design_review.rst, not yet measured). A sinc3 decimator with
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

The drawn cells (integ1 with ota1 and its choppers, integ2 with ota2, and the
comparator) are DRC clean in the kit's KLayout deck and in Magic's full rules
and LVS matched (`signoff/integ1.toml`, `signoff/integ2.toml`,
`signoff/comparator.toml`), and every bench simulates them from their
capacitance extraction. Bias, clockgen and daclogic are simulated from their
schematics. Every figure below is from the CI run of `signoff run` on a clean
clone of 34027cf (the CHOP mode), with ngspice and, for the model, Icarus,
with CHOP low unless the row says otherwise. The CI of e3a7263, the same
circuit before its CHOP-high decks ran on Gear's rule (doc/failures.rst, "A
latch that ngspice settled in its other state"), gave every CHOP-low figure
equal to the digit. The figures of the CI of c4089a9, before the CHOP mode,
are in the git history of this file; the margins that the CHOP mode cost are
listed below the table.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low). The model's figures are from the
real-number model, with its parameters from block runs (integ1 and ota1
extracted) made by the same bench at the same corner and sample. The datasheet
(doc/datasheet.rst) gathers the figures with their worst corners and plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Bitstream mean error at +0.25 FS (triangular, 256 cycles after 16) | 0.02 max | 0.00012 | 0.00036 | 0.00024 | top_dc | extracted |
| VDDA current, averaged over the run | 110 uA max at tt | 56.7 uA | 39.7 uA | 82.4 uA | top_dc | extracted |
| OTA1 output common mode at the end of P2, from VCM | 50 mV max (ours) | 15.9 mV | 4.5 mV | 29.7 mV | top_dc | extracted |
| First integrator settling to 0.1% from bias switch-on, worst of every start and chop state | 1 us max | 0.400 us | 0.727 us | 0.285 us | integ1_settle | extracted |
| The same from v1 walked to 0.34 V a side, unchopped | | 0.398 us | 0.676 us | 0.284 us | integ1_settle | extracted |
| The same, chopped steps | | 0.400 us | 0.676 us | 0.285 us | integ1_settle | extracted |
| Settled full-scale steps against a(x - y), larger distance, both starts | 0.5% max (ours) | 0.018% | 0.015% | 0.021% | integ1_settle | extracted |
| The same with CHOP high, each step in both chop states | 0.5% max (ours) | 0.514%, missed | 0.520%, missed | 0.539%, missed | integ1_settle | extracted |
| OTA1 output common mode at bias switch-on, start near zero | | 0.948 V | 0.952 V | 0.942 V | integ1_settle | extracted |
| Highest OTA1 output at bias switch-on, start near zero and walked start | | 1.170 and 1.283 V | 1.174 and 1.287 V | 1.162 and 1.280 V | integ1_settle | extracted |
| First integrator input-referred offset, 10 mismatch samples | 4.5 mV max (ours) | 3.42 mV | 3.15 mV | 3.57 mV | model_offset | extracted |
| OTA1 DC gain, loaded (AC) | 60 dB min | 79.7 dB | 79.7 dB | 78.8 dB | ota1_ac | extracted |
| OTA1 gain at 0.36 V a side (DC sweep) | 60 dB min (ours) | 77.8 dB | 76.4 dB | 74.7 dB | ota1_ac | extracted |
| The same with the supply at 1.62 V | 60 dB min (ours) | 73.3 dB | 76.4 dB | 67.2 dB | ota1_ac | extracted |
| OTA1 gain at 0.40 V a side, nominal and 1.62 V supply | | 77.1 and 70.1 dB | 74.6 dB | 70.8 and 60.2 dB | ota1_ac | extracted |
| OTA1 range where the gain falls to 60 dB, per side, nominal and 1.62 V supply | | 0.571 and 0.456 V | 0.494 V | 0.474 and 0.401 V | ota1_ac | extracted |
| OTA1 phase margin, loaded | 60 deg min | 80.2 deg | 77.7 deg | 79.4 deg | ota1_ac | extracted |
| OTA1 common-mode loop gain, mid-band | | 32.6 dB | 32.3 dB | 31.4 dB | ota1_ac | extracted |
| OTA1 common-mode loop phase margin | 60 deg min (ours) | 87.6 deg | 79.6 deg | 88.6 deg | ota1_ac | extracted |
| OTA1 input noise, 1/f from 4 to 500 Hz (.noise) | | 7.3 uV | 6.5 uV | 8.1 uV | ota1_ac | extracted |
| OTA1 input noise, thermal in band (.noise estimate with folding) | | 6.7 uV | 5.6 uV | 8.2 uV | ota1_ac | extracted |
| OTA2 DC gain, loaded (AC) | | 64.3 dB | 58.7 dB | 68.1 dB | ota2_ac | extracted |
| OTA2 gain at 0.36 V a side (DC sweep) | | 62.9 dB | 55.9 dB | 62.2 dB | ota2_ac | extracted |
| OTA2 range where the gain falls 6 dB below balance, per side | | 0.469 V | 0.426 V | 0.362 V | ota2_ac | extracted |
| OTA2 phase margin, loaded | 60 deg min | 82.6 deg | 82.0 deg | 81.0 deg | ota2_ac | extracted |
| OTA2 common-mode loop gain, mid-band | | 32.2 dB | 32.1 dB | 31.2 dB | ota2_ac | extracted |
| OTA2 common-mode loop phase margin | 60 deg min (ours) | 85.5 deg | 82.7 deg | 86.6 deg | ota2_ac | extracted |
| Second integrator settling to 0.1% within its phase | 1 us max (ours) | 0.114 us | 0.338 us | 0.084 us | integ2_settle (signoff/integ2.toml) | extracted |
| Second integrator steps against c and b, larger distance | 2% max (ours) | 0.55% | 0.49% | 0.73% | integ2_settle (signoff/integ2.toml) | extracted |
| Bias current within 5% after the supply ramp, worst of 1, 10 and 100 us ramps | 10 us max | 0.47 us | 0.71 us | 0 us | bias_startup | schematic |
| Bias output current (IB1) | | 4.00 uA | 3.04 uA | 5.45 uA | bias_startup | schematic |
| Restore gap, P1 falling to P2E rising | 100 to 250 ns (ours) | 154 ns | 194 ns | 127 ns | clockgen | schematic, gate loads |
| Non-overlap gap after P2 | 10 to 100 ns (ours) | 19.3 ns | 25.3 ns | 15.4 ns | clockgen | schematic, gate loads |
| Early leads of P1E and P2E | 5 ns min (ours) | 10.9 ns | 15.3 ns | 8.6 ns | clockgen | schematic, gate loads |
| Comparator evaluate window (CLKC high) | 10 ns min (ours) | 15.1 ns | 19.3 ns | 12.1 ns | clockgen | schematic, gate loads |
| Comparator decision at 1 mV | 10 ns max (ours) | 1.22 ns | 2.14 ns | 0.99 ns | comparator | extracted |
| Calibration short, bottom plates against VCM | 1 mV max (ours) | 0.0028 mV | 0.013 mV | 0.0007 mV | cal_short | extracted |
| Calibration short, input seen by the first integrator | 0.05 mV max (ours) | 0.0038 mV | 0.0010 mV | 0.0054 mV | cal_short | extracted |
| Peak SNDR in 500 Hz | 78 dB min (84 stretch) | 91.43 dB | 92.52 dB | 90.62 dB | model | model |
| Input amplitude of the peak | | -3.0 dBFS | -3.5 dBFS | -3.0 dBFS | model | model |
| Largest v1 per side at the peak, against the end of OTA1's gain table | | 0.345 of 0.675 V | 0.353 of 0.675 V | 0.347 of 0.675 V | model | model |
| Largest v2 per side at the peak, against the end of OTA2's gain table | | 0.312 of 0.675 V | 0.338 of 0.650 V | 0.324 of 0.675 V | model | model |
| Offset after calibration, 10 mismatch samples | 50 uV max | 24.6 uV | 13.7 uV | 28.6 uV | model_offset | model |
| Offset after calibration, nominal mismatch | 50 uV max (ours) | 9.0 uV | 4.8 uV | 23.9 uV | model_cal | model |
| Offset before calibration, 10 mismatch samples | reported | 0.38 to 3.42 mV | 0.35 to 3.15 mV | 0.38 to 3.57 mV | model_offset | model |
| Calibrated offset drift, -20 to 85 C, 10 samples at tt, CHOP high | 1 uV/C max (stretch) | 4.26 to 8.82 uV/C, missed | | | model_drift | model |
| The same with CHOP low, 10 samples at tt (make drift_default at 34027cf) | no row | 0.22 to 1.42 uV/C | | | model_drift_default | model |
| Model against V1 at the end of each of 64 integrations | 5 mV max | 0.45 mV | 0.72 mV | 1.09 mV | model_match | extracted and model |
| CHOP high: bitstream mean error at +0.25 FS (triangular, 64 cycles after 16) | 0.02 max (ours) | 0.00189 | 0.00000 | 0.00758 | top_chop | extracted |
| CHOP high: chop phase moves in those 64 cycles | 64 (ours) | 64 | 64 | 64 | top_chop | extracted |
| CHOP high: peak SNDR in 500 Hz | 78 dB min (ours) | 89.77 dB | 90.87 dB | 88.25 dB | model | model |
| CHOP high: model against V1 at the end of each of 64 integrations | 5 mV max (ours, tt) | 6.47 mV, missed | | | model_match_chop | extracted and model |

The CHOP mode cost these margins in the default mode, between the CIs of
c4089a9 and 34027cf: the first integrator's offset under mismatch rose from
2.63, 2.47 and 2.76 mV to 3.42, 3.15 and 3.57 mV (4.5 mV max, so the margin
fell from 1.74 to 0.93 mV), with both the chopper's gates in the loop and the
offset decks' settled reading (RV4) between the two runs, which were not
separated; the offset after calibration under mismatch rose from 22.2, 14.7
and 25.5 uV to 24.6, 13.7 and 28.6 uV (50 uV max); ss_cold settling from
0.715 to 0.727 us (1 us max), from the choppers' load on the loop. Every other
row kept its margin within a few percent.

A start time of 0 us means that the bias current was already within 5% when
the supply ramp ended; only the 1 us ramp leaves a start time at any corner.
Rows marked "ours" are the project's own, kept in `signoff/include/blocks.toml`,
`signoff/mus2sdm.toml` and the configurations of the drawn cells; the others are the specification's locked rows. The
common-mode loop gain is quoted at its mid-band plateau, because the sense
capacitors give the loop no DC path in an AC run. The integrator offset is the
raw offset that the calibration takes out, read over integrations 3 to 7 of
the model bench's transistor run.

The decimator's testbench on the model compared 102 words with no failure, its
reset test found no unknown output, and the stock OpenROAD flow routed it on
sky130hd with no violation, 1170.5 ns of setup and 0.147 ns of hold slack at
the slow and fast corners with a 5% derate (decim_bench, decim_reset and
decim_flow, no corner). The offset drift is a stretch row and is not met (doc/failures.rst).

The configurations of the drawn cells hold one row each on the block alone, at
the same three corners, with the benches' other blocks on their schematics:
integ1_settle (signoff/integ1.toml) gave 0.276 to 0.724 us (ss_cold worst),
integ2_settle (signoff/integ2.toml) 0.084 to 0.338 us with steps within 0.73%
of c and b, and the comparator (signoff/comparator.toml) decided at 1 mV in
0.99 to 2.14 ns with no wrong decision. Sizes are in the blocks table.

![First integrator layout](doc/plots/integ1_layout.png)

The picture (made by `make plots` from the built GDS) shows the 40-unit
common-centroid MIM array with its ring of dummies on top, the transmission
gates of the P side on the left and of the N side on the right, and ota1 at
the bottom, its input pair in an A B B A row with a dummy at each end. The
two halves of the chopper sit beside ota1, mirror images of each other, and
the lines of the far side's op-amp nets cross over ota1 on metal4.

### Peak SNDR before and after the gain table

The model first held each op-amp's balance gain up to a clip at the 40 dB
point of its sweep. Run that way with the repaired OTA1 (model bench,
commit 4226a7c, integ1 and ota1 extracted, the other cells on their
schematics), it gave 91.37 dB at tt, 92.73 dB at ss_cold and 90.26 dB at
ff_hot. With the gain tables, the CI run above gives 91.45, 92.41 and
90.43 dB. The CI run before the repair (commit 00760d1, LVT cascodes) gave
91.41, 92.30 and 90.35 dB. The peak moves by less than 0.4 dB at every corner,
because v1 and v2 stay under 0.37 V a side at the peak, where OTA1 keeps more
than 74 dB.

### CPU time

signoff queues every run of a configuration in the order of its [[spec]]
rows (the locked rows first, then the included files in their order, then the
configuration's own), each row's corners and samples together, and its eight
workers (one a core) take them in that order; the planted faults run after
them, two at a time. This was read from signoff's scheduling code, and the
run folders' start times agree with it. The locked order puts model_offset's
30 runs and model_drift's 10 before model_match's three, so model_match, the
longest bench but top_dc, cannot start first; the longest benches of our own
(cal_short and model_cal) are in signoff/include/long_runs.toml, included
before the blocks' rows, so that they start before the short ones.

Each model bench runs only the block decks that its parameters need. The
CAL-high run of the first integrator's offsets is made only where the model
calibrates (model_offset, model_cal, and model_drift at 27 C), in the same
ngspice start as the CAL-low run; model and model_match read integ1's two
full-scale steps from a run that ends after cycle 12 (model/decks/
integ1_steps.sp, the same input and reading as integ1_settle); model_match
takes its offsets from its settled-offset run alone; the op-amp decks of the
model leave out the common-mode loops and the supply current, which the model
does not take. Every deck that a bench kept reads as before to the last digit
(checked at tt by signoff sim, and across all corners and samples by the CI
run below against the unchanged sign-off). Shorter steps and ramps that were
tried and dropped are in doc/failures.rst.

Read with `rusage all`: top_match at tt takes 54,515 accepted and 16,224
rejected time points and 294,836 iterations (839 s of CPU beside the
unchanged sign-off), the CAL-low run of the offset decks 4,381 and 1,279 time
points and 23,251 iterations. The 20 ns maximum steps bind little: the clock
edges set the steps.

Longest run of each bench, from its run folder's first and last file times,
in clean-clone CIs on 8 cores with every bench side by side, against its
time-out. top_dc, model_match and decim_flow ran within half their time-outs
in the CI of 7c60bae by 9 to 16% only, so their time-outs were raised after
it; every bench's time-out is at least twice its longest run in each CI since.
The CI of 34027cf ran on this machine alone; top_chop and model_match_chop
are the CHOP mode's benches.

| Bench | Runs | Longest, CI of c4089a9 | Longest, CI of 7c60bae | Longest, CI of 65fc22a | Longest, CI of 34027cf | Time-out |
|---|---|---|---|---|---|---|
| model_match_chop | 1 | | | | 747 s | 60 min |
| top_dc | 3 | 454 s | 1,231 s | 1,390 s | 725 s | 60 min |
| model_match | 3 | 570 s | 1,212 s | 1,004 s | 627 s | 60 min |
| model | 3 | 329 s | 670 s | 735 s | 538 s | 30 min |
| model_drift | 10 | 232 s | 463 s | 369 s | 357 s | 30 min |
| top_chop | 3 | | | | 331 s | 30 min |
| decim_flow | 1 | 249 s | 505 s | 419 s | 257 s | 30 min |
| cal_short | 3 | 172 s | 457 s | 359 s | 236 s | 30 min (deck default) |
| integ1_settle | 3 | 127 s | 301 s | 393 s | 230 s | 30 min (deck default) |
| model_offset | 30 | 104 s | 268 s | 307 s | 193 s | 15 min |
| model_cal | 3 | 91 s | 230 s | 184 s | 163 s | 15 min |
| bias_startup | 3 |  | 159 s | 188 s | 87 s | 30 min (deck default) |
| ota2_ac | 3 | 37 s | 69 s | 103 s | 48 s | 30 min (deck default) |
| clockgen | 3 |  | 24 s | 32 s | 37 s | 30 min (deck default) |
| comparator | 3 |  | 33 s | 40 s | 20 s | 30 min (deck default) |
| ota1_ac | 6 |  | 23 s | 50 s | 16 s | 30 min (deck default) |
| decim_bench | 1 |  | 24 s | 19 s | 12 s | 30 min (default) |
| decim_reset | 1 |  | 2 s | 2 s | 2 s | 30 min (default) |

The CI of 7c60bae ran on a machine that runs these decks about 2.3 times as
slowly as the one of c4089a9's CI: the unchanged sign-off of bfb6747
(`signoff run signoff/mus2sdm.toml` alone, with scratch runs beside it for
part of the time) took 58 min 49 s and 20,087 CPU-seconds there, and failed,
with model, model_match and 8 of the 10 model_drift runs past their 10- and
12-minute time-outs and top_dc at 1,080 s a run. The clean-clone CIs (time and
CPU as .ci/run prints them, CPU as user plus sys):

| CI of | What it ran | Whole CI | CPU-s | Whole-circuit sign-off |
|---|---|---|---|---|
| 8b23d20 | CAL-high run in a start of its own | 3,122 s | 21,351 | |
| 7c60bae | CAL-high run back in the CAL-low run's start | 3,550 s | 24,516 | 3,530 s |
| 65fc22a | 7c60bae with the raised time-outs | 3,486 s | 23,955 | 3,463 s |
| e3a7263 | the CHOP mode, with scratch simulations beside it for most of the run | 3,867 s | 20,566 | 3,838 s |
| 34027cf | the CHOP mode, CHOP-high decks on Gear's rule, alone on the machine | 3,074 s | 18,707 | 3,061 s |
| 4041773 | the same circuit as 34027cf, alone on the machine; every bench within half its time-out (top_dc 893 s, model_match_chop 875 s against 60 min) | 3,487 s | 21,282 | |

The first three ran on the slower machine, where runs of the same work
differ by about 15%; the last two on another, so only their CPU compares with
each other.

CPU of the whole-circuit sign-off by deck in the CI of 34027cf, summed over
every bench, corner and sample: the model benches' decks from the CPU that
each bench records for its decks (model/bench.py, deck_cpu.csv), the other
benches from their run folders' file times, which for a one-thread ngspice
run stand for its CPU. The decks come to 16,716 s; with the decimator's
benches (271 s) and the model benches' Icarus runs and Python (931 s) the run
folders account for 17,919 of the 17,996 CPU-seconds that .ci/run printed for
that stage, which also holds the planted faults:

| Deck | Runs | CPU-s | Kind | CHOP mode |
|---|---|---|---|---|
| integ1_chopped_offset | 67 | 3,223 | transient | added |
| integ1_offsets_cal (CAL low and high) | 43 | 2,669 | transient | |
| top_dc | 3 | 2,119 | transient | |
| top_match | 3 | 1,456 | transient | |
| ota2_loop and ota2_ac | 69 | 1,283 | 85% DC sweep | |
| top_chop | 3 | 958 | transient | added |
| ota1_loop and ota1_ac | 76 | 890 | 93% DC sweep | |
| integ1_settle | 3 | 658 | transient | 4 cycles added |
| cal_short | 3 | 663 | transient | |
| comparator_offset and comparator | 69 | 655 | transient | |
| top_match_chop | 1 | 579 | transient | added |
| integ1_steps | 6 | 432 | transient | |
| integ1_steps_chop | 4 | 414 | transient | added |
| integ1_offsets, integ2_settle, bias_startup, clockgen, mim_unit | 85 | 717 | transient, AC | |

So the CHOP mode added about 5,300 CPU-seconds to the whole-circuit sign-off
(its four decks, and about 110 s of integ1_settle's added cycles), besides its
Icarus runs and one planted fault on the clock bench, against the 2,000 that
it was to add; integ1_chopped_offset alone is 3,223 of it, because
model_drift runs it at three temperatures for each of its ten samples and
model_offset for each of its thirty.

On both machines the sign-off stays over the 26 minutes and 7,500
CPU-seconds aimed at (ci_time and ci_cpu in signoff/pending). About 82% of
its CPU is in transients whose figures may move by no more than the
tolerances above, and the shorter steps and ramps that were tried moved them
(doc/failures.rst, "Shortened decks that moved the offsets"). The op-amps'
gain sweeps, about 3,500 CPU-seconds, solve every point from a cold start
under the sign-off's HSPICE compatibility mode, and nothing tried in the decks
removed that (doc/failures.rst, "Op-amp gain sweeps that start cold at every
point"). Even with the op-amp decks gone, the sign-off would stay over the
CPU aim scaled to this machine by the two CIs' CPU (7,500 times 24,516 over
about 11,200: about 16,400).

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
| CHOP | input | high chops the first op-amp (see Modes); static, set before a conversion |
| Y | output | bitstream, 1 for y = +1; changes just after CLK rises, register it on CLK's falling edge |

## Modes

CHOP is a static input of sdm_top and of the decimator. Calibrate in the mode
you convert in: a CHOP change restarts the decimator's filter, holds
data_valid low for three words, marks the stored offset stale
(offset_stale), and aborts a calibration in progress (cal_aborted).

| Pin | Low (default) | High | Figures |
|---|---|---|---|
| CHOP | OTA1 unchopped; every row of the specification as signed off | choppers in integ1 swap OTA1's inputs and outputs every cycle, both in the restore gap after P1, so OTA1's offset and 1/f noise land at fs/2, a null of the sinc3 | top_chop at every corner (dc_quarter_chop, top_chop_moves), met; sndr_peak_chop, met (88.25 dB worst); integ1_step_chop (0.539% worst) and model_match_chop (6.47 mV at tt), missed (signoff/pending); raw offset under mismatch 0.71 mV worst against 3.57 mV with CHOP low, but calibrated drift 4.3 to 8.8 uV/C at tt (CI of 34027cf); the rest in doc/datasheet.rst |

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

On a new clone this draws the five cells, extracts them and runs top_dc at tt,
which took 8 min 5 s (484 s of CPU) on the machine of the CI run of 7c60bae
with nothing else running (a clone of 7c60bae, `time make top`). It ends
with a line of top_dc's figures, the rows dc_quarter_tt,
dc_quarter, supply_current and ota1_output_cm with their values against their
limits, and a last line saying that this is not a sign-off and which cells
were simulated from their schematics (bias, clockgen and daclogic).

The tests of the measurement and model code, in a few seconds:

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

`make model` also runs model_match_chop at tt. The calibrated drift with CHOP
low, which no row judges (model_drift judges it with CHOP high), over 10
mismatch samples is `make drift_default CORNER=tt`.

One bench at one corner is `make bench BENCH=integ1_settle CORNER=ss_cold`, and
the whole sign-off is `make signoff` (signoff/integ1.toml, integ2.toml and
comparator.toml, then signoff/mus2sdm.toml), which CI runs through `.ci/run`;
on a clean clone of 34027cf the whole CI took 3,074 s and 18,707
CPU-seconds (user plus sys) on 8 cores ("CPU time" above). Each block's shortest
bench at the crossings of the specification's ranges, outside CI, is
`make crossings` (results in doc/crossings.rst).

Six planted faults are [[fault]] entries:

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| fault_circuit | tests/faults/bias_no_startup.patch | bias start-up device removed | bias_startup |
| fault_layout | tests/faults/layout_missing_ci1_unit.patch | one P-side Ci1 unit drawn as a dummy | LVS of integ1 |
| fault_circuit_model | tests/faults/cal_mux_vcm_on_refn.patch | N-side VCM leg of the calibration mux on REFN, in schematic and layout | offset_cal_nominal, the calibration bench at nominal mismatch (model_cal) |
| fault_layout (integ2) | tests/faults/layout_missing_ci2_unit.patch | one P-side Ci2 unit drawn as a dummy | LVS of integ2 |
| fault_logic | tests/faults/decim_offset_added.patch | decimator adds the stored offset | decim_bench |
| fault_chop_phase | tests/faults/chop_same_phase.patch | both choppers driven from the same chop phase (the output chopper's drivers fed from the input chopper's) | chop_order, the clock bench |

## Documents

- doc/datasheet.rst: the figures with their limits, corners and sources, plots, pins and the decimator's ports
- doc/design_note.rst: what changed from the published design for SKY130 at 1.8 V
- doc/design_review.rst: the plan's review findings and where each stands
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: each block's shortest bench at the crossings of the specification's ranges
