# mus2sdm

mus2sdm is a second-order, single-bit, fully differential switched-capacitor
sigma-delta modulator for the voltage and temperature channel of a
battery-management chip, in SKY130 at 1.8 V (1.62 to 1.98 V, -20 to 85 C). It
samples at 256 kHz with OSR 256 (a 500 Hz band) against a 0.9 V differential
reference, so full scale is +/-0.9 V differential. The first integrator uses a
switched op-amp, biased only from the end of sampling to the end of
integration, which roughly halves its current. A sinc3 decimator with
zero-scale calibration in SystemVerilog will turn the bitstream into 1 kS/s
words.

Every analog block is a hand-written SPICE subcircuit under `spice/` on the
PDK's devices (sky130_fd_pr), with the reasons for its sizes beside the
devices. The benches under `benches/` are plain ngspice decks.

```
VINP/VINN -> cal mux -> INTEG1 ----> V1 -> INTEG2 ----> V2 -> COMP --> Y
   CAL ----^            a = 0.25           c = 0.5            StrongARM
                        DAC a = 0.25       DAC b = 0.25       + NAND SR latch
                        OTA1 switched      OTA2 always on
CLK -> CLOCKGEN -> P1 P1E P2 P2E (both polarities), EN1, CLKC
Y, P2, CAL -> DACLOGIC -> DP DPB DN DNB, CALI CALIB        BIAS -> IB1, IB2
```

## Results

Every figure below is from the schematic (spice/, with estimated wire loads),
simulated with ngspice by `signoff run signoff/mus2sdm.toml` as CI runs it. One
bench at one corner is `signoff sim signoff/mus2sdm.toml BENCH --corner CORNER`. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap
high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). The layout, the model and
the decimator are not built yet, so no figure here is extracted or from the
model.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream mean error at +0.25 FS (triangular, 256 cycles after 16) | 0.02 max | 0.00012 | 0.00000 | 0.00012 | top_dc |
| VDDA current, averaged over the run | 110 uA max at tt | 57.1 uA | 40.0 uA | 82.8 uA | top_dc |
| OTA1 output common mode at the end of P2, from VCM | 50 mV max (ours) | 15.6 mV | 3.7 mV | 31.1 mV | top_dc |
| First integrator settling to 0.1% from bias switch-on | 1 us max | 0.356 us | 0.718 us | 0.249 us | integ1_settle |
| Settled full-scale step against a(x - y), worse of up and down | | -0.023% | -0.036% | -0.028% | integ1_settle |
| OTA1 DC gain, loaded | 60 dB min | 70.1 dB | 68.4 dB | 71.0 dB | ota1_ac |
| OTA1 phase margin, loaded | 60 deg min | 83.9 deg | 83.1 deg | 82.0 deg | ota1_ac |
| OTA1 output range per side (1% gain drop) | | 0.67 V | 0.55 V | 0.63 V | ota1_ac |
| OTA1 input noise, 1/f from 4 to 500 Hz (.noise) | | 7.4 uV | 6.6 uV | 8.3 uV | ota1_ac |
| OTA1 input noise, thermal in band (.noise estimate with folding) | | 6.8 uV | 5.7 uV | 8.4 uV | ota1_ac |
| OTA2 DC gain, loaded | | 62.9 dB | 56.7 dB | 67.5 dB | ota2_ac |
| OTA2 phase margin, loaded | 60 deg min | 83.5 deg | 83.4 deg | 81.9 deg | ota2_ac |
| Bias current within 5% after the supply ramp | 10 us max | 0 us | 0 us | 0 us | bias_startup |
| Bias output current (IB1) | | 4.00 uA | 3.04 uA | 5.45 uA | bias_startup |
| Restore gap, P1 falling to P2E rising | 100 to 250 ns (ours) | 154 ns | 195 ns | 127 ns | clockgen |
| Non-overlap gap after P2 | 10 to 100 ns (ours) | 19.5 ns | 25.5 ns | 15.5 ns | clockgen |
| Comparator evaluate window (CLKC high) | 10 ns min (ours) | 15.3 ns | 19.6 ns | 12.2 ns | clockgen |
| Comparator decision at 1 mV | 10 ns max (ours) | 0.66 ns | 1.20 ns | 0.58 ns | comparator |
| Calibration short, bottom plates against VCM | 1 mV max (ours) | 0.0016 mV | 0.015 mV | 0.0001 mV | cal_short |
| Calibration short, input seen by the first integrator | 0.05 mV max (ours) | 0.00004 mV | 0.00007 mV | 0.0009 mV | cal_short |

A start time of 0 us means that the bias current was already within 5% when
the supply ramp ended. Rows marked "ours" are the project's own, kept in
`signoff/mus2sdm.toml`; the others are the specification's locked rows.

top_dc runs at reltol=1e-4 with Gear integration (see doc/failures.rst, the
latched comparator). In the sign-off run of CI, with every bench and corner side
by side on 8 cores, it took 902 s at tt, 916 s at ss_cold and 910 s at ff_hot,
and the whole of CI took 922 s. That is over the 6-minute CPU ceiling for
top_dc at ss_cold (DR7 in doc/design_review.rst). At the looser reltol=1e-3 it
first used, it took about 6 minutes alone on one thread.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | constant-gm beta multiplier on res_high_po, start-up, two 4 uA PMOS outputs |
| ota1 | spice/ota1.spice | folded cascode with LVT input pair, SC CMFB, EN1 bias switches on the tail and cascode gates |
| integ1 | spice/integ1.spice | ota1, Cs1 (4 x 250 fF) and Ci1 (16 x 250 fF) per side, LVT transmission gates, cal mux |
| ota2 | spice/ota2.spice | folded cascode with SC CMFB, always on |
| integ2 | spice/integ2.spice | ota2, Cs2 (2 units), Cs3 (1 unit) and Ci2 (4 units) per side |
| comparator | spice/comparator.spice | StrongARM latch, buffers, NAND SR latch |
| clockgen | spice/clockgen.spice | non-overlapping phases with early phases, RC restore delay, EN1, CLKC |
| daclogic | spice/daclogic.spice | DP = Y AND P2, DN = YB AND P2 with complements, CAL buffers |
| sdm_top | spice/sdm_top.spice | wiring only |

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

The sign-off tool `signoff` (on PATH) and ngspice are needed; the project's
tests use Python 3 with numpy and pytest (`requirements.txt`). Only a final line
of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in `signoff/pending`.

The whole modulator at the typical corner, printing the bitstream mean and the
VDDA current:

    make top

The tests of the measurement code:

    make test

One bench at one corner is `make bench BENCH=integ1_settle CORNER=ss_cold`, and
the whole sign-off is `make signoff`, which CI runs through `.ci/run`.

## Documents

- doc/design_note.rst: what changed from the published design for SKY130 at 1.8 V
- doc/design_review.rst: the plan's review findings and where each stands
- doc/failures.rst: design failures met, with cause and fix
