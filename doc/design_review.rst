Design review
=============

The plan was read against the specification before any circuit was drawn, by
working concrete cases through it (headroom, range, stability and start-up at
the worst corner, the logic's sequences, the CPU time of the longest run). Each
fault below was shown with its failing case, and the plan was changed before the
first circuit. A second reading later added SR1, and a review of the first
transistor-level cut added CR1 to CR4. A review of the built modulator added
RV1 to RV7, and a review of the plan beyond the specification (the CHOP and PD
modes and the rest of the core drawn) added BR1 to BR5; RV3, RV4, RV7 and
BR3's CHOP case were closed with the CHOP mode, BR1 stays in part with two
rows pending, and BR2, BR3's PD case and BR4 stay open for the PD mode and
the rest of the core. A reading of
a clean-clone CI added RV8 and RV9, and one of the current budget RV10. Severity
says what the fault would have done if left in. The last column gives where
each stands now, with both integrators, their op-amps and the comparator
extracted from their layout and bias, clockgen and daclogic on their
schematics, from the CI run of commit c4089a9 at tt, ss_cold and ff_hot unless
a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - DR1
     - DAC switches were NMOS only. An NMOS to REFP (1.35 V) has 0.45 V of gate
       drive against a body-raised threshold near 0.8 V, so the P-side plate
       stops near 1.0 V and the +0.25 FS mean reads about 0.37.
     - blocks function
     - Both DAC polarities (DP, DPB, DN, DNB) reach the integrators, and every
       DAC switch is a transmission gate. The calibration mux is a static
       CAL/CALB gate pair per side ahead of the sampling switch.
     - top_dc (dc_quarter rows); integ1_settle prints each settled step
       against a(x - y)
     - met at every corner: mean error 0.00024 or less (top_dc); steps within 0.08% of a(x - y), now held by the integ1_step row
   * - DR2
     - OTA1's switched-capacitor CMFB refreshed in P1 from bias lines that EN1
       had cut, so it stored VCM against a rail and the output common mode
       drifted to about 1.5 V within tens of cycles.
     - blocks function
     - The refresh reference comes from a replica branch that EN1 never
       switches, and EN1 never drives the CMFB-controlled gate.
     - top_dc and integ1_settle print OTA1's output common mode at the end of
       P2 (cm1_error_mv, cm1_v)
     - met: 30 mV or less from VCM (top_dc, ff_hot worst); under mismatch integ1_offset prints it for every sample
   * - DR3
     - EN1 rose only one non-overlap gap before P2. At P2 the floating outputs
       are kicked by charge sharing (x = +FS with y = -1), and settling at
       ss_cold took 0.74 to 1.1 us against the 1 us row.
     - misses integ1_settle
     - EN1 cuts only the tail and the cascode gates, and the clock generator
       holds P2 back by a restore gap of 100 to 250 ns.
     - integ1_settle from the off state with both full-scale steps and integ2
       attached; restore_gap row on the clockgen bench
     - met: settling 0.71 us at ss_cold on the extraction, restore gap 127 to 194 ns (118 to 214 ns at the crossings)
   * - DR4
     - The constant-gm currents fall to 0.56 to 0.74 of typical at ss_cold, so
       a 30 uA OTA1 would slew the 1.1 pC kick too slowly there.
     - misses integ1_settle
     - OTA1 runs at 60 uA while on (30 uA on average), and every timing item
       is sized with ss_cold currents.
     - integ1_settle at ss_cold; supply_current at tt
     - met: 0.71 us at ss_cold on the extraction; 56.7 uA at tt
   * - DR5
     - The op-amps' output range was set at ss_cold alone, but constant-gm bias
       gives 1.4 to 1.6 times the saturation voltage at ff, 85 C and 1.62 V,
       where v1 would top out near 0.25 V per side against 0.36 V needed at
       -3 dBFS. The model had no range, so it could report a peak the
       transistors cannot swing.
     - wrong model figure
     - Each op-amp's gain against output swing is measured at every corner,
       and the model carries it (RV1).
     - ota1_ac and ota2_ac print the gain at balance, at 0.36 and 0.40 V a
       side, and the range where it falls to 60 dB (OTA1) or 6 dB below
       balance (OTA2); the model bench prints v1_peak_v, v2_peak_v and
       peak_amplitude_dbfs
     - met: see RV1. The range first quoted here was where A/(1 + A) fell 1%,
       which is where A is about 40 dB, not a range of full gain
   * - DR6
     - With y = +/-1 the sinc3 words span +/-2^24, which a 25-bit signed word
       cannot hold, so an all-ones stream reads as negative full scale.
     - blocks function at over-range
     - Y enters the decimator as 0/1, the CIC is unsigned, mid-scale is
       removed, the output saturates, and a stored offset above 1% of full
       scale is refused with cal_error.
     - decimator bench (all ones, all zeros, stuck during calibration)
     - met: decim_bench checks 82 words with no failure, including all ones and all zeros (clipped to +/-2^23), an over-range input through the model, and a stream stuck at 1 during calibration (refused, cal_error)
   * - DR7
     - With every bench at every corner, mismatch samples, the flow and the
       faults, CI came to 35 to 45 minutes, and top_dc at ss_cold to 13 to 20.
     - misses CI's 30-minute aim
     - A CPU ceiling per bench at its slowest corner (top_dc 6 minutes at
       ss_cold), and circuit faults aimed at short benches.
     - CI prints each stage's wall time; the README records top_dc's time
     - met: top_dc at ss_cold on the extraction took 4 min 37 s alone on one thread; CI times are in the README
   * - DR8
     - With 15 uV of in-band 1/f noise the calibrated residual has a sigma of
       13 to 18 uV, so one of 30 draws exceeds 50 uV with a chance of up to
       16%.
     - degrades margin on offset_cal
     - OTA1's in-band 1/f noise under 10 uV rms, and the residual measured in
       the words right after calibration.
     - ota1_ac prints noise_1f_uv; offset_cal on the model over 30 samples
     - met: 8.1 uV or less on the extraction at the corners, 8.3 uV at the crossings; offset_cal 25.5 uV worst over 30 samples (ff_hot sample 4, model_offset)
   * - SR1
     - No transistor run ever set CAL high. A calibration mux leg tied to REFN
       instead of VCM would pass every bench with CAL low, and on silicon every
       calibration would sample half of full scale and be refused.
     - blocks calibration
     - A transistor bench drives full scale at the pins with CAL high and
       checks both bottom plates against VCM and the input that the first
       integrator sees.
     - cal_short (rows cal_short_sample and cal_short_input) at every corner
     - met at every corner on the extraction; a VCM leg tied to REFN read 450 mV against the 1 mV row on the schematic
   * - CR1
     - The op-amps' AC benches held the CMFB gate through a bench source, so the
       common-mode loop, closed through the sense capacitors during P2, had no
       measured margin.
     - stability not shown
     - Each op-amp brings its CMFB sense node (CMSENSE) and its sink gates
       (CMGATE) out as separate ports, joined one level up, and the AC bench
       breaks the loop there with Middlebrook's double injection.
     - ota1_ac and ota2_ac, rows ota1_cm_pm and ota2_cm_pm (60 degrees min)
     - met: 79.6 degrees for OTA1 and 82.7 for OTA2 at ss_cold (both extracted), 79.2 and 82.9 at the crossings
   * - CR2
     - top_dc took 902 to 916 s a corner in CI, about 1,050 time points a cycle,
       with the extraction still to come.
     - misses CI's 30-minute aim
     - A 20 ns maximum step with trapezoidal integration at reltol=1e-3 and KLU.
       Longer steps let the latch holding Y flip inside one step across the
       P2E edge (doc/failures.rst).
     - top_dc at ss_cold alone on one thread; CI's stage times
     - met: 298 s at ss_cold with the five drawn cells extracted, beside one other run (signoff sim, commit 5477b0d); 454 s at most in CI beside every other run
   * - CR3
     - While OTA1 is off its outputs drift up in common mode, so at turn-on
       one output can sit near the top of its range, and extraction adds
       capacitance to these nodes.
     - degrades margin on integ1_settle
     - None needed. integ1_settle prints the output common mode and the
       highest output at turn-on.
     - integ1_settle on the extraction, corners and crossings
     - met: highest output 1.30 V at ff_hot and at the ff, 1.62 V, 85 C crossing, from the walked start of RV2; settling 0.26 and 0.29 us there
   * - CR4
     - With one Cs1 unit left off the P side every row still passed, because
       the bitstream's DC mean cannot see a ratio error that input and DAC
       share.
     - a wrong integrator gain escapes CI
     - Row integ1_step holds both settled steps within 0.5% of a(x - y).
     - integ1_settle at every corner, on the extraction
     - met: 0.08% or less; the same slip in a scratch copy of the schematic read 12.9% and failed the row. On the extraction LVS refuses the slip first (fault_layout).
   * - RV1
     - ota1_ac's range was where A/(1 + A) fell 1%, where A is about 40 dB.
       At 0.36 V a side, v1's swing at the SNDR peak, A was 54 dB at ff,
       1.62 V and 85 C, and the model kept the balance gain up to its clip.
     - degrades margin; a model blind to a real loss
     - Standard-Vt PMOS cascodes in OTA1 and a 75 um source resistor; ranges
       quoted where A falls to 60 dB (OTA1) or 6 dB below balance (OTA2); the
       model takes each op-amp's gain against swing as a table.
     - rows ota1_gain_swing at every corner and ota1_gain_swing_lowv at every
       corner at 1.62 V (ota1_ac, extracted); the model bench's SNDR
     - met: OTA1 gives 74.7 dB at 0.36 V a side at ff_hot and 67.2 dB at ff_hot with 1.62 V (the crossing), 60.2 dB at 0.40 V a side there, with 78.8 dB or more at balance (CI run of c4089a9); the model's peak SNDR moved by less than 0.4 dB at every corner with the gain tables (README)
   * - RV2
     - No bench woke OTA1 with v1 at its peak swing plus the drift of the off
       phase.
     - settling row shown from its easiest state
     - integ1_settle walks v1 to 0.34 V a side (x = +FS/2, y alternating) and
       repeats both full-scale steps from there; the 1 us row and integ1_step
       take the worse of the two states.
     - integ1_settle at every corner (extracted), and at ff_hot with 1.62 V
       by signoff sim
     - met: settling 0.715 us at ss_cold, worse of the two starts (0.660 us from the walked start); steps within 0.081%; highest output at turn-on 1.30 to 1.31 V from the walked start against 1.18 to 1.20 V near zero (CI run); at ff_hot with 1.62 V, 0.283 us and 1.31 V (signoff sim). The output stack stays in saturation, so the drift needed no further cut beyond the standard-Vt cascodes of RV1
   * - RV3
     - Model parameters from no simulation: integ2's settled step and
       summing-node parasitic, OTA2 and comparator figures at 27 C in
       model_drift, integ1's parasitic counted as a load to ground.
     - model figures whose stated source is untrue
     - integ2's settled step now comes from integ2_settle in the model and
       model_match benches. The rest belongs to the next piece of work.
     - model_params.txt of the model bench (integ2_settled_step)
     - met (CI of 34027cf): between tt, ss_cold and ff_hot every parameter
       that a deck gives differs in the model bench's model_params.txt; only
       the clock, the reference, the gain tables' swing points and the
       extracted wiring capacitances are the same. integ2's
       steps come from integ2_settle in the model bench and from the offset
       deck's own run in the offset benches (integ2_settle's 63 runs would
       have cost about 4,400 CPU-seconds); integ2's summing-node capacitance
       from its extraction (103 fF against the 20 fF estimate); integ1's
       extracted capacitors sorted by their far end; OTA1's and OTA2's input
       capacitance (358 to 361 fF, 200 to 243 fF) from the gate current in
       the op-amp decks; model_drift runs every deck at every temperature.
       Every deck-given parameter differs between tt and ff_hot
   * - RV4
     - The raw offset is read over integrations 3 to 7, while it still
       settles.
     - a reported figure read early
     - The offset decks read the settled offset.
     - integ1_offset over its samples
     - met (signoff sim, ff_hot sample 1; every offset deck of the CI of
       34027cf starts this way): the offsets lagged because the operating point leaves the CMFB
       gates near 1.05 V against 0.67 V settled; every offset deck now starts
       its measured runs from the CMFB gates that two short cycles leave
       (1.043 mV over integrations 3 to 7 against 1.04 mV settled, ff_hot
       sample 1, signoff sim), and the 114 us settled-offset deck is gone
   * - RV5
     - The clock bench loaded every phase with 150 fF.
     - timing rows on the wrong load
     - Each phase line is loaded by transistors of the type, width and length
       of the gates that it drives in sdm_top, counted from the schematics,
       and 20 fF of wire.
     - clockgen at every corner
     - met: restore gap 127 to 194 ns, gap after P2 15.4 to 25.3 ns, early leads 8.6 ns min, CLKC window 12.0 ns min (CI run); about 0.2 ns less lead than with 150 fF
   * - RV6
     - CI took 1854 and 1885 s; the model's circuit fault reran model_offset
       for 30 samples.
     - misses CI's 30-minute aim
     - The fault aims at offset_cal_nominal, one calibration at nominal
       mismatch inside the model bench.
     - CI's stage times
     - met: CI took 1695 s (clean clone of c4089a9), the whole-circuit sign-off 1680 s of it with its faults in 189 s, the three drawn-cell configurations beside it
   * - RV7
     - data_valid rises on the first words after reset, before the sinc3
       holds a full impulse response.
     - a wrong word marked valid
     - data_valid low for three words after reset and after a restart.
     - decim_bench and decim_reset
     - met in the decimator: the first word comes 1,025 cycles after reset and
       1,028 after a CHOP change, and a change during a calibration aborts it
       (decim_bench, 102 words, no failure, CI of 34027cf)
   * - RV8
     - CI failed on a clean clone of bfb6747: model_match gave no value at
       any corner, its runs past a 12-minute time-out set with 26% of
       headroom. CI took 1,962 s there and about 11,200 CPU-seconds.
     - CI fails; misses its 30-minute aim
     - Every time-out at least twice the bench's longest run in a full
       clean-clone CI; each model bench runs only the block decks that its
       parameters need; the longest own benches queued first; ci_time back
       on the pending list.
     - .ci/run's stage times and CPU, and the README's CPU table
     - in part: the clean-clone CIs of 7c60bae and of 65fc22a (with the
       raised time-outs) passed with SIGNOFF PASS on every configuration,
       and every time-out now set is at least twice its bench's longest run
       in both (README). They
       took 3,550 and 3,486 s and 24,516 and 23,955 CPU-seconds on a machine
       that ran the unchanged sign-off 2.3 times as slowly as the one of
       c4089a9's CI; 82% of that CPU is in transients whose figures may not
       move, and the shorter decks and the op-amp sweeps' cold starts that
       were tried are in doc/failures.rst, so the 26-minute and 7,500
       CPU-second aims stay on the pending list (ci_time, ci_cpu)
   * - RV9
     - .ci/run lost the long configuration's time exactly when it failed:
       errexit ended the background subshell at the failing signoff run.
     - a figure missing when it is needed
     - errexit off in that subshell, so the time is written whatever the
       verdict; CI also prints each stage's CPU and the total.
     - the subshell's form run with a failing command in place of signoff
     - met: the old form printed "took ? s" and the new one the time; the
       CI of 7c60bae printed every stage's time and CPU
   * - RV10
     - OTA2 draws about 26 uA of the 56.7 uA and settles in 0.34 us of its
       1.9 us phase at ss_cold; OTA1's reference, bias, cascode-bias and
       replica branches (about 13 uA) are never switched, so switching saves
       about a third of OTA1's current, not the half that the README stated.
       Both splits are read from the schematics' branch currents.
     - spends current the specification does not need (FOM 158.4 dB at tt)
     - OTA2 at the current its settling needs with margin, OTA1's always-on
       branches trimmed, every bias voltage kept (PR1), and the saving
       restated from a measured split.
     - top_dc's supply current split by block in a make target
     - open: later work, after the PD mode, because it changes the bias
       block's outputs
   * - BR1
     - The output chopper swaps OTA1's outputs with their CMFB caps while the
       summing nodes float, so an input chopper switched after it would carry
       a signal-dependent charge every cycle.
     - the chopped mode loses its noise shaping
     - Two chop phases from P1, input chopper first; OTA1's side of the output
       chopper kept light. Built with the CMFB caps on V1P and V1N, but the
       plan's timing (both swaps in P1) still leaked 0.57 to 1.36% of a step
       on the extracted integ1, because OTA1's switch-off itself moves the
       summing nodes apart by about 8% of v1; both choppers now swap in the
       restore gap, the input chopper 0.4 to 0.5 ns first (design note,
       "Chopping the first op-amp").
     - integ1_settle in both chop states (integ1_step_chop, integ1_chop_states),
       the clock bench's chop rows, top_chop, model_match_chop
     - in part (CI of 34027cf): the chopped whole circuit converts at every
       corner (top_chop: 0.00758 worst against 0.02, the chop phase moving 64
       times in 64 cycles), and the clock bench meets every chop row; the
       chopped steps miss 0.5% by up to 0.04 points (0.514% tt, 0.520%
       ss_cold, 0.539% ff_hot), a kick at each swap whose sign follows the
       swap, after eight recorded tries (doc/failures.rst), and the model
       misses the chopped transistors by 6.47 mV at tt (model_match_chop);
       both rows stay on signoff/pending
   * - BR2
     - A wake-up from an operating point shows none of a real sleep's drifted
       nodes, and clockgen would fire P2 at once on release.
     - wake-up shown from a state it never starts from
     - A known PD state and a counted start with P1.
     - a wake-up bench from leaked node voltages
     - open, for the PD mode
   * - BR3
     - The decimator knows nothing of the modes.
     - a wrong stored offset accepted
     - CHOP and PD are inputs of the decimator.
     - decim_bench cases
     - CHOP's case met: CHOP is an input, a change restarts the filter and
       aborts a calibration, and offset_stale marks an offset measured in the
       other mode (decim_bench, CI of 34027cf); PD is open
   * - BR4
     - The modes and the rest of the core add 7,000 to 9,000 CPU-seconds.
     - misses CI's 30-minute aim
     - A CPU line for each new bench, short chopped runs, faults at LVS or
       short benches.
     - CI's stage times
     - in part: the CHOP mode added about 5,300 CPU-seconds to the
       whole-circuit sign-off in the CI of 34027cf (3,223 of them the chopped
       offset deck in model_drift and model_offset), far over its 2,000
       (README, "CPU time"); its planted fault runs the clock bench alone;
       PD and the rest of the core are open
   * - BR5
     - The headroom repair's binding case ran only in the crossings, outside
       CI.
     - a repair that CI does not hold
     - The headroom row runs in CI with the supply at 1.62 V at every corner.
     - ota1_ac at every corner at 1.62 V (ota1_gain_swing_lowv)
     - met: 67.2 dB at ff_hot, 73.3 dB at tt and 76.4 dB at ss_cold with the supply at 1.62 V (CI run)

