Design note: from the published design to SKY130 at 1.8 V
==========================================================

mus2sdm keeps the loop of Park et al., "Second-order Sigma-Delta Modulator for
Mobile BMIC Applications": a second-order, single-bit, fully differential
switched-capacitor loop at 256 kHz with OSR 256, whose first op-amp is switched
off while its integrator samples (section II.2, Fig. 5). The published circuit
runs from 3.3 V in a 0.13 um process. Moving it to SKY130 at 1.8 V changed the
items below.

Loop coefficients
-----------------

We keep a = 0.25 and c = 0.5 and give the second integrator its own DAC
capacitor (b = 0.25), so the noise transfer is (1 - z^-1)^2 and the signal
transfer z^-2, as in the published equations (4) to (9). Both integrators are
delaying. The second integrator takes c v1(n) in P1, while the first op-amp is
off and its output holds v1(n), and takes -b y(n) in P2.

Supply and signal swing
-----------------------

Full scale is +/-0.9 V differential against a 0.9 V reference pair (REFP =
1.35 V, REFN = 0.45 V), about half the published swing. At -3 dBFS the
integrator outputs reach about 0.36 V per side, and at 1.62 V a folded cascode
has then only 0.36 V above its output for two PMOS devices, so the op-amp's
upper stack is biased close to weak inversion with a cascode bias that tracks.

First op-amp at the top of its swing
------------------------------------

What limits v1 is not where OTA1's output clips but where its open-loop gain
falls. We read the gain A against output swing from the unity-feedback DC
sweep of ota1_ac: the sweep holds the outputs at each level, the input left
over is vod/A, and measure/gain_curve.py takes dvod/dvin at each point. OTA1's
output range is quoted where A falls to 60 dB, and OTA2's where A falls 6 dB
below its balance gain (OTA2's errors are shaped by the first integrator, so
its absolute gain matters less).

The first cut used LVT PMOS cascodes. At ff, 1.62 V and 85 C, with the output
0.36 V above VCM, their Vds was about 0.16 V against a BSIM saturation voltage
of 0.15 V, their output conductance rose tenfold, and A fell from 69 dB at
balance to 54 dB. The same LVT devices leaked the floating outputs upwards
while the bias is off (1.33 V of output common mode at turn-on at ff_hot).
Wider LVT cascodes and lower branch currents won a few dB each. What worked is
a standard-Vt cascode (pfet_01v8, same 30/1 size, and its bias diode and
replica device to match): it holds its output resistance down to a much
smaller Vds, so A at balance rose to about 79 dB and the leak fell. The source
Vds resistor went from 95 to 75 um (0.13 V at ss_cold, 0.19 V at ff_hot), to
give the cascode the Vds that the sources did not need.

The gain at 0.36 V a side is a row of our own (ota1_gain_swing, 60 dB min),
run at every corner and again at every corner with the supply at 1.62 V, so
that the ff, 1.62 V, 85 C case is held by every sign-off. The model takes the
whole curve (see Behavioural model).

Capacitors
----------

The published design uses 2 pF sampling and 8 pF integrating capacitors (section
II.4). With half the swing, kT/C noise matters about four times as much relative
to the signal, but the band and OSR allow a smaller array: Cs1 = 1 pF per side
gives 8.8 uV rms in band at 85 C, about 94 dB below a -3 dBFS sine. Every ratio
is built from one 250 fF cap_mim_m3_1 unit (Cs1 4, Ci1 16, Cs2 2, Cs3 1, Ci2 4
units per side), with the top plates on the op-amp side.

Switches
--------

At 1.62 V and -20 C in the slow corner a standard-Vt transmission gate at
0.9 V is nearly off (about 50 kohm for 10 um devices), while LVT devices stay
under 2 kohm. Every signal switch is therefore an LVT transmission gate. The
published design switches at 3.3 V and has no such dead zone.

Switched op-amp restore
-----------------------

In the published timing (Fig. 12) the first op-amp turns on at the start of the
integrating phase. At 1.8 V with a constant-gm bias that loses a third of its
current in the slow, cold corner, that leaves too little of the 1 us settling
row. The op-amp enable (EN1) now rises as soon as sampling ends, and the clock
generator holds the integrating phase back by a restore gap (an RC delay on
res_high_po and MIM of about 150 ns at tt, 127 ns at ff_hot and 195 ns at
ss_cold). Because the delay is an RC, the bias block needs no current output
for a current-starved delay. The enable cuts only the tail and the cascode gates, so the
mirror gate lines stay at their operating points and the restore is a short
transient rather than a recharge of every bias line. The switched-capacitor
common-mode feedback refreshes from a reference branch that is never switched,
and its controlled gate is never driven by the enable, so the stored common
mode is right when the op-amp wakes.

Currents
--------

The published modulator draws 106 uA of bias and 31 uA of core current at
3.3 V (section III, Table 1). We budget 12 uA for the constant-gm bias, 60 uA
for the first op-amp while it is on (30 uA on average), 24 uA for the second
op-amp and about 1 uA for the dynamic comparator.

Comparator and DAC logic
------------------------

The StrongARM latch with an SR latch follows the published comparator (section
II.3.b, Fig. 9). It is clocked by CLKC, which rises a few gate delays after the
integrating phase ends and falls when the next sampling phase begins (P1E), so
the StrongARM evaluates for 12 to 20 ns while the second integrator's output is
still and sits in reset through P1, when that output moves. The NAND SR latch
holds Y in between, so Y changes only just after CLK rises and is stable around
CLK's falling edge, where the decimator registers it. The DAC gates take
both polarities (DP, DPB, DN, DNB), because an NMOS alone cannot pass REFP at
1.8 V.

Calibration short
-----------------

The zero-scale calibration needs the modulator's own input shorted. A static
transmission-gate pair per side ahead of the sampling switch selects VINP or
VCM (and VINN or VCM) under CAL.

Common-mode loops
-----------------

Each op-amp brings out the node of its CMFB sense capacitors (CMSENSE) and the
gates of its output sinks (CMGATE) as two ports, and its integrator joins them.
The published design shows the common-mode feedback only as a block; we want
its loop margin measured like the differential one, and an AC bench can only
break the loop at a node that it reaches on both sides.

Chopping the first op-amp (CHOP)
--------------------------------

With CHOP high, two choppers of LVT transmission gates inside integ1 swap
OTA1's inputs at the summing nodes and its outputs at V1P and V1N on every
other cycle, so OTA1's offset and 1/f noise reach the bitstream at fs/2, where
the sinc3 has a null whatever its phase. The input chopper's gates are sized
as the sampling gates (5/10 um), because they carry no DC current; the output
chopper's as the top-plate gates (10/20 um), because it sits inside the
integrating loop. The CMFB sense caps and the refresh caps' output side
connect to V1P and V1N, outside the chopper (ota1's SENSEP and SENSEN ports),
so the output chopper swaps no more than the drains of OTA1's output stack
and its own junctions. The CMFB only sees the common mode, which the swap
leaves alone, and Cs2 tracks v1 in P2, after the swap, so neither sees the
chopper.

The chop divider in clockgen is a master-slave flip-flop clocked by P1E and
by P1 delayed 40 to 70 ns through an RC. Its master is open while both are
high and its slave while both are low, so the two latches are never open
within 50 ns of each other, and the state moves as the slave opens, 40 to 70
ns after P1 falls. Both latches are gated NAND latches, and each latch node
carries about 35 fF of MOS capacitance to each rail. Its next state is CHOP
AND NOT state, and CHOP also gates the chop phase after the last latch, so
with CHOP low both choppers are straight whatever the latches hold, and with
CHOP high the divider toggles every cycle from the first, also when the
operating point leaves it undecided (the clock bench starts it from
mid-rail). With ngspice's default trapezoidal rule the latches rang at clock
edges in the long transients and the chop phase moved out of turn, which Gear's rule does not
do, so every CHOP-high deck (top_chop, top_match_chop and the model's chopped
decks) runs with method=gear (doc/failures.rst, "A latch that ngspice settled
in its other state"). Both chop
phases move together 36 to 57 ns after EN1 rises (ff_hot and ss_cold on the
clock bench), inside the restore gap and 90 to 136 ns before P2E rises, with
the input chopper 0.3 to 0.5 ns ahead of the output one.

This is later than the plan, which swapped the input chopper right after EN1
falls and the output chopper after it, while OTA1 is off. On the extracted
integ1 that leaked charge between the summing nodes at every swap: OTA1's own
switch-off moves its floating summing nodes apart by about 8% of v1 at
ff_hot (51 mV at v1 = 0.67 V) before any chopper moves, so the two gates that
trade places hold different charge wherever in P1 they swap. In the restore
gap OTA1 is back on and has pulled both summing nodes to the virtual ground,
so the gates hold the same charge. The input chopper swaps first, and the loop
is then positive only until the output chopper follows half a nanosecond
later; the summing nodes stay isolated throughout, so the excursion costs no
charge, and OTA1 settles it before P2E rises (85 to 134 ns later). The
attempts on the way are in doc/failures.rst ("A chopper that leaked v1").

What chopping leaves is the offset of the gates outside the chopper (the
sampling and top-plate gates and the calibration mux), the charge that the
input chopper's own gates inject into the summing nodes at each swap, and any
difference between the two cross pairs of capacitance from OTA1's inputs to
its outputs (see the layout section below). The last shows as a step error
only in an integration that follows a swap:
integ1_settle makes each of its two steps from the walked state in both chop
states, and the worst of them is 0.514% at tt, 0.520% at ss_cold and 0.539% at
ff_hot (integ1_settle, extracted integ1, schematic clockgen, clean-clone CI of
34027cf), against 0.01 to 0.02% for the unchopped steps. The step that
follows no swap is as good as an unchopped one; a swap from straight to
crossed moves v1 by about -0.9 mV less 0.2% of v1, and the swap back by about
+0.5 mV (doc/failures.rst); on integ1's schematic the chopped steps are
within 0.012%. That is just over the 0.5% of integ1_step, so
the chopped steps have a row of their own (integ1_step_chop), which stays on
signoff/pending. The chopper also costs integ1_settle 11 ns at ss_cold
(0.7146 to 0.7254 us), from its gates' load on the loop.

Layout of the first integrator
------------------------------

integ1 is drawn by layout/integ1.tcl and ota1 by layout/ota1.tcl, both from
the kit's device generators in Magic. The 40 units of Cs1 and Ci1 form a 10 by 4
common-centroid array with a ring of dummies, Cs1 in the two centre columns and
the P and N units of Ci1 alternating like a chessboard, so that every group has
its centroid at the array's centre. Every net of the array runs on metal 3
tracks in the channels between the rows, each beside its own side's units, with
VSS tracks between the top-plate and bottom-plate tracks, and the tracks meet
in metal 4 trunks beside the array, the summing nodes innermost. The P-side switches sit on the
left and the N-side switches mirror them on the right. ota1's input pair is an
A B B A row of four halves with a dummy at each end, and its two output
branches mirror each other about the pair's axis.

The chopper is drawn in two mirrored halves beside ota1, each holding the
gates on its own summing node and its own output, so the op-amp nets of the
far side cross over ota1 on metal4. Whatever capacitance joins OTA1's own
inputs and outputs, the chopper moves from beside one side's Ci1 to the
other's at each swap, so the two cross pairs (OTAINN with OTAOUTP, OTAINP with
OTAOUTN) must match. The crossing lines give 5.12 against 1.46 fF, which is
what kicks v1 at each swap and costs the chopped steps their 0.5%. A metal4
VSS shield between the input and the output lines, tried, brought the two to
1.62 and 1.41 fF and met the chopped steps, but its sign-off failed in top_chop
and it was not kept (doc/failures.rst, "A chopper that leaked v1").

On the extraction each summing node carries about 347 fF, most of it the fringe
between each MIM unit's plates, which adds to Cs1 and Ci1 in the same
proportion. The settled steps still agree with a(x - y) within 0.08%.

integ2 is drawn by layout/integ2.tcl in the same way, 156 by 169 um. Its 14
working units (Ci2 4, Cs2 2 and Cs3 1 a side) sit in a 9 by 4 array with a
ring of 22 dummies. Ci2 and Cs2 of both sides have their centroids exactly at
the array's centre; Cs3 has one unit a side, so the two Cs3 units share the
centre column half a row above and below the centre. Every top plate runs into
the centre channel and every bottom plate into the outer channel of its row,
and the centre channel reads the same turned over with P and N swapped, so
the two summing nodes have equal routes and neighbours (126.3 fF each on the
extraction). The switch banks mirror each other as in integ1, and ota2 sits
below them.

The comparator is drawn by layout/comparator.tcl, 22.6 by 27.0 um. The
StrongARM is mirrored about its tail, which is split into two 1 um fingers on
the axis, with the input pair (a dummy at each end), the cross-coupled NMOS and
the PMOS row above it. The outp and outn straps cross once on the axis, and
CLKC comes round the outside of the core, because a riser on the axis coupled
to one output more than the other and gave 0.7 mV of offset in the first cut.
The buffers and the SR latch sit above the shared VDDA rail.

ota2 is drawn by layout/ota2.tcl in the same way, 68 by 59 um. Its input pair
is one row of eight 4 um fingers, two for each of XM1A, XM2A, XM2B and XM1B,
so that each fold node has two inner drain stripes, with a dummy at each end.
Its sources, cascodes and sinks mirror each other about the pair's axis, and
the extraction puts about 20 fF of wiring on each output.


Behavioural model
-----------------

model/sdm_model.sv updates both integrators once a clock cycle, as P2 ends,
and the comparator 20 ns later, in the order of the phase table. Each
integrator computes

    v(n+1) = p v(n) + g (Cs/Ci) (x + e_s) - g (Cd/Ci) y Vref + g q_a/Ci

clipped where its op-amp's gain table ends. Cs samples the input, Cd takes
the DAC charge and Ct is all that switches onto the summing node (Cs1 is all
three in the first integrator; Cs2, Cs3 and both in the second). Cp is the
wiring at the summing node and Cin the op-amp's input. The finite gain A and
the feedback factor beta = Ci/(Ci + Ct + Cp + Cin) give g = k/(1 + 1/(A beta))
and p = (1 + (1 + (Cp + Cin)/Ci)/A)/(1 + 1/(A beta)), where k, the settled
step, takes up what the transistors' measured step adds. A is not one
number: each integrator carries a table of its op-amp's gain against output
swing a side, from the unity-feedback sweep at the corner (25 mV steps, down
to where the gain falls to 20 dB or the sweep ends). The v(n) term of p takes
A at v(n), and the v(n+1) terms take A at v(n+1), found in three passes,
because the summing-node error at the end of each integration is the output
over the gain at that output. So the SNDR rows see the gain fall with swing,
and the integrator clips only where the table ends. e_s is kT/C noise,
sqrt(4kT Ct)/Cs. q_a is the charge that the op-amp's own error e (offset,
white and 1/f noise) leaves on Ci:

    q_a = Ct e(n) + (Ci + Cp) (e(n) - e(n-1)) + Cin (e(n) - e(n-1))

A steady offset reaches v through Ct alone, and the noise's change from
cycle to cycle is shaped away from the band.

With CHOP high the chopper swaps OTA1's inputs and outputs between
integrations, so the summing nodes see s(n) e(n), with s = +1 when the
chopper is straight and -1 when it is crossed. Cin moves with the op-amp, so
it keeps seeing e in the op-amp's own terms:

    q_a = Ct s(n) e(n) + (Ci + Cp) (s(n) e(n) - s(n-1) e(n-1)) + Cin s(n) (e(n) - e(n-1))

and p takes Cp - Cin in place of Cp + Cin. OTA1's offset then moves v by
about (2 Ci + Ct)/Ci times the offset with alternating sign, which two cycles
cancel; this ripple is what model_match_chop compares. With CHOP high the
transistors also lose a share L of v1 each cycle, 0.13, 0.20 and 0.15% at
tt, ss_cold and ff_hot (model bench, integ1_steps_chop, CI of 34027cf)
against 0.01% from OTA1's finite gain, and the model takes it into p as
measured (p - L). It comes at the swaps, with a kick whose sign follows the
swap (doc/failures.rst, "A chopper that leaked v1"); its cause in the circuit
is not known yet, and model_match_chop shows the top-level run losing about
0.05% a cycle more than the decks (6.47 mV at tt, over its 5 mV). The model takes
+chop, and +chop_start=1 to start crossed, because the circuit's divider may
start in either state.

The model benches take their parameters from block runs at their own corner
and mismatch sample:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - unit capacitor
     - model/decks/mim_unit.sp (AC current of one unit)
   * - unit counts of Cs1, Ci1, Cs2, Cs3, Ci2
     - the cells file: the extractions of integ1 and integ2, or their schematics
   * - fringe of each capacitor, Cp of each integrator
     - the extracted capacitors at each summing node, sorted by their far end (blocks.summing_node): between the two plates of a capacitor, part of it; to the other side's far plate, less of it and twice at the node; to the other summing node, twice at the node; within the nets joined while integrating, not seen; every other one, Cp. A schematic holds none
   * - Cin of each op-amp
     - model/decks/ota1_loop.sp and ota2_loop.sp: gate current of the voltage injection at 100 kHz, one side (ota2 in its P1 configuration)
   * - A at balance, white and 1/f noise of each op-amp
     - the same decks: ota1_ac's and ota2_ac's circuits, differential loops and .noise, without their common-mode loops and supply current
   * - A against output swing of each op-amp
     - the same decks' unity-feedback DC sweep (ota1_gain.txt and ota2_gain.txt), the worse of OTA2's two configurations
   * - k of the second integrator
     - integ2_settle (steps against c and b, mean of the two) in model; elsewhere integ2's steps in the CHOP-low run of the offset deck (P2s of integrations 2 and 3, P1s after integrations 2 and 4), read against v1 at the end of integration as the model has it
   * - k of the first integrator, CHOP low
     - model/decks/integ1_steps.sp (integ1_settle's input and reading of its two full-scale steps from v1 near zero, run to cycle 12) in model and model_match; the DAC step of the CHOP-low offset run in model_offset, model_cal and model_drift
   * - k and L of the first integrator, CHOP high
     - model/decks/integ1_steps_chop.sp (the same steps with CHOP high, each read against the integration two before it, in the same chop state and at the same y, and the two solved for k and L from where each pair starts) in model and model_match_chop; the DAC steps of the CHOP-high offset run (integrations 4 and 6, and 5 and 7, solved the same way) in model_offset, model_cal and model_drift
   * - raw offset, OTA1 and OTA2 offsets, CHOP low
     - model/decks/integ1_offsets.sp (CAL low, integrations 3 to 7, started with the CMFB gates settled)
   * - offset left by chopping
     - model/decks/integ1_chopped_offset.sp: CHOP high, integrations 4 to 7 with y in pairs, so that each chop state takes both DAC levels, with L at each integration's start put back
   * - input with CAL high
     - model/decks/integ1_offsets_cal.sp: integ1_offsets, then the same run with CAL high and +FS at the pins in the same ngspice start, in the benches that calibrate (model_offset, model_cal, and model_drift at 27 C); with CHOP high, the offset left by chopping plus the same CAL-high input
   * - comparator offset
     - model/decks/comparator_offset.sp (slow ramp)

Every offset deck first runs two cycles and starts its measured runs with
both op-amps' CMFB gates where those cycles leave them. From the operating
point the gates sit near 1 V, both op-amps pull their outputs to about
0.25 V as they switch on, and Ci1 drags the summing nodes' common mode with
them to 0.40 V. Only the Cs1 top plates bring it back, by about 14% a cycle, so
the raw offset then moves for some 25 cycles (ff_hot sample 1, integ1 on its
schematic: 0.92 mV over integrations 3 to 7 against 1.04 mV from integration
7 on). Started settled, integrations 3 to 7 read 1.043 mV, and two runs of
the same timing still give the CAL-high input as their difference. The
first two cycles cost about 5 CPU-seconds at a 100 ns step.

The calibration benches need only the difference between the CAL-high input
and the raw offset, which two runs of the same timing give within a
microvolt. The model reads the CAL-high input only when a calibration first
samples it, so the benches that never calibrate run integ1_offsets alone.
In the first integrator the sampling and top-plate capacitors are the same
Cs1, so the model's input switch offset and OTA1's offset enter in one place
with CHOP low, and only their sum, the raw offset, reaches V1.

The calibration bench also runs once more at nominal mismatch alone, as the
bench model_cal, and its residual is a row of our own (offset_cal_nominal,
50 uV max). This is the figure that the planted fault of the calibration mux
moves: with the patch applied, model_cal at tt read 272.6 uV and refused the
calibration, against 12.6 uV without it (the drawn cells extracted, bias,
clockgen and daclogic on their schematics). The fault then costs three short
model runs instead of thirty mismatch samples.
