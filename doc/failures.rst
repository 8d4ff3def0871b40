Design failures
===============

Each entry is a failure met while building the modulator, with its cause and
the fix that went in.

Standard-Vt switches at mid-rail
--------------------------------

A 10 um standard-Vt transmission gate at 0.9 V measured about 50 kohm at
ss_cold (1.62 V, -20 C), so sampling 1 pF would have taken most of a phase.
Near mid-rail at low supply neither device has gate drive above its body-raised
threshold. Every signal switch of both integrators is now an LVT transmission
gate, which stays under 2 kohm there.

Low op-amp gain from LVT current sources
----------------------------------------

The first cut of ota1 had 48 dB of gain. The pfet_01v8_lvt top current sources
saturate softly (gds of 21 to 26 uS at Vds = 0.16 V even at L = 2 um) and set
the output resistance. The sources are now pfet_01v8 with about 0.18 V across
them, set by the resistor in the cascode bias, which gives 67 to 71 dB.

CMFB reference replica off by 70 mV
-----------------------------------

The replica branch that makes the CMFB reference used single narrow devices
against 10 to 30 um fingers in the output branch, so its gate voltage did not
match and the output common mode sat at 0.83 V. The replica now uses the
branch's finger widths and scales by stacking units in series (both op-amps).

Bias lines kicked by the enable
-------------------------------

Large PMOS sources (W = 120 um, L = 2 um) pulled the source bias line 3% off at
every EN1 edge, and the NMOS decoupling on the cascode line was barely inverted
at ss_cold. The sources were reduced to W = 60 um, L = 1 um in six fingers, and
the cascode line's decoupling became an LVT PMOS capacitor. The cascode line
still recovers only to within 4.5% 100 ns after EN1 rises at ss_cold, which
integ1_settle covers.

SR latch loading the StrongARM outputs
--------------------------------------

With the latch gates driven straight from the StrongARM outputs, the latch's
held state loaded the two outputs unequally, and every 1 mV decision repeated
the result of the previous large input. Equal two-inverter buffers now sit
between the StrongARM and the NAND SR latch.

Numerical artefacts in block benches
------------------------------------

Several figures first came from the simulator rather than the circuit:

* The bias start-up current rang by about 5% at ss_cold with trapezoidal
  integration while the gate lines moved only microvolts. The bench uses Gear
  integration.
* A 1 mV comparator decision after a large input came out wrong with 1 ns or
  0.2 ns maximum steps and right with 0.05 ns. The bench sets trtol=1, which
  gives the fine-step result in a fraction of the time.
* Edges in the clock bench at the default reltol were up to 1.7 times those at
  reltol=1e-4, which the sign-off runs use.
* The calibration short read 0.12 mV of input at reltol=1e-4, against 1.3 uV at
  reltol=1e-5. The two runs it compares differ by less than what 1e-4 resolves,
  so cal_short sets reltol=1e-5.
* Inductors of 1e12 H used for the op-amps' DC operating point made the ff_hot
  transient jump at t = 0. The AC benches use noiseless 1 Gohm resistors, which
  do not touch gain or noise taken at the op-amp pins.

Settling measured across the top-plate switch opening
-----------------------------------------------------

integ1_settle first took the settled value 5 ns before P2 fell, after P2E had
already opened the top plates. The switch's charge injection then moved the
output by more than 0.1% of the step at the very end of the phase, and the
settling time read as the whole phase (1.94 us). The settled value is now taken
2 ns before P2E falls, which ends the charge transfer.

Settled step measured from a drifted start
------------------------------------------

integ1_settle first took each step from the output at EN1's rise. The outputs
float while OTA1 is off and drift by up to 180 mV in common mode and by
several millivolts differentially (9 mV over one P1 in the case traced at
ff_hot), which OTA1 takes back when it wakes, so the up
step read 3.7% short although the integrator's charge was right. Each step now
starts where the previous integration ended (2 ns before the previous P2E
falls), and the steps agree with a(x - y) to 0.04% at every corner.

Measurements in ngspice control blocks
--------------------------------------

Results of .meas lines outside .control could not be read inside it in batch
mode, so figures built on them came out empty. Every bench now measures inside
.control, and thresholds come from a source voltage (half of the board supply)
because parameters do not expand there.

Latched comparator flipped at CLK's falling edge
-----------------------------------------------

The first whole-circuit runs read a mean of 0.257 at tt and 0.287 at ff_hot
for an input of 0.25, while the first integrator's charge per cycle agreed with
a(x - y) to 0.1 mV. The bitstream showed Y changing right at CLK's falling edge
in about one cycle in five at tt. At that point the StrongARM had been latched
for 1.9 us with the second integrator's output moved by 250 mV to the other
sign during P1, and its internal nodes were floating. The same 30 cycles gave
no flip at reltol=1e-4, with trtol=1 or with Gear integration, so the flips
came from the simulator's steps across the clock edges rather than from a
mechanism we could find in the circuit. Gear integration alone still let one
flip in about 200 cycles through on the full run.

CLKC now falls when P1E rises, so the StrongARM evaluates only in the gap after
P2, while its input is still, and is reset (every node tied to VDDA) through P1,
while the SR latch holds Y. This also keeps the latch's kickback off the second
integrator while it integrates. With that and Gear integration, one flip still
came through in a whole sign-off run (ff_hot, cycle 117), and a rerun of the
very same deck did not reproduce it. The measurement fails a run in which Y
crosses half supply within 250 ns of a sampling edge, so such a flip can never
pass as a figure, and top_dc now runs at the sign-off reltol of 1e-4 with Gear
integration, where the three corners ran clean. That roughly doubles its CPU
time (see top_dc_cpu in the pending list).

Looking for a circuit cause first, we gated the SR latch's set and reset with
CLKC. That made no difference to the flips and was taken out again.

Latch flipped inside a long time step
-------------------------------------

top_dc at ss_cold took 975 s at reltol=1e-4 with Gear integration and a 10 ns
maximum step (360,393 time points, 78,352 of them rejected, 1,290,600
iterations), with other runs beside it. To find a faster setting we ran the
whole bench with longer maximum steps. Every run below that read a flip failed
its measurement, because Y crossed half supply about one restore gap after CLK
fell, which is where P2E rises.

.. list-table::
   :header-rows: 1

   * - Integration, reltol, maximum step
     - Time points at ss_cold
     - CPU at ss_cold
     - Result
   * - Gear, 1e-4, 200 ns
     - 281,509
     - 922 s
     - flip at ss_cold, cycle 163
   * - Gear, 1e-3, 200 ns
     - 82,157
     - 422 s
     - flip at ss_cold, cycle 25
   * - Gear, 1e-3, 50 ns
     - 95,777
     - 342 s
     - flips at ss_cold (cycle 103) and tt (cycle 91)
   * - trapezoidal, 1e-3, 200 ns
     - 42,348
     - 166 s
     - flip at ss_cold, cycle 2
   * - trapezoidal, 1e-3, 200 ns, trtol=1
     - 162,273
     - 541 s
     - flip at ss_cold, cycle 164
   * - trapezoidal, 1e-4, 200 ns
     - 190,488
     - 627 s
     - flips at tt (cycle 61) and ff_hot (cycle 86)
   * - trapezoidal, 1e-3, 200 ns, breakpoints every 10 ns for 300 ns after each CLK edge
     - 118,743
     - 277 s
     - flip at ff_hot, cycle 151, at the sampling edge
   * - trapezoidal, 1e-3, 20 ns
     - 81,092
     - 253 s
     - clean at all three corners

These runs were made on the schematic with several benches running side by
side, so the CPU times are comparable only with each other. The first two rows
still had the first integrator's estimated wire loads, which the later ones no
longer had. The flip at cycle 2
was traced in a three-cycle copy. One accepted step ran from 8.0102 us, with
the restore inverter's output at 0.92 V, to 8.0438 us. In that single step P2E
rose and the NAND latch came out in its other state, while its set and reset
inputs both stayed high and VDDA stayed at 1.620 V. The latch has no path from
P2E, so the step took Newton's iteration across the edge into the other stable
state. P2E is started by the restore RC crossing a threshold, which no source
breakpoint marks, so breakpoints on the bench's own edges cannot catch it.

top_dc now runs with the default trapezoidal integration at reltol=1e-3 and a
20 ns maximum step. The measurement still refuses a run in which Y moves near a
sampling edge, so a flip can never pass as a figure.

Input coupling read as slow settling on the extraction
------------------------------------------------------

On the extracted first integrator, integ1_settle first read 0.97 us at all
three corners, against 0.35 us at tt on the schematic. The integration itself
reached 0.07% of its final value 0.4 us after switch-on. The bench changed the
input halfway through P2, and 0.37 fF of wiring between each input and its
summing node kicked the output outside the 0.1% band for a moment. Then 0.3 mV
of step came in after the band was entered. The input now moves 40 ns after CLK
rises, as sampling starts, so that the coupled charge lands in the next step
rather than inside a measured integration. The settling on the extraction is
now 0.26 to 0.67 us.

Magic wrote a resistor layer only once
--------------------------------------

Within one Magic session, every GDS written after the first lost the
res_high_po marker layer, and LVS then saw ota1's resistors as generic poly.
The layout script writes ota1's GDS from a second Magic run.

A second common-mode loop in the AC bench
-----------------------------------------

The first common-mode loop measurement in ota1_ac rose at 20 dB a decade up to
30 kHz, and its first 0 dB crossing came at 268 Hz, so the margin read from it
was meaningless. The behavioural source that holds the CMFB gate at its DC level
also followed the output common mode in the AC run, and closed a second loop
around the one under test. It now sees the output common mode through a low-pass
of about 1e-13 Hz, and the phase margin is read at the last crossing. Both AC
benches do this.

Calibration input read across a settling offset
-----------------------------------------------

The first deck for the model's calibration input ran one transient with CAL
low for eight cycles and CAL high for the next eight, and read the input during
calibration as 40 uV below the raw offset. Run with CAL low throughout, the
same two windows differed by as much. After switch-on the integrator's offset
still settles for some tens of cycles (0.3 mV falling towards 0.1 mV at tt,
with the common-mode loops), so two windows of one run never see the same
offset. The deck (model/decks/integ1_offsets.sp) now makes two runs of the same
timing, CAL low with both pins at VCM and CAL high with +FS at the pins, and
takes their difference over the same cycles. At reltol=1e-4 that difference
comes out within a microvolt of a run at 1e-5 (-4.3 against -4.0 uV), so the
default tolerance serves.

Model block runs stalled in one ngspice start
---------------------------------------------

The model's block decks were first sourced one after another into a single
ngspice start. At -20 C and 85 C in model_drift, ota2_ac then spent minutes in
thousands of gmin steps, while the same deck alone took 2.7 s. Options that a
deck sets, such as KLU in the integrator decks, stay set for every deck
sourced after it, and KLU breaks .noise. Each deck now has its own ngspice
start, which costs about half a second a deck.

Model match lost to the simulator's tolerance
---------------------------------------------

model_match first ran the whole circuit at reltol=1e-3, as top_dc does. The
model then drifted from the transistors' V1 by up to 5.0 mV over the 64
integrations at tt, because V1 itself carried the error of the run. At
reltol=3e-4 the error was 2.4 mV and at 1e-4 it was 1.3 mV, with no drift
left. The transistor run of model_match uses 1e-4 and takes about 3 minutes a
corner.

Op-amp range sweep slow under the HSPICE compatibility mode
------------------------------------------------------------

signoff runs ngspice with ngbehavior=hsa. In that mode every point of the
unity-feedback DC sweep in ota1_ac and ota2_ac needed a gmin stepping, and
ota2_ac took 2 min 13 s against 4 s without it, which the model's 40 mismatch
runs could not afford. The options tried (itl1, itl2, gmin, rshunt, noopiter,
source stepping) changed nothing. The sweep now takes 50 mV steps and the 1%
point of the incremental gain is interpolated between them. OTA1's range at
ss_cold reads 0.551 V against 0.550 V from 5 mV steps, and ota2_ac takes about
12 s.

Offset drift over the stretch limit
-----------------------------------

model_drift calibrates at 27 C and reads the calibrated offset at -20 and
85 C. Under mismatch at tt the largest change was 1.54 uV/C against the
stretch limit of 1 uV/C (0.41 uV/C nominal, from signoff sim of model_drift at
tt), and 1.17 uV/C after OTA1's cascodes became standard-Vt (CI run of
c4089a9). The residual follows the
first integrator's raw offset, which moves by several tens of microvolts across
the range in some samples. Calibrating again at the temperature of use removes
it. The row is a stretch row and gates nothing; no change was made for it.

Output range read as a 1% point
-------------------------------

ota1_ac and ota2_ac quoted each op-amp's "output range" where the slope of the
unity-feedback sweep, A/(1 + A), fell 1% below its value at balance. That is
where A itself has fallen to about 40 dB, not a 1% loss of gain, so the figure
read as a comfortable margin while OTA1 had only 54 dB at v1's peak swing at
ff, 1.62 V and 85 C. The benches now write the sweep, measure/gain_curve.py
takes A = dvod/dvin at every point, and they print A at balance, at 0.36 V and
at 0.40 V a side, with OTA1's range where A falls to 60 dB and OTA2's where it
falls 6 dB below balance. OTA1's sweep takes 25 mV steps over +/-1.4 V, which
read 0.5 dB higher at 0.36 V a side than 50 mV steps at the ff, 1.62 V, 85 C
crossing; OTA2's keeps 50 mV steps, because each of its points costs about
0.4 s and ota2_ac runs in every model sample.

LVT cascodes out of saturation at the top of the swing
------------------------------------------------------

With the outputs 0.36 V from VCM at ff, 1.62 V and 85 C, OTA1's LVT PMOS
cascodes had 0.16 V across them against a saturation voltage of 0.15 V, and
their output conductance rose from 2 to 20 uS, which took A from 69 to 54 dB
(ota1_ac on the schematic, scratch runs). Wider LVT cascodes (90 um), a shorter
source resistor and a seventh tail unit each won 1 to 4 dB, and a smaller
source Vds cost gain at balance. Standard-Vt cascodes of the same size gave
80 dB at balance at tt and 67 dB at 0.36 V a side at the crossing (ota1_ac,
extracted), and the source resistor went from 95 to 75 um. They also cut the
upward drift of the floating outputs while the bias is off (output common mode
at turn-on 1.15 V against 1.33 V, integ1_settle at ff_hot on the schematic).

Common-mode injections left on in ota2_ac
-----------------------------------------

ota2_ac switched its differential current injections off with
`foreach name ... alter @$name[acmag] = 0`, and ngspice does not expand the
variable inside the instance parameter, so a 1 A differential injection stayed
on through the common-mode runs. The schematic's symmetry hid it; on the
extraction the common-mode phase margin read 382.9 degrees at tt. Each
injection is now switched off by name, as in ota1_ac.

Comparator offset from the clock route
--------------------------------------

The first drawn comparator brought CLKC up the StrongARM's axis and crossed the
outp and outn straps at two heights. outn then coupled 0.055 fF more than outp
to CLKC, and the extracted comparator had about 0.7 mV of offset at tt, close
to the 1 mV decisions of its bench. CLKC now comes round the outside of the
core and the straps cross once on the axis, which leaves 0.013 fF of
difference and 0.10 to 0.20 mV of offset at the three corners.

Sign-off time-outs set with too little headroom
-----------------------------------------------

The model benches' time-outs were set at about 1.3 times their runs in the CI
that set them (model_match 12 minutes against 570 s). A clean-clone CI of
bfb6747 on another machine of the same kind gave model_match no value at any
corner, because each run passed its time-out (RV8). On the machine of this
change the unchanged sign-off (``signoff run signoff/mus2sdm.toml`` of
bfb6747 alone, with some scratch runs beside it for part of the time) took
58 minutes 49 s and 20,087 CPU-seconds and failed: model, model_match and 8
of the 10 model_drift samples passed their 10- and 12-minute time-outs, and
top_dc took 1,080 s a run against 454 s in the CI of c4089a9, so this machine
runs these decks about 2.3 times as slowly. Every command bench's time-out is
now at least twice its longest run in the clean-clone CI named in the README,
and the model benches run only the block decks that their parameters need.

Shortened decks that moved the offsets
--------------------------------------

Two ways of making the offset decks cheaper were tried on scratch copies and
dropped, because each moved a figure by more than the 2 uV that an offset may
move. With a 50 ns maximum step instead of 20 ns, integ1_offsets took 10%
fewer iterations and its raw offset moved by 3.7 uV and the calibration input
by 11 uV (tt sample 1). With a 5 ns maximum step instead of 2 ns, cal_short
took 28% fewer iterations and its input figure moved from 2.9 to 5.8 uV (tt).
A comparator_offset ramp over -30 to +30 mV instead of -50 to +50 mV, with the
decisions at the same input levels, moved one sample's offset by 40 uV,
because a decision made with a small overdrive lands at another time. The
decks keep their steps and ramps.

The CAL-high run was also first split into a deck of its own, one ngspice
start apart from the CAL-low run. At tt the calibration input came out within
a nanovolt of the single start, but in the clean-clone CI of 8b23d20 it moved
by up to 3.1 uV at ff_hot (ff_hot sample 7: -14.310 against -11.171 uV), and
the calibrated offset by up to 3.3 uV (25.293 against 21.987 uV). Both runs
are again made in one start (model/decks/integ1_offsets_cal.sp), which gives
the figures of before to the last digit (model_cal at ff_hot, signoff sim:
24.308 uV and -13.155 uV, as in the unchanged sign-off); the CAL-low run
alone, for the benches that do not calibrate, is the same first run.

Op-amp gain sweeps that start cold at every point
-------------------------------------------------

The op-amp decks' gain-against-swing sweeps are one ``dc`` analysis each, but
under the simulator's HSPICE compatibility mode, which the sign-off sets, ngspice
solves every point of a DC sweep as a new operating point from its junction
start values (in ngspice's DC transfer-curve code the compatibility flag calls
the whole operating-point search at each point instead of a Newton solve from
the last point). The op-amps in unity feedback do not converge from that start,
so every point takes a dynamic gmin stepping: 57 of them in OTA2's sweep, 117
notes in OTA1's log of 113 points, about 550 Newton iterations a point. The
sweep is 17 of OTA1's 18 s and 21 of OTA2's 24 s on an idle core, and the
op-amp decks took about 4,000 of the 24,516 CPU-seconds of the CI of 7c60bae
(summed from its run folders' file times), so the sweeps about 3,500.

Tried on OTA2's loaded deck at tt sample 3 (model_offset's copy from that CI),
with the same initialisation file as the sign-off, counting the gmin steppings
and the analysis time of an operating point and the sweep (28 s as it stands):

- node sets from the operating point on every node: 26 steppings, 20 s; on
  the op-amps' and bias block's inner nodes only: 45, 39 s; on the bias block
  alone: 55, 30 s. Node sets that hold at one corner and sample would also
  be wrong at the others.
- ``itl1`` of 400 or 1,000: 56 and 49 steppings, 54 and 79 s.
- ``gminsteps`` of 0, 5 or 10 (source stepping, or the older gmin stepping):
  no dynamic stepping, 47 to 84 s.
- ``gminfactor`` of 3, 100 or 1,000: every point stepped, 22 to 28 s.
- the common-mode feedback source and the bias block each replaced by a
  fixed source, and the 1 Gohm DC feedback by 1 Mohm: every point stepped.

None removes the stepping, and none was kept. Fewer points would move the
gain tables that the model reads (central differences on 25 and 50 mV steps),
so the sweeps keep their steps. Without the compatibility mode the same sweep
takes 0.8 s, but the sign-off's mode is not the decks' to change.

A chop divider that toggled twice a cycle
-----------------------------------------

The first chop divider was a transmission-gate master-slave flip-flop clocked
by a local inverter from EN1. EN1 has slow edges under OTA1's switches, and
while the clock crossed mid-rail both latches were partly open, so the new
state raced through to the output. The master's input gate and the slave's
keeper also shared one node, driven by a weak inverter, so as the clock fell
the master pulled the slave towards its threshold (the slave at 1.40 V at tt
in one run of the model's chopped steps deck). At EN1's rise the input chopper
swapped back, in the middle of a cycle and after the output chopper had moved the
floating summing nodes apart. integ1_settle's chopped steps lost about 2.5%
of v1 at each swap (schematic, tt). Two long-channel inverters in the
feedback did not stop it on the extracted integ1, because the race runs
through the master and slave gates alone. The divider was then clocked by P1
and P1E, its master open while both are high and its slave while both are
low, with P1 trailing P1E by 9 to 16 ns on both edges. That held in
integ1_settle, but top_chop, whose time steps reach 20 ns at reltol 1e-3,
took both edges in one step twice in 80 cycles at ss_cold and toggled the
divider in the middle of a cycle (66 moves of the chop phase where 64 were
due). P1 now reaches the divider through a 40 to 70 ns RC, so the latches are
never open within 50 ns of each other. The row integ1_chop_states checks the chop state of each
chopped step, and the clock bench counts the chop phase's moves against EN1.

A latch that ngspice settled in its other state
-----------------------------------------------

Twice more the chop state moved out of turn in the long transients, while the
clock bench, at 0.5 ns steps, never showed it. With keepers of l = 0.5 um the
slave latch flipped at ss_cold in integ1_settle about 10 ns after it closed,
with nothing driving it, and with full-strength keepers top_chop still counted
63, 66 and 65 moves of the chop phase where 64 were due. Clocking the divider
from P1 delayed by 40 to 70 ns and building it of gated NAND latches mended
ss_cold and ff_hot but not tt (69 moves in top_chop, and three chopped steps
of integ1_settle in the wrong state). At tt the master latch took its input
as P1E rose, with its enable low throughout. The same integ1_settle at tt
with a 3 ns step in place of 10 ns put every chopped step in its state, and
the clock bench at 10 and 20 ns steps toggled correctly, so this is the
simulator settling a closed latch on the wrong side at a clock edge, with the
latch nodes' few femtofarads no weight against a long step. Each latch node
now carries about 35 fF of MOS capacitance to each rail, and integ1_settle at
tt then put every chopped step in its state. top_chop at tt still counted 71
moves where 64 were due, with its steps capped at 10 ns instead of 20 ns and
its tolerance at reltol 1e-3.

The trapezoidal rule, ngspice's default, was the cause: it rings on stiff
nodes, and a latch node that rings past its trip point at a clock edge settles
on the other side. top_chop at tt, signoff sim, with its steps and tolerance
unchanged: with trtol 1 in place of 7 the chop phase still moved 67 times;
with Gear's rule (method=gear) it moved 64 times, as it did at ss_cold and
ff_hot, and dc_quarter_chop read the same 0.00189 at tt as with the
trapezoidal rule. The run took 10 min 19 s against 13 min 6 s with trtol 1,
side by side on the same machine. top_chop now runs with Gear's rule, and its
row top_chop_moves counts the moves from both sides (64 at least and at most).
Gear's rule is not the whole cure: with integ1 drawn with a shield (the ninth
try in "A chopper that leaked v1", CI of 72c0228), top_chop at ss_cold again
counted 65 moves in 64 cycles. What is left of the latch's behaviour in the
long transients is not yet understood.

A calibration that the chop divider spoiled with CHOP low
---------------------------------------------------------

The first whole sign-off of the CHOP mode (clean-clone CI of a4fc338) failed
the locked offset_cal row in the default mode: 1767, 3625 and 2810 uV after
calibration at tt samples 1, 5 and 9, and 423 uV at ss_cold sample 1, where
the mode had read tens of microvolts before. The tt sample 1 decks read a
calibration input of -1.758 mV against a raw offset of under 1 mV. With CHOP
low the divider shifts in zeros, but the chop phases were taken from its last
latch alone, and in the long calibration transients that latch moved out of
turn (the same move as in "A latch that ngspice settled in its other state"),
so one of the runs integrated with the chopper crossed and carried OTA1's
offset with the wrong sign. CHOP now gates the chop phase itself (a NAND of
the last latch and CHOP before the phase drivers), so that with CHOP low the
chopper is straight whatever the latches do. Checked by signoff sim:
clockgen at the three corners meets every chop row, and model_offset at tt,
samples 1 to 5, reads 9.8 to 24.6 uV after calibration with integ1_offset
at 2.83 mV or less.

A chopper that leaked v1
------------------------

With the input chopper swapping just after EN1 falls and the output chopper
after it, as planned, the extracted integ1 lost charge between its summing
nodes at every swap, and an integration that followed a swap made its step
with an error that followed v1. Looking at the waveforms at ff_hot showed why:
OTA1's own switch-off moves its floating summing nodes apart by about 8% of
v1 (51 mV at v1 = 0.67 V) within a nanosecond of EN1 falling, before any
chopper moves, so the two gates that trade places hold different charge
wherever in P1 they swap. Each try below was run as integ1_settle at the three
corners (extracted integ1, schematic clockgen), and the figure is the worst
chopped step against a(x - y):

.. list-table::
   :header-rows: 1

   * - Chop phases
     - tt
     - ss_cold
     - ff_hot
   * - input 0.3 to 0.8 ns after EN1 falls, output 8 to 14 ns later
     - 0.78%
     - 0.57%
     - 1.36%
   * - output latched as P1E falls, at the end of P1
     - 0.34%
     - 0.21%
     - 1.19%
   * - as above, input 9 to 16 ns after EN1 falls
     -
     - 0.38%
     - 1.16%
   * - both in the restore gap, from one phase (the output often first)
     - 3.91%
     - 4.26%
     - 3.33%
   * - both in the restore gap, input 0.4 to 0.5 ns first (kept)
     - 0.51%
     - 0.44%
     - 0.53%
   * - both in the restore gap, input 4.5 to 8 ns first
     - 0.50%
     - 0.53%
     - 0.52%

In the restore gap OTA1 is on and holds both summing nodes at the virtual
ground, so the gates swap with equal charge, provided the input chopper
finishes first; when the output chopper led, the positive loop pulled the
nodes apart before the input swap. What is left, about 0.5%, does not depend
on how long the loop is positive, and is most likely the input chopper's own
charge injection. It misses integ1_step_chop's 0.5% by 0.03 points at ff_hot,
and the row stays on signoff/pending. Smaller input chopper gates are the next
thing to try; they need integ1 drawn again.

The four chopped steps of the kept timing, in the clean-clone CI of e3a7263
(integ1_settle, extracted integ1), read +0.51, +0.11, +0.00 and -0.30% at tt
(down swapped, up straight, down straight, up swapped), and the same signs at
ss_cold and ff_hot. The step with no swap before it is as good as an unchopped
one; each swap from straight to crossed moves v1 by about -0.9 mV less 0.2% of
v1, and the swap back by about +0.5 mV. So what is left is a kick at each
swap, part of it fixed and part of it a loss that follows v1. The fixed part
is several times what OTA1's offset would give: the first integrator's raw
offset at tt nominal is 0.10 mV (model bench, same CI), so the kick is most
likely the chopper switches' own charge, which differs between the two
directions of a swap.

A seventh try drew the far lines of the chopper so that each gate net crosses
the op-amp at the height that balances the two nets' capacitance to VSS
(11.17 and 10.87 fF, from 3.6 fF apart). integ1_settle, signoff sim at the
three corners: the chopped steps were within 0.16 to 0.28%, but the unchopped
steps grew from 0.01-0.02% to 0.08-0.11%, because OTAINP then passes under
OTAOUTP with 3.8 fF between them, and the up-straight step at tt settled in
1.048 us, over the locked integ1_settle's 1 us. It was not kept.

An eighth try drew the input chopper's gates at 1/2 um in place of 5/10 um
(a fifth of their gate area), so that their own charge at a swap would be a
fifth. signoff run of signoff/integ1.toml (DRC, LVS and integ1_settle at the
three corners): the worst chopped step read 0.529% at tt, 0.582% at ss_cold
and 0.554% at ff_hot, no better than 0.507, 0.511 and 0.541% at 5/10 um in
the same configuration's CI run, so the input chopper's own charge is not what
is left. The four steps split as before into a kick of about 0.9 mV whose
sign follows the direction of the swap, which two cycles cancel as they
cancel OTA1's offset, and a loss of about 0.2% of v1 at each swap, which they
do not. The row judges each step alone, so the kick counts against it; the
loss is what the model carries. It was not kept.

A 0.9 mV kick on v1 is about 3.5 fC on Ci1, which coupling from the chop
phase lines could give with 2 fF of difference between the two sides at
1.8 V. The extraction of the kept integ1 (CI of 34027cf) rules that out: each
of CHI, CHIB, CHO and CHOB couples to SUMP and SUMN within 0.04 fF of each
other, and the two phases of each pair move the other way. On integ1's
schematic the chopped steps are within 0.012% at every corner (integ1_settle,
signoff sim with --schematic), so the kick is the layout's. What the
extraction shows unequal is the coupling across the op-amp between its own
inputs and outputs: OTAINN to OTAOUTP 5.12 fF, OTAINP to OTAOUTN 1.46 fF,
where the far lines cross over the op-amp on metal4 (OTAINN's line 2.8 um
from OTAOUTP's, OTAINP's 4.4 um from OTAOUTN's). Such a capacitance sits
beside Ci1 of one side while the chopper is straight and of the other side
while it is crossed, so each swap carries 3.66 fF of difference, holding the
gap between v1's and the summing nodes' common modes plus half of v1, to the
other side: about 3.5 fC, 0.9 mV on v1, with the sign of the swap, and a part
that follows v1, which fits the kick and the loss above.

The ninth try drew a metal4 VSS shield across the op-amp between the input
lines and the output lines, tied to both chopper halves' VSS risers. The
extraction then read 1.62 and 1.41 fF for the two pairs. signoff run of
signoff/integ1.toml (DRC, LVS, integ1_settle at the three corners): the worst
chopped step 0.257% at tt, 0.322% at ss_cold and 0.175% at ff_hot, and the
unchopped steps within 0.053, 0.038 and 0.058% against 0.018, 0.015 and
0.021% before, from the shield's capacitance on the op-amp's nodes. Its
clean-clone CI (72c0228) met integ1_step_chop (0.234, 0.325 and 0.178%) and
model_match_chop (1.84 mV at tt, against 6.47 mV without the shield), and the
chopped loss fell to 0.05 to 0.11% a cycle, but the sign-off failed: in
top_chop at tt Y glitched for 2 ns 175 ns after the sampling edge of cycle 22,
so the bench gave no value, and at ss_cold the chop phase moved 65 times in 64
cycles. Neither was looked into before the session's end, so the shield was
taken out again and integ1 is as before; it is the first thing to take up
again, with those two runs.

Offset decks read while the common-mode loops settled
-----------------------------------------------------

The raw offset of integ1_offsets moved for some 25 cycles after switch-on
(0.64 mV over integrations 5 to 7 falling to 0.27 mV from integration 25 at
ff_hot, nominal), and a deck run to integration 29 would have cost four
times as much. A 114 us run at ff_hot sample 1 (integ1 and ota1 on their
schematics) showed the cause. The operating point leaves both op-amps' CMFB
gates near 1.05 V, because at DC they hang on capacitors alone, against
0.67 V settled. As the op-amps switch on, their sinks pull both outputs to
0.24 V, and Ci1 drags the summing nodes' common mode from 0.90 to 0.40 V.
The CMFB gates settle within three cycles, but the summing nodes' common mode
comes back only through the Cs1 top plates, by about 14% a cycle, and the
raw offset follows it: 0.92 mV over integrations 3 to 7, 1.04 mV from
integration 7 on.

Every offset deck now runs two cycles at a 100 ns step, reads both CMFB
gates at the phase of time zero, and starts its measured runs there through
.ic and alterparam (the mismatch draw is kept across the reset). Integrations
3 to 7 then read 1.043 mV, against 1.04 mV settled, and gates started 10 mV
off in either direction moved the reading by under 10 uV. The two cycles
cost about 5 CPU-seconds a deck. The 114 us deck that model_match used
(integ1_settled_offset, about 140 CPU-seconds at tt) is gone.

The op-amp decks' operating points were tried as the starting levels first
and dropped: each deck draws its own mismatch, so OTA1's CMFB gate sat at
0.672 V in ota1_loop against 0.666 V in the fixture at ff_hot sample 1.

Chop-state steps that were v1's loss
------------------------------------

The first CHOP-high decks read the first integrator's step in each chop
state, from two integrations of the same state and opposite y, and found the
crossed state's step 0.17% larger at ff_hot (0.99973 and 1.00144 of a(x - y)
in integ1_chopped_offset, -0.015% and +0.162% in integ1_steps_chop). With
that difference the model gave 79.7 dB of peak SNDR with CHOP high against
90.5 dB with CHOP low, and model_match_chop missed by 14.9 mV at ff_hot, the
model gaining about 0.22 mV a cycle on the transistors. Fitted over the 64
integrations, the error followed v1's level at the start of each
integration (about -1 mV per volt a cycle) rather than the chop state. In
both decks the crossed state's pair happened to start from v1 near 0.225 V
and the straight one's from near zero. With y one cycle later, which swaps
the pairs' starting levels, the offset deck read 1.00107 for the straight
state and 0.99981 for the crossed one. Solved for a step and a loss
proportional to v1 where each integration starts, the two y patterns give
steps of 0.99975 and 0.99981 and losses of 0.17% and 0.13% a cycle. The
decks and the model now carry one step and that loss. With it the model's
peak SNDR with CHOP high is 88.2 dB at ff_hot, and model_match_chop reads
5.79 mV there, over its 5 mV: the top-level run itself loses 0.12% of v1 a
cycle (fitted over its 64 integrations, 50 uV rms left), against the decks'
0.17%, so the loss depends on the operating point in a way that the decks do
not capture yet. Its cause in the circuit is not known.
These figures were read with the earlier chop timing (both choppers moving in
P1) and integ1 on its schematic; with the chop phases in the restore gap the
loss has not been fitted again by hand, and the CI's model benches read it
from their own decks.
