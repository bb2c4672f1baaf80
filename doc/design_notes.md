# Design notes

Failures met while designing, each with its cause and the fix that was kept.

## Trim DAC bench read the unit capacitor 2 to 9% low

The first trimdac bench integrated the current of the ideal sources that held the
summing nodes, and reported steps of 1.85 to 1.99 mV where 2.03 mV was expected.
The cause was the measure: the charge arrives in 100 ps edges, and integrating the
sampled current with a 1 ns maximum step loses part of it. The bench now holds
each summing node with an ideal charge amplifier (2 pF feedback) and reads the
charge as an output voltage step, which the integration method conserves. The
steps then agree with the capacitor values to 0.2%.

## Co-simulation build and decks

`ngspice vlnggen` names its output after the first argument ending in `.v`, and
with `.sv` sources it wrote a hidden shared object and still exited 0 when
Verilator failed. The Makefile copies the wrapper to a `.v` name, passes `-sv`,
and checks that the shared object exists. Verilator options must follow `--`, or
ngspice takes them as its own.

Inside `.control`, `>` in a `let` is read as output redirection, so comparisons
use `gt`. Results of `.meas` lines outside `.control` are not visible as vectors
inside it, and a batch run without `quit` at the end of `.control` ran the
transient a second time. Every deck measures inside `.control` and ends it with
`quit`.

## Reset test

Icarus 13 returned 1 from `$isunknown` on a concatenation of defined bits, so the
first reset test flagged every sample. It now checks each output with a reduction
XOR compared against `1'bx`. The first version also drove defined inputs before
reset, so clock edges cleared an unreset register and the test could not see the
fault; BIT, WIN and RST_N now stay unknown until reset is asserted.

## First OTA gain

The first cut of the folded cascode had 42.7 dB of DC gain. Its 0.5 um NMOS sinks
ran at 0.15 V of drain-source voltage, where the kit's NMOS has an Early voltage
near 1.25 V, so the output resistance was only about 90 kohm. The sinks and NMOS
cascodes were lengthened to 2 um and the folding node raised to 0.2 V through the
cascode bias, which gave 54 to 55 dB. Longer devices (3 and 4 um) cost phase
margin or gained nothing. The gain row at ss_cold passes with little margin;
gain boosting of the NMOS cascodes is the next step if the model asks for more.

## Phase margin in phase 1

The longer folding devices moved the folding-node pole down toward the phase 1
crossover, where the integrator holds with Ci alone, and the margin fell to 47 to
56 degrees. Output load that is present in phase 1 (Cc of 1.35 pF in integ1, and
0.3 pF per side in integ2) lowered that crossover and restored more than 60
degrees. A larger Cc in integ2 pulled its common-mode margin down to 46 degrees,
so integ2 got a fixed load capacitor instead.

## Noise estimate

The first noise figure divided the output noise by the open-loop gain and read
28 uVrms, dominated by gate-current shot noise integrating on the capacitive
summing node. The estimate now refers only channel noise through the closed-loop
noise gain and reports the gate term on its own line; that term is a charge noise
sampled once a cycle and is about 0.2 uVrms in band.

## Comparator kept its previous decision

With the StrongARM outputs wired straight into the NAND latch, each NAND input
loaded its node differently depending on the latch state, and the comparator held
its last decision against a 1 mV input. An inverter on each side now isolates
the latch.

## Clock drivers

A single-finger lv PMOS gains almost no current above about 10 um of width, so
the 1 pF phase drivers had 0.75 ns edges. The drivers use 5 um fingers (ng=8) and
reach 0.4 ns.

## Common mode 20 mV below vcm

The first whole-modulator start-up runs settled the first integrator's output
common mode 16 to 20 mV below vcm, so the startup row (within 30 mV of vcm) took
35 cycles at ff_hot. The switched-capacitor CMFB copies VBN onto the sink gates,
so the output common mode sits at vcm plus the difference between the gate
voltage the sinks need and VBN. A DC sweep of the sink gate showed that
difference at -16 to -20 mV for integ1 and -4 to -12 mV for integ2. The VBN
diode was widened from 10 to 11.5 um, which brings both within 8 mV at every
corner, and start-up at ff_hot dropped to 20 cycles.

## Whole-modulator transient

The modulator has no DC operating point that ngspice can find, because the
summing nodes, the CMFB gate nodes and several capacitor plates have no DC path.
The long decks start from zero (uic) with the outside sources ramped in 100 ns.

The first 20-cycle slice took 29 s per cycle, so the convert run would have
needed close to three hours. The time went into device evaluation (90% of the
analysis time) over about 1300 time points per cycle. Three changes cut it by
about five: the trim DAC now drives two shared lines in antiphase and selects them
statically per bit (72 devices instead of 132), reltol is 1e-3 in the long decks,
and `xtrtol=7` keeps ngspice from cutting trtol to 1 for the XSPICE bridges.

With trapezoidal integration, and then with Gear, the convert run stopped on
"timestep too small" 2 to 3 ns after a rising clock edge, at a different cycle in
each run. The stops came from the clock generator. To save devices, its delay
chains had been cut to two stages of 1.15 and 1.5 um long inverters, whose
high-impedance nodes overshot the rails by 0.4 V through the next stage's gate
capacitance, and the solver failed on one of those edges. The four-stage chains of
0.8 um devices were restored. A 0.1 fF capacitor on every node (`cshunt`) made the
stops come earlier and was dropped.

The startup deck, which idles with zero input and the logic in reset, still
stopped on "timestep too small" at ss_hot, 5 ns after a rising clock edge, with
the restored clock generator and trtol at 7. With trtol left at the value of 1
that ngspice sets for XSPICE bridges, it runs through at every corner in about
14 minutes. The convert runs keep trtol at 7: all seven of them (four corners and
three mismatch samples) ran through, and with trtol at 1 they would take about
twice as long.

In the sign-off run, signoff notes that the trimdac and bootswitch benches reach
their operating point only through ngspice's transient fallback, for the same
reason (capacitor plates with no DC path). Neither bench has a latch, and both
take their figures from later clock cycles, after the plates have been driven.

## Convert run stopped again with trtol at 7

Once the unused early-phase complements and their drivers were dropped from the
clock generator, the convert run at tt stopped on "timestep too small" at
10.55 us, about 3 ns after a rising clock edge, with trtol held at 7 (run at
commit c2af89d). Two runs of the same circuit were then made side by side: with
trtol held at 3 it ran through in 50 minutes (0.095% of span, 0.573 mA), and with
trtol at 1 it had not finished after 61 minutes and was stopped. The convert deck
now holds trtol at 3.
## First OTA redesign

The landed first OTA slewed in phase 2. Its PMOS loads carried 40 uA per branch
against a 200 uA tail, so a fully switched input pair could pull an output down
with 100 uA but push it up with only 40 uA, into about 4.7 pF. The same OTA had
52.4 to 55.2 dB of DC gain, most of it lost in the NMOS half of the output: the
folding sinks sit 0.06 V above their saturation voltage and the 2u cascodes reach
an intrinsic gain of only about 30.

The redesign keeps the folded cascode with its PMOS input pair and switched-capacitor
CMFB, and changes four things:
- each output branch carries a little more than half the tail (110 uA of 180 uA),
  so slewing is symmetric and as fast as the tail allows, and no cascode turns off;
- the NMOS cascodes are gain boosted, each by a small PMOS-input amplifier that
  holds its folding node on a reference fref from a follower on VBNC;
- the PMOS loads run at a quarter of the old current density from their own bias,
  and their cascodes from their own low-voltage cascode bias, so both stay in
  saturation 0.2 V above vcm at ss_hot;
- the CMFB capacitors drop from 1.35 pF to 0.6 pF per side, which lightens the
  phase 2 load.

The shared bias cell is unchanged, so integ2 keeps its operating point. Pin VBPC
is still wired to integ1 but no longer used inside it.

### Attempts

All figures are from the ota1 bench on the schematic, in the order tt, ss_cold,
ss_hot, ff_hot. The phase margin and the common-mode margin are the smaller of
the two phases. From attempt 1 on, the bench feeds the phase 1 load Cs2 through
its own switches, as integ2 draws them, where it had been tied to vcmi; that
alone moved the landed design's phase 1 margin at ff_hot from 61.5 to 63.1 deg
and its common-mode margin at ss_cold from 57.5 to 49.9 deg.

| # | Change | DC gain (dB) | Phase margin (deg) | CM margin (deg) | Result |
|---|---|---|---|---|---|
| 0 | landed design, Cs2 through its switches | 54.6, 55.2, 52.4, 53.8 | 63.1 | 49.9 | slews, gain short |
| 1 | 100 uA branches: sinks 210u/2u, cascodes 160u/2u, PMOS loads 100u/1u, PMOS cascodes 100u/1u | 52.0, 52.5, 50.2, 51.4 | 65.0 | 51.6 | 2.5 dB lost with the current |
| 2 | sinks 420u/4u | 53.3, 53.8, 51.6, 52.7 | 63.6 | 70.2 | near triode, length barely helps |
| 2b | NMOS cascodes 160u/3u | 52.8, 53.3, 50.9, 52.0 | 51.7 | 42.0 | folding pole too low |
| 2c | PMOS loads 200u/2u | 51.9, 52.4, 50.2, 51.3 | 65.4 | 51.9 | no gain |
| 3 | boosted NMOS cascodes 60u/0.5u, booster pair 10u/1u | 63.0, 63.9, 58.5, 60.2 | 74.5 | 63.1 | gain met |
| 4 | booster pair 40u/1u | 57.0, 59.2, 53.0, 53.8 | 74.1 | 65.1 | booster input in triode |
| 5 | cascodes 160u/1u | 67.6, 67.0, 62.9, 66.5 | 70.7 | 64.4 | |
| 6 | PMOS cascodes 200u/1u, Cc 0.6 pF | 69.1, 69.0, 64.9, 67.5 | 66.7 | 74.5 | settle at tt 0.0295 mV |
| 7 | fref follower 1u/2u instead of 4u/2u, with a wider VBPC device in the bias cell | 66.3, 66.5, 62.6, 64.5 | 66.3 | 75.8 | see below, bias change dropped |
| 8 | PMOS loads 400u/1u and their cascodes from own biases at 10 uA each | 66.4, 68.0, 63.5, 63.3 | 65.5 | 76.0 | |
| 9 | tail 180 uA, loads 360u/1u, own biases at 5 uA, booster tails 8u | 68.7, 70.7, 65.8, 65.3 | 65.1 | 77.5 | cascodes turn off when slewing |
| 10 | loads 440u/1u (110 uA), sinks 208u/2u | 66.3, 68.2, 63.1, 62.7 | 66.0 | 78.6 | kept |

Attempt 6 still lost most of its gain at the peaks of the v1 swing. A copy of the
phase 2 configuration with its outputs held 0.2 V above and below vcm (now part of
the ota1 bench as dc_gain_peak_db) read 62.7, 53.3, 44.1 and 52.3 dB. At ss_hot
the PMOS cascodes had 0.02 V across them at the top of the swing, and at ff_hot the
NMOS cascodes had 0.08 V at the bottom. Attempt 7 lowered fref, which fixed ff_hot,
and widened the bias cell's VBPC reference device from 1.5u to 4u, which raised the
PMOS drains but cost integ2 1.5 to 2 dB of gain and 0.8 deg of margin at ff_hot.
Attempt 8 gave the PMOS loads and their cascodes local biases instead, and the
bias cell went back to its landed sizes.

The kept design (attempt 10) on the ota1 bench:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC gain, phase 2 (dB) | 66.3 | 68.2 | 63.1 | 62.7 |
| DC gain at the swing peak (dB) | 65.1 | 66.2 | 58.6 | 61.2 |
| Phase margin, phase 1 / phase 2 (deg) | 72.2 / 81.1 | 66.0 / 86.4 | 72.8 / 83.7 | 69.7 / 76.8 |
| Common-mode margin, phase 1 / phase 2 (deg) | 87.8 / 81.6 | 79.7 / 85.3 | 91.6 / 82.1 | 84.2 / 78.6 |
| Bias cell and integ1 supply current (mA) | 0.549 | 0.421 | 0.486 | 0.679 |

The same figure was 0.411 mA for the landed design at tt, so the modulator's
typical supply current should rise from 0.58 to about 0.72 mA. The convert bench,
which measures it, was not run on this design.

### Settle bench

The settle bench runs integ1 with its bias cell, the clock generator, both
bootstrapped switches behind 1 kohm, the trim array at code 32 and integ2 as its
load, through 12 idle cycles and then 120 cycles of an ideal-loop sequence at
-3 dBFS and 20 kHz. model.settle fits the update of v1 at the end of each phase 2
against x[n], y[n] and a constant. The resonator is off (RES_EN low) so that its
term does not enter the update.

| Design | Run | Corner | Residual (mV) | With v1 as an input (mV) | Summing-node error (mV) |
|---|---|---|---|---|---|
| attempt 6 | 120 cycles | tt | 0.030 | | 0.146 |
| attempt 10 | 120 cycles | tt | 0.036 | 0.025 | 0.160 |
| attempt 10 | 120 cycles | ss_hot | 0.216 | 0.167 | 0.264 |
| attempt 10 | 120 cycles | ss_cold | 0.402 | 0.348 | 0.783 |
| attempt 9 | 120 cycles | ss_hot | 0.506 | 0.392 | 0.935 |
| attempt 9 | 120 cycles | ss_cold | 5.69 | 4.93 | 14.7 |
| landed design | first 40 cycles | ss_hot | 0.795 | 0.685 | 2.28 |
| attempt 10 | first 40 cycles | ss_hot | 0.264 | 0.215 | 0.232 |
| attempt 10 | first 40 cycles | ss_cold | 0.190 | 0.167 | 0.094 |
| attempt 10, booster tails 16u | first 40 cycles | ss_hot | 0.194 | 0.183 | 0.598 |
| attempt 10, booster tails 16u | first 40 cycles | ss_cold | 0.258 | 0.241 | 0.137 |
| attempt 10, tail 220 uA, booster tails 16u | first 40 cycles | ss_hot | 0.180 | 0.179 | 0.699 |

The 40-cycle runs fit 27 cycles and are scratch copies of the deck with a shorter
transient. They rank designs, but the row is judged on the whole run.

The redesign cuts the residual at ss_hot about threefold and the summing-node
error tenfold against the landed design on the same bench, but it does not reach
the 0.05 mV row at the slow corners. What is left is a memory of the previous
step: after each large negative step (y = +1 with the input near -0.19 V) the next
update is about 0.6 mV larger than the others. Two causes were found:
- the summing node is still 0.1 to 0.2 mV from its final value at the end of a large
  step, and a sample of v1 at the end of phase 2 carries that error into two updates;
- the input tracking through 1 kohm. With 100 ohm in place of 1 kohm the residual at
  ss_hot falls from 0.264 to 0.230 mV, and with 3 kohm it rises to 4.2 mV.

Neither the Cg dump switches (removed in a scratch run, no change) nor the drift of
integ2 (the trim's 1.016 mV offset cancelled at the input, no change) plays a part.

## Boost amplifier input in triode

Widening the booster's PMOS pair from 10u to 40u (attempt 4) lowered the gain by
4 to 10 dB. The wider pair needs less gate-source voltage, so its common source
fell to 0.06 V above the booster output, which sits on the cascode gate near 0.6 V
with 0.5u cascodes. At 0.5u the lv NMOS threshold is about 0.1 V above its 2u value.
The pair went back to 10u and the cascodes to 1u, which brings the cascode gate down
to about 0.45 V.

## Cascodes turned off while slewing

With the output branches at exactly half the tail (attempt 9) the settle bench
read 5.7 mV of residual and 14.7 mV of summing-node error at ss_cold, although the
ota1 bench showed 70 dB and 65 deg there. On a large step the input pair steers the
whole tail into one folding node, which then carries as much current as its sink,
and that side's cascode turns off. Its booster drives the cascode gate to the rail
and needs about 20 ns to come back on 8 uA. The loads were then sized for 110 uA
against a 180 uA tail, so that each cascode would keep at least 20 uA. The currents
actually reached were different, and the cascodes still turned off at ss_cold (see
Settle residual at the slow corners).

## Settle bench run time

The first settle deck took about 3 minutes per microsecond of simulated time, so
about 35 minutes per corner. ngspice takes the print step of `tran` as its largest
time step, and 0.2 ns forced about 400 points per cycle. A 32-cycle slice at
reltol 1e-3 with a 0.5 ns step differs from one at reltol 1e-4 with a 0.2 ns step
by 0.005 mV rms in the update of v1, a tenth of the row, and runs in half the time.
The comparator, which was on v2 as a load, was dropped, because integ1 does not see
it and its regeneration forced short steps. A whole run still takes 15 to 20
minutes per corner on a loaded machine.
## First integrator layout

The first DRC run of the drawn integ1 failed three rules, and each was fixed in
layout/integ1.py. The pmos PCell draws its own pSD 0.18 um beyond the active area,
so two units 0.6 um apart left a 0.24 um pSD notch (pSD.b, 0.31 um). Every PMOS
row now gets one pSD rectangle over all of its units. The cmim PCell draws its
TopMetal1 only 0.02 um beyond the MIM, which for the 1.4 um Cg unit is 1.44 um
wide, below TM1.a (1.64 um), and the strips that join the dummy ring were as
narrow. Units under 1.6 um now get TopMetal1 widened to 1.68 um. A Metal4 spine
was drawn only between its tracks and the highest via, so the lower Via4 of the
bottom Ci1 group sat on a lone 0.29 um pad (M4.d). The spine now covers every via
it serves.

The first sign-off run with the bias cell listed as a schematic-only cell
(`layout = ""`) failed ota1_pm with "bias has no layout yet", although the
extracted integ1 met the row. The bias generator is now given to the ota1 bench
through spice.include in signoff/integ1.toml and is not listed as a cell there.

KLayout ends a script that raises SystemExit with status 0 and prints nothing, so
`make layout` passed while a size check in the script had stopped it before the
GDS was written, and the checks ran on the old file. The script now raises
RuntimeError, which KLayout reports and ends with status 1.

With the final OTA sizes the fref follower's gate (VBNC) has a single pin, and its
port pin, drawn 0.3 um right of the first stub, stuck out of a track that ended at
that stub (Pin.f_M3). Port pins now sit on the first stub itself. The final
schematic also leaves VBPC unconnected, so a port that no device uses gets a
labelled Metal3 pin of its own below the rows.
## Noise estimate left out flicker and the sampled white noise

The noise bench summed only the `_idid` source of each device. In the kit's PSP
model that is channel thermal noise alone, and channel flicker comes as two
further sources that share the name `flicker` (the main and the edge term), so
the OTA figure of 1.9 uVrms at ff_hot had no 1/f noise in it. The bench also took
OTA1 as a continuous-time amplifier, while the integrator samples its white noise
over the closed-loop bandwidth of phase 2 (38 MHz at tt), which puts about 9.5
times more white-noise power in band, and the trim array's kT/C was missing.

The deck now writes every source's total to a file and model/noise.py sums them
by kind for the integ1 instance only, so it names no device and also works on the
extracted netlist. It adds the sampled white noise, density times (pi/2) f_cl/OSR,
and the trim array's kT/C, 4kT Ctrim/(Cs1^2 OSR), with Ctrim read from a trim array
instance. With flicker counted, a first run read 39 uVrms at ff_hot. That figure
was wrong too: gate leakage on the summing node makes the continuous-time noise
gain rise below about 1 kHz (1.9 at 10 kHz, 50 at 10 Hz at ff_hot), which a
switched integrator does not have. The deck now runs .noise in eight half-decade
bands and each band is referred to the input with its own mean squared noise
gain. The result is 14.4 to 17.2 uVrms over the four corners, with OTA1's
in-band noise (mostly flicker of the input pair) at 9 to 11 uVrms.

## Trim steps on the real integrator

With the trimdac bench clocked by the clock generator and read on integ1, the
single-unit step of bit 0 came out 2 to 4% away from the other bits (2.10 mV at
tt on the first version, 1.95 mV at ss_cold on a later one), which is enough to
cross the 1.97 and 2.10 mV rows. One unit moves the integrator output by only
0.68 mV, and each step is the difference of two cycles that each move it by about
21 mV, so anything that scales the transfer by 0.1% between those cycles shows up
as a few percent of bit 0. Two such effects were found. The integrator's finite
gain makes the charge of a cycle depend on its output level, and a first sequence
that walked the output down by 0.2 V read bit 0 at 2.10 mV. The transfer also
drifted by about 0.1% every four cycles during the first microseconds at ss_cold
after power-up, with the cause not traced further.

The bench now uses groups of codes 0, 63, 2^b and 63 - 2^b, which bring the output
back to where it started, takes each step both from code 0 up and from code 63
down, and reads codes 0 and 63 on both sides of the group so that a linear drift
cancels. The drift decays over the first tens of cycles and is not linear at the
start, so the groups run from the MSB down and the single-unit bit comes last. The codes change 10 ns after the rising CLK edge, once phase 2 has
opened, so each step is the static one. The calibration logic changes them just
after the edge, which the architecture accepts for the first cycle of a trial.

At ss_hot the bench still reads bit 5 at 1.969 mV against 1.982 mV for bits 0 to 4
(3ea0d55), just under the 1.97 mV row. Longer settling (12 to 16 cycles and a
second warm-up group) moved it by only 0.005 mV, so it is not the start-up drift.
Bit 5 is the only step whose two codes sit on opposite sides of zero charge (code 0
moves the integrator output by 21 mV a cycle, code 32 by almost nothing), so any
error that grows with the size of the output step, such as the slewing of integ1
at ss_hot, falls on it in full and cancels for the other bits. That reading was on
the landed first OTA and is superseded by the next note.

## Trim steps read low through the extracted integrator

With the redesigned first OTA drawn and extracted, the trimdac bench read every
step about 1% lower than on the schematic (1.991 mV against 2.013 mV at tt). The
bench scaled the output change by Ci1/Cs1 taken from replicas of the unit
capacitors, but the extracted integrator carries about 0.1 pF of wiring across
Ci1, so the real feedback capacitance is larger and the replica ratio reads every
step low. The input-referred step depends on the trim and Cs1 charges alone, so
the bench now steps the input by 20 mV differential early in phase 2 of one cycle
at the end of the run and takes Ci1/Cs1 from that output change, less the drift
of the cycles on either side. The replica ratio is still printed for reference.
With that reading the steps lie between 1.993 and 2.005 mV at tt and ss_hot on the
extracted integrator (trimdac bench at ff9e75f).

## Settle run stopped at ff_hot

The whole settle run of the kept design at ff_hot stopped on "timestep too small"
at 10.16 us, 0.4 us before its end, with ngspice pointing at node ibias. The
other three corners ran through. A rerun of the same circuit with more nodes saved
stopped at 7.42 us on the same node, 2.9 ns after a rising clock edge, while both
phases were low (work tree at 7741fee). As in the convert deck, the settle deck now
holds trtol at 3. With that setting the ff_hot run of the redesign below went
through, with about 30% more time points per microsecond than the run that
stopped.

## Extracted first integrator too slow for the long decks

Magic extracts every finger of a multi-finger PCell as its own device, so the
extracted first integrator holds 463 instances (with dummies and unit
capacitors) where the schematic has 64. On 13-cycle slices of the convert deck at
tt, run side by side on a loaded machine, the whole modulator with the extracted
integrator took about 1.4 times as long per cycle as with the schematic one, and
the new first OTA already costs about 11 s of CPU per cycle against 6 to 9 s for
the landed design. At that rate the seven convert runs and the four startup runs
would take CI past its 120-minute limit. The yards configuration therefore
simulates the schematic first integrator, and signoff/integ1.toml judges the
extracted one on the ota1 and noise benches, with the locked limits of those
rows. The way out tried first was a layout with fewer, wider fingers, so that the
extracted netlist has about as many devices as the schematic (next note).

## Wider fingers leave the PMOS model's range

We redrew the OTA core with long fingers: two for the tail and each cascode, four
for each input device and each sink, and eight for each load, so from 52 to 100 um
wide, with one-finger dummies. The sinks sat interdigitated between the NMOS
cascodes in one row, and the loads between the PMOS cascodes in another, with the
input pair in its own n-well on the axis between the two halves of the tail. Once
each tall PMOS segment had n-well ties up both sides (LU.a wants every p+ area
within 20 um of a tie), it passed DRC and LVS at 301.9 x 329.0 um, and its
extracted netlist held 121 MOS and 116 cmim against 347 and 116. It was not
kept, because the OTA stopped working in simulation.

In `signoff run signoff/integ1.toml` (work tree at 7741fee plus the wider fingers
in layout/integ1.py and cells/integ1.sp, not committed) the noise row missed at
ss_cold with 30.19 uVrms (17.5 uVrms before), and the ota1 bench found a wrong
operating point at every corner. At tt the outputs sat at 0.32 V instead of
0.55 V, the sink gates at 0.07 V, each OTA drew 0.10 mA with its bias instead of
0.55 mA, and the phase 2 loop gain crossed unity at 1.3 MHz instead of 39 MHz.
The schematic with the same finger counts gave the same operating point, so the
drawing was not the cause.

The cause is the kit's PSP model, which takes the width of one finger as the
device width and shifts the PMOS threshold steeply beyond about 15 um. Single
devices at tt, 27 C, l = 1 um and 0.6 V across drain and source, one finger each
(current per um of width):

| Finger width | PMOS at 0.45 V gate | PMOS at 0.8 V gate | NMOS at 0.45 V gate |
|---|---|---|---|
| 10 um | 0.551 uA | 7.86 uA | 9.36 uA |
| 13 um | 0.546 uA | 7.81 uA | 9.91 uA |
| 15 um | 0.536 uA | 7.75 uA | 10.22 uA |
| 20 um | 0.406 uA | 6.96 uA | 10.88 uA |
| 30 um | 0.089 uA | 4.24 uA | 11.83 uA |
| 55 um | 0.008 uA | 2.11 uA | 13.19 uA |

A 55 um load finger therefore carries about 1/70 of the current of five 11 um
fingers at the same gate voltage. The NMOS drifts the other way, by 16% from 10
to 20 um. We can't tell from the kit whether silicon does this, but sign-off runs
on these models, so every finger must stay within about 13 um, as in the landed
layout (10 to 13 um). A layout that the models describe faithfully therefore has
nearly as many fingers as today's, and Magic still extracts each as a device.

What cuts the run time is to merge, in the extracted netlist, the fingers that
share all four nets, model and size into one device whose ng is their count, the
way the schematic describes them. The model then sees the same finger width. We
tried this outside the project's files on Magic's netlist of the layout at
7741fee (72 devices after merging, 8 of them the shorted dummies). At tt the
ota1 deck gave the same operating point as the per-finger netlist to six digits,
and through scratch copies of signoff/yards.toml the ota1 and noise benches gave
66.32 dB of gain, 71.9 deg of phase margin and 20.15 uVrms, against 66.32 dB,
72.5 deg and 20.21 uVrms for the per-finger netlist. The slices below are
benches/convert.sp ended at 1.171875 us (the two periods before the clock starts,
then 13 clock cycles), run at tt with `--samples 0` as two pairs, each pair side by
side on the shared machine with a load of about 8. The time is ngspice's total
analysis time.

| Pair | integ1 netlist | MOS in integ1 | Analysis time | Per clock cycle |
|---|---|---|---|---|
| 1 | schematic | 64 | 123.4 s | 9.5 s |
| 1 | extracted, one device per finger | 347 | 208.1 s | 16.0 s |
| 2 | schematic | 64 | 112.3 s | 8.6 s |
| 2 | extracted, fingers merged | 72 | 120.5 s | 9.3 s |

The merged netlist costs 7% over the schematic where the per-finger one costs
69%, so both configurations now simulate it. `make extract` has signoff write
Magic's netlist of the layout and scripts/merge_fingers.py joins its parallel
fingers into build/extracted/integ1_merged.spice. signoff/integ1.toml names that
file as integ1's `extracted` netlist, so signoff matches it against the schematic
and checks that it holds Magic's capacitance before any bench runs on it, and
signoff/yards.toml gives integ1 its layout and the same netlist.

## Input tracking in the running modulator

The bootswitch bench used to drive copies of Cs1 and its switches from an ideal
vcmi and an ideal summing node, with 0.5 pF on each phase line. It now runs the
switches inside the whole modulator, wired as in cells/modulator.sp, so Cs1's top
plate goes to the real vcmi and summing node and the clock generator drives all
of its loads. The run holds the input at mid scale for 28 cycles and then at
full-scale overload for 8.

The first run at ss_hot (integ1 schematic, top-plate switch 4u) read 0.31 mV of
tracking error against 0.1 mV, and the error followed the previous decision. The
waveforms showed a single time constant of 4.2 ns in phase 1, against 2.7 ns for
the 1 kohm source, the 95 ohm input switch and Cs1. The rest was the 4u switch that
takes the top plate to vcmi, about 550 ohm at ss_hot. At 12u the error fell to
0.038 mV at ss_hot (extracted integ1), and the settle row later took the same
switches to 16u (next sections).

Each side also holds a common-mode error of up to 0.13 mV at ss_cold, which
decays over the cycles and moves both sides alike. vcmi is still recovering from
the charge of the top plates at the end of phase 1, and the voltage on Cs1 follows
it. The fully differential integrator rejects that part, so the row now takes the
differential error and the common-mode part is printed as track_cm_mv. The first
cycles after start-up read up to 2.6 mV per side, which is why the bench waits 24
cycles before it measures.

The bench runs at reltol 1e-4. At 1e-3 the largest device voltage read 1.427 to
1.469 V at ss_cold depending on the time step, against 1.502 V at 1e-4, because
the peaks fell between time points, and the run at ff_hot stopped on "timestep
too small". With the bias current's 1 pF of pad capacitance and reltol 1e-4 the
four corners ran through (extracted integ1 with the 12u switch, schematic
elsewhere, work tree at 338b6e3):

| Corner | Largest device voltage (V) | Tracking error, differential (mV) | Common mode (mV) |
|---|---|---|---|
| tt | 1.501 | 0.004 | 0.035 |
| ss_cold | 1.502 | 0.027 | 0.134 |
| ss_hot | 1.469 | 0.037 | 0.109 |
| ff_hot | 1.524 | 0.001 | 0.077 |

The same bench at the crossing of ss_cold with 1.32 V (`signoff sim ... bootswitch
--corner ss_cold --at vdd=1.32`, work tree at 1df6b52) read 1.619 V against the
1.6 V row, where the old bench had read 1.592 V. The pair is the gate of the main
switch against the node between the pull-down cascode XMK and its switch XMD, on
the side with the 0.9 V overload input. While the gate is boosted to about the
input plus the supply, XMK's gate sits at VDD, so its source can rise only to VDD
less a threshold, which is highest at ss_cold, and the rest of the boosted level
falls across it. The crossing is outside CI.

| # | Change | Largest device voltage at ss_cold, 1.32 V | Pair |
|---|---|---|---|
| 0 | as drawn, XMK 1u | 1.619 V | gate to XMK source, overload side |
| 1 | XMK 8u, for a lower threshold at its small current | 1.646 V | VDD to the bottom plate, both sides |

Attempt 1 (a scratch copy of the run, 1df6b52) made it worse: the wider XMK loads
the boosted gate and couples more of the phase edge into the bottom plate, which
then dips 0.33 V below ground when the switch turns off.

Attempt 2 takes XMK's gate from the boosted top plate instead of VDD and puts a
second cascode (XMK2, gate on VDD, in the same p-well on bot) between it and XMD.
While the switch tracks, XMK's source now sits a threshold below the boost, so
XMK holds only about a threshold, and XMK2 takes the drop from there down to a
threshold below VDD. When PH1 falls the top plate is still at least VDD, so XMK
conducts as before. The pull-down now has three devices in series instead of two.
The bench's list of device pairs follows the new devices (it adds the node
between XMK2 and XMD, and drops the pairs that no device has any more: the node
under XMK against ground and against PHB). Scratch runs of the bench (32d53fe,
extracted integ1 of ed92bc9):

| Corner | Largest device voltage (V), before | Attempt 2 | Tracking error, attempt 2 (mV) |
|---|---|---|---|
| ss_cold with 1.32 V | 1.619 | 1.564 | 0.0058 |
| tt | 1.504 | 1.408 | 0.0031 |
| ss_cold | 1.498 | 1.321 | 0.0188 |
| ss_hot | 1.470 | 1.287 | 0.0268 |
| ff_hot | 1.525 | 1.506 | 0.0009 |

The "before" column is CI at 8d31c58 and, at the crossing, the run of 1df6b52.
Tracking and the on-resistance of the main switch did not move (68.7 ohm at tt),
and the time the top plate opens is the same to 0.1 ns. Attempt 2 is kept. At the
other five crossings (`make cross` settings, committed cell, extracted integ1 of
ed92bc9) it reads 1.250 V at ff_hot with 1.08 V, 1.506 V at ff_wcs 85 C, 1.537 V
at ff_wcs -20 C, 1.323 V at ss_bcs -20 C and 1.286 V at ss_bcs 85 C, with tracking
errors of 0.007 mV at most.

rows. The way out is a layout with fewer, wider fingers, so that the extracted
netlist has about as many devices as the schematic.

## Run time of the long benches

CI at 7741fee took 5010 s on 8 cores, and almost all of it was transient
simulation of the long decks. We profiled each of them on scratch copies with
`rusage all` after the transient, on this machine with six to eight other
ngspice runs going. CPU times on it vary by 10 to 15% between runs of the same
deck, so the counts of Newton iterations and time points are the better measure
of a change.

### Where the time goes

A 22-cycle slice of the convert deck at tt (Gear, reltol 1e-3, trtol 3, 1 ns
print step) accepted about 400 time points per clock cycle and rejected 27% of
the steps it tried. About 340 of the 400 points fall within 6 ns after the two
clock edges of each cycle, at steps of 8 to 100 ps, while the clock generator, the
comparator, the bootstrapped switches and both OTAs switch one after the other.
The rest of the cycle runs at the 1 ns largest step that the print step sets.
Device evaluation took 90% of the analysis time, as before. The new startup
deck shows the same pattern (about 360 points per cycle once the supply is up),
and so does the trimdac deck with its smaller circuit (about 280 at reltol 1e-3).

The options were tried on that slice first:

| Change | Newton iterations | Accepted | Rejected | CPU (s) |
|---|---|---|---|---|
| none (committed deck) | 46021 | 9088 | 3426 | 178 |
| print step 5 ns | 44409 | 8200 | 3501 | 193 |
| trtol 5 | 38727 | 7562 | 2634 | 191 |
| chgtol 1e-13 | 31093 | 4817 | 1143 | 139 |
| chgtol 1e-13, print step 5 ns | 28450 | 3743 | 1165 | 127 |
| chgtol 1e-12 | 19835 | 2813 | 465 | 73 |

The CPU column includes about 15 s for reading the kit. A larger chgtol is the
only option that cuts the convert run by much, because most of the short steps
are set by the charge tolerance of small nodes. It was not kept. A 40-cycle
slice of the settle deck with chgtol 1e-13 stopped on "timestep too small" at
tt, 2.15 us into the run at node ibias, where the same slice with the default
ran through, and a stop in any of the seven convert runs fails CI. trtol
above 3 was not tried again on whole runs for the same reason (the convert
note above).

### Changes kept

Each figure below is from a whole run. "Before" runs are of the decks at
7741fee, except trimdac at ss_cold, which ran a scratch copy of the deck at
a19d57d (the generated sequence, same figures at tt). Where no run was made, the
figure of c0d6e8a in the README stands in, since no cell or bench changed
between c0d6e8a and 7741fee. "After" runs are scratch copies of the committed
deck with `rusage all` added, except clocks at ff_hot, which ran the deck
itself. The CPU time is that of the whole `signoff sim` call.

The clocks bench ran its 330 ns at a 0.02 ns print step, so at least 16500 time
points. At 0.1 ns it accepts 5622 points at tt, most of them set by the edges,
and at 0.2 ns it was no faster (95 s), so 0.1 ns was kept (1d31062).

| clocks | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| hold_ns (row at least 1 ns) | 3.9593 | 3.9636 | 3.3657 | 3.3749 |
| nonoverlap_ns | 1.6168 | 1.6199 | 1.4334 | 1.4375 |
| edge_ns | 0.0798 | 0.0799 | 0.0646 | 0.0647 |
| CPU (s) | 167 | 92 | 190 | 78 |

The trimdac bench has no XSPICE bridge and took reltol 1e-4 from the
configuration. At reltol 1e-3 (2f5e184) it needs less than half the Newton
iterations (81182 against 177091 at ss_cold). Every step moves by at most
0.0001 mV at tt and 0.0002 mV at ss_cold, under 0.4% of the 0.055 mV margin,
and at ff_hot the figures agree with c0d6e8a to its three decimals. No corner
stopped.

| trimdac (mV) | tt before | tt after | ss_cold before | ss_cold after | ff_hot c0d6e8a | ff_hot after | ss_hot after |
|---|---|---|---|---|---|---|---|
| lsb_min_mv (row at least 1.97) | 2.03111 | 2.03104 | 2.02452 | 2.02434 | 2.041 | 2.04090 | 2.03045 |
| lsb_max_mv (row at most 2.10) | 2.03173 | 2.03167 | 2.02864 | 2.02848 | 2.041 | 2.04112 | 2.03558 |
| ci1_cs1 | 3.01355 | 3.01346 | 3.03428 | 3.03418 | | 3.00440 | 3.05094 |
| CPU (s) | 409 | 222 | 633 | 287 | | 248 | 280 |

The startup deck now holds trtol at 3 like the convert deck, runs at a 5 ns
print step and ends at 5.4 us instead of 6.7 us, which leaves 45 cycles after the
slow corners' supply reaches 1.0 V for the 32-cycle row and the 8 settled cycles
that the measure needs (5fa77d0). With trtol at 7 this deck had stopped at
ss_hot. At 3 every corner ran through. The figure counts common-mode settling
to 30 mV, which the larger print step does not touch.

| startup | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_cycles, c0d6e8a (row at most 32) | 16.2 | 16.8 | 15.8 | 19.1 |
| settle_cycles, after | 16.12 | 16.79 | 15.78 | 19.08 |
| CPU (s), after | 555 | 498 | 572 | 538 |

The same deck took about 16.5 minutes per corner before (README at c0d6e8a,
loaded machine), so about 9 minutes is a cut of close to half.

### Changes tried and dropped

- A 5 ns print step in the trimdac deck read every step about 1% low at tt
  (ci1_cs1 2.9737 against 3.0136, steps 2.008 to 2.015 mV) for 6% fewer
  iterations. Within a phase the integrator output then settles over a few long
  steps, and the error shows in the charge it passes on. In the convert deck the
  same step saved only 3.5% of the iterations on the slice, and a whole run at
  tt (work tree at 2f5e184 with the print step at 5 ns) ended calibration on
  code 12 (-39.6 mV) where c0d6e8a had ended on code 10 (-43.7 mV). Its step
  error read 0.095% of span against 0.473%, and its supply current 0.7115 mA
  against 0.711 mA. It took 56 CPU minutes on the loaded machine, against 42 on
  a free core for c0d6e8a. The two codes move the figure by 0.38% of span, most
  of the row's 0.53% margin, and the trimdac run shows that the longer step
  itself costs accuracy, so the convert deck keeps its 1 ns step and is
  unchanged.
- A shorter trimdac stimulus (8 cycles at code 32 and one warm-up group instead
  of 16 and two, run at reltol 1e-3 and chgtol 1e-13) read bit 5 0.005 mV lower
  at tt and bit 4 0.0014 mV lower, about a tenth of the margin. The options
  alone had moved bit 5 by 0.0001 mV, so this is the start-up drift of the trim
  design note, and the sequence stays as it was.
- The reset hold in the convert deck stays at 32 cycles, the bound of the
  startup row. A convert slice with a 20-cycle hold (and a 5 ns print step) at
  ss_cold still had a common mode 34 mV off vcm at release, and came within
  30 mV only after 22 cycles.
- chgtol 1e-13 and trtol above 3, for the reason above.
- chgtol 1e-12 on whole convert runs. Since 8d31c58 the bias input carries 1 pF of
  pad capacitance, so the stop at node ibias seen on the settle slice might have
  gone. A scratch copy of the convert deck with chgtol 1e-12 (32d53fe) stopped on
  "timestep too small" at every corner it ran: tt at 15.3 us, ss_cold at 1.57 us,
  ss_hot at 16.3 us, ff_hot at 1.45 us, and the first tt mismatch sample at
  0.27 us. chgtol stays at its default.

### The CI budget

The CI run at 8d31c58 (clean clone, 8 cores) took 98 minutes. Its benches used
about 650 CPU minutes, by the times of their run folders: convert 62 to 65 minutes
for each of its seven runs (four corners and three mismatch samples, all at once),
settle 21 to 22 at each of four corners, bootswitch 12 to 13, startup 9 to 10,
trimdac 5 and clocks 2, and under a minute each for ota1, ota2 and noise. Set-up,
the integ1 configuration and the tests took about 7 minutes more. 650 CPU minutes
on 8 cores is at least 81 minutes, so CI cannot come under 60 minutes without
cutting a third of the simulation. The convert runs alone, at about an hour each
when eight runs share the machine, are longer than the target. The only option
that cut them much, chgtol, stops the runs; the print step and trtol cost
accuracy or stop the runs (above); and the scenario (calibration at 32 cycles per
bit, a 0.1 V step and a 64-cycle sinc2 mean) is the locked row's. The target is
not met, and no further cut has been found.

The clean-clone CI run at 829ab33 took 30 minutes and 198 CPU minutes on the
8-core machine of that day, with the same convert deck at 18 minutes a run. The
circuit had changed little (wider switches, the closed-loop settle bench and the
one-minute switches bench), so the machine accounts for most of the threefold
difference, and the 30-minute aim holds only on a machine of that speed.

## Settle residual at the slow corners

To find where the residual of the settle bench comes from, we reran the whole bench
at ss_cold, ss_hot and ff_hot from a scratch copy of the deck that also saves the
Cs1 plates, the input nodes, the phases and the OTA's internal nodes (work tree at
7741fee, integ1 of attempt 10). It read 0.402 mV at ss_cold and 0.216 mV at ss_hot,
as before. Each cycle's update was then fitted again with one more input at a time.
Two causes stand out: the input tracking, which the earlier note had seen move the
residual with the source resistance, and the cascodes turning off on large steps at
ss_cold, which left the summing node unsettled.

**Cs1 did not finish tracking.** In phase 1, Cs1 charges through the 1 kohm source,
the bootstrapped switch and the 4u reset switch that holds its top plate on vcmi.
That reset switch had about 0.6 kohm at ss_hot: the top plates moved by half as much
as the error across the source. Cs1 tracked with a 4.6 ns time constant, and phase 1
only opens 5.3 ns after the rising clock edge at ss_hot, so about 34 ns were left.
After a cycle with y = +1 the bottom plate swings 0.68 V from vrefp to the input and
Cs1 kept 0.3 mV of that swing, against 0.05 mV after y = -1. The update therefore
carried the previous decision. At ss_hot a fit with y[n-1] as a fourth input left
0.048 mV of the 0.216 mV. This explains why the residual moved with the source
resistance. Widening the reset switches to 16u shortens the time constant to about
3.5 ns by estimate, and the error after y = +1 falls to 0.02 to 0.03 mV.

**The cascodes still turned off at ss_cold.** The operating point of the ota1
bench (phase 2, outputs on vcm) shows why:

| Corner | Tail (uA) | Each load (uA) | Load minus half the tail (uA) |
|---|---|---|---|
| tt | 230 | 113 | -2 |
| ss_cold | 190 | 76 | -19 |
| ss_hot | 204 | 99 | -3 |
| ff_hot | 266 | 153 | +20 |

The tail follows VBP and runs at 230 uA at tt, not 180 uA, while the loads follow
VBN through their own bias and sit at the edge of saturation. On a large step the
pair steered more than the sink's current into one folding node. At ss_cold that
node rose to 0.49 V, the booster pulled its cascode gate from 0.47 to 0.28 V, and
v1 overshot by 25 mV and crept back as the booster recovered. The summing node was
still 0.8 mV from its final value at the end of phase 2, and the next update was
1.1 mV larger. With the summing-node error at the end of this and the previous
phase 2 as two more inputs, the fit leaves 0.027 mV at ss_cold.

The other suspects were checked on the same runs. A doublet of the gain-boosted
cascodes within the loop's bandwidth would show as a slow tail in every phase 2
step, and the small steps showed none (the boosters' own unity-gain frequency was
not measured). The finite DC gain adds a term in
v1 that is small once y[n-1] is fitted (0.0480 mV without it and 0.0476 mV with it
at ss_hot). Phase 2 lasts
37 ns at ss_cold, and the summing node of a small step settles with a 3.3 ns time
constant to within about 0.03 mV of its final value by 33 ns. The CMFB hardly
moves during a step (cmctl within about 10 mV), but it sets the output common mode, which
attempt 14 shows to matter.

### Attempts on the settle residual

Residuals are from whole settle runs on the schematic (work tree at 7741fee plus
the change described, scratch copy of the deck with more nodes saved, trtol at the
default except at ff_hot, where it is 3). OTA figures are from the ota1 bench at
tt, ss_cold, ss_hot and ff_hot, and the current is that of the bias cell and integ1
at tt. Each attempt adds to attempt 11 unless it says otherwise. The ota1 figures
of attempt 12 were taken without the switch change, which leaves them unchanged
(attempt 11).

| # | Change | Residual (mV) | ota1 DC gain (dB) | Current (mA) | Result |
|---|---|---|---|---|---|
| 11 | reset switches xmtrp, xmtrn 4u to 16u | ss_cold 0.429 | 66.3, 68.2, 63.1, 62.7 | 0.549 | tracking fixed, cascodes still turn off |
| 12 | load bias xmlpn and xmlcn 6u to 8u, xmlcb 1u to 1.5u long, sinks 300u | ss_cold 0.044 | 64.9, 67.1, 62.0, 59.9 | 0.655 | over the 0.8 mA budget of the modulator |
| 13 | xmlpn 7.5u, xmlcn 8u, xmlcb 1.25u long, sinks 300u | ff_hot 0.042 | 65.6, 67.7, 62.7, 61.0 | 0.628 | outputs 24 to 30 mV below vcm |
| 14 | 13 with a 170u tail, booster tails 16u and booster mirrors 8u | ss_cold 0.125, ss_hot 0.191 | 64.8, 66.8, 62.3, 61.7 | 0.636 | slow tail at the bottom of the swing |
| 15 | 13 with sinks 242u | ss_cold 0.044, ss_hot 0.0996, ff_hot 0.044 | 65.3, 67.6, 62.2, 60.4 | 0.628 | kept |
| 15b | 15 with xmlcb back to 1u | ss_hot 0.128 over cycles 22 to 52 (15: 0.127) | 64.7, 66.8, 61.5, 60.1 | 0.626 | no better |

The wider sinks of attempts 12 to 14 needed less gate voltage than VBN at their new
current, so the common-mode loop settled the outputs 24 to 30 mV below vcm, and at
the bottom of the swing the low output's cascode lost its headroom. Attempt 15
scales the sinks with their current to the VBN diode's density, which brings the
outputs back to within 10 mV of vcm. In attempt 14 the larger boosters were meant to
shorten the booster's recovery, but the low common mode hid any effect.

On the committed settle deck, with trtol at 3 at every corner, the kept design reads
0.0452 mV at tt, 0.0457 mV at ss_cold, 0.0440 mV at ff_hot and 0.0968 mV at ss_hot
(settle, four corners, 2a252c5). Each run took 18 to 22 minutes of CPU on a loaded
machine, against 13 minutes for a run at the default trtol. A scratch run at ff_hot
with trtol at 5 also went through, in 16 minutes, and read 0.0433 mV.

The kept design meets the row at tt, ss_cold and ff_hot but not at ss_hot. There the
largest steps now settle more slowly than in attempt 10: in the last 10 ns of
phase 2 the summing node approaches its final value with a time constant of about
3.6 ns, and it is still 0.26 mV away at the end. The extra 30 uA per branch raises
every saturation voltage, so at the bottom of the swing the low output's boosted
cascode is about 0.03 V into triode, and the gain at the swing peak falls from 58.6
to 53.3 dB at ss_hot. The loads need that current only at ss_cold. A load bias whose
ratio to the tail does not move with the corner would let ss_hot keep attempt 10's
currents, and that is the next step.

The sinks were then drawn as 241.6u (16 fingers of 15.1 um), because the PCell
needs each finger on the 10 nm grid, and the layout follows every size above.

One point of the measurement is still open. model.settle reads v1 at the end of
phase 2, but integ2 samples v1 at the end of phase 1, after the first OTA has had
another half cycle to settle. A summing-node error e left at the end of phase 2
shows in the fitted updates as about +1.07 e and -1.07 e in two successive cycles,
while the charge that integ2 misses is closer to e/3. The row is still judged at
the end of phase 2, as the review defined it.

## Settle residual on the extracted first integrator

The first CI run with the extracted first integrator in every bench (8d31c58) read
the settle residual as 0.339 mV at tt, 0.215 at ss_cold, 0.351 at ss_hot and 0.403
at ff_hot, where the schematic had given 0.045 mV at tt. Two reruns at tt on the
same commit separate the causes: the schematic integ1 (`signoff sim ... settle
--corner tt --schematic`) read 0.0453 mV, and the extracted integ1 without the
bias pad capacitance read 0.339 mV. The pad capacitance plays no part, and the
extracted netlist does.

The fit shows the difference. Fitted with v1 as one more input the residual is
still 0.254 mV (0.030 mV on the schematic), and v1 loses 0.34% of itself every
cycle instead of 0.05%, while the summing-node error at the end of phase 2 is the
same (0.15 mV). The extracted DC gain (65.3 dB at tt) accounts for only about
0.08%. The largest couplings from the outputs in the extracted netlist are 110 fF
across each Ci1 (part of the integrating capacitor), 32 fF from each output onto
the bottom plate of Cs1 on the same side, and 7 fF onto Cs1's top plate, which is
reset to vcmi in phase 1 and dumped into the summing node in phase 2. The 7 fF
alone would leak about 0.1% per cycle. Two scratch runs at tt (8d31c58) took
those couplings out of a copy of the merged netlist, the top-plate pair in one and
the bottom-plate pair in the other. Both read 0.339 and 0.341 mV with the same
0.34% leak, so neither is the cause. The other differences between the netlists
(the per-finger junction areas that Magic reports, the dummies, the remaining wire
capacitances) had not been tried then.

**The cause: Cs1's bottom plate coupled onto the summing node.** Scratch runs at
tt (32d53fe, settle bench, scratch configurations that swap integ1's netlist) split
the extracted netlist into its devices and its 652 wiring capacitors:

| integ1 netlist | Residual (mV) | Leak per cycle |
|---|---|---|
| extracted devices, no wiring capacitors (run as a schematic) | 0.0419 | 0.00048 |
| schematic devices with all the wiring capacitors | 0.353 | 0.0035 |
| the same less SUMP-gtn and SUMN-gtp (4.5 and 3.4 fF) | 0.335 | 0.0033 |
| the same less all 125 capacitors on the Cg network and v2 | 0.333 | 0.0033 |
| schematic with only the 68 capacitors on SUMP and SUMN (485 fF) | 0.361 | 0.0037 |
| schematic with only the 84 on the outputs (443 fF) | 0.039 | 0.00046 |
| schematic with only the 174 on the OTA's inner nodes (939 fF) | 0.047 | 0.00055 |
| schematic with only the 78 on the CMFB capacitors (73 fF) | 0.045 | 0.00052 |
| schematic with only the other 248 (508 fF) | 0.037 | 0.00041 |

So the devices are not the cause and the capacitors on the summing nodes are. Fitted
again with the previous decision y[n-1] as a fourth input, the run with all the
wiring capacitors leaves 0.0168 mV, with 0.475 mV per unit of y[n-1]; with v1 as
the fourth input it leaves 0.266 mV. The "leak" was v1 standing in for the last
decision. Of the summing node's couplings one matches: 7.6 fF from each Cs1 bottom
plate (BP, BN) onto its summing node. In phase 1 the bottom plate moves from the
last decision's reference to the input, and in phase 2 from the input to the new
decision's reference, while the summing node is held, so each cycle puts 7.6 fF
times the change of reference, about 0.4 V on a flip, onto Ci1: 0.4 mV, as fitted.
The term is linear (a feedback of b - c z^-1 instead of b), but it is an
unswitched path from the input node to the virtual ground, and the row counts it.

It came from the floorplan of the capacitor arrays. Cs1 sat in rows 4 and 5 of each
array, between the two halves of Ci1, and the summing node's Metal4 spine ran from
the lower half of Ci1 to the upper half under Cs1's Metal5 bottom plate. Cs1 now
takes rows 1 and 2 and Ci1 rows 3 to 8, with Ci1's top plate taken out at the top,
so the spine runs up from the rows under Ci1 alone. The coupling falls to 0.37 fF
on each side. Cs1 and Ci1 no longer share a centroid; their ratio sets the
integrator's gain, where a gradient across 50 um moves little, and the P and N
halves still mirror. The spines of Cs1's plates now run under Ci1's bottom plate,
so the couplings from each output onto Cs1's bottom and top plates grow from 32 and
7 fF to 36 and 17 fF; the scratch runs above show that the output couplings do
not move the residual, and both plates are driven or shorted to the summing node
whenever the output moves.

With the new floorplan the settle bench (yards.toml, four corners, work tree at
32d53fe with the arrays moved) read 0.0587 mV at tt, 0.0454 at ss_cold, 0.1172 at
ss_hot and 0.0934 at ff_hot with v1 read at the end of phase 2. Fitted with y[n-1]
as a fourth input these fall to 0.018, 0.018, 0.080 and 0.032 mV, with 0.075,
-0.056, 0.116 and 0.118 mV per unit of y[n-1]. The schematic run at tt carries the
same term (0.053 mV). It is the open point of the measurement in the section
above: a step that is still settling at the end of phase 2 shows once in its own
update and again, with the opposite sign, in the next. The summing-node error at
the end of phase 2 is about 0.15 mV at tt for the largest steps, which is the
0.05% that this term implies.

v1 is now read at the falling clock edges, where phase 1 ends and the second
integrator takes its sample of v1, so the update is the one the loop sees. Its
residual, on the same four runs, is 0.0184 mV at tt, 0.0453 at ss_cold, 0.0229
at ss_hot and 0.0303 at ff_hot (schematic at tt 0.0171). Adding x^3 to the fit
changes none of them by more than 0.0001 mV, so no odd term from slewing is left
at these corners. At ss_cold the two readings agree (0.0453 and 0.0454 mV), and its
largest residual (0.26 mV) comes with the largest summing-node error (0.35 mV), the
cascodes of the section above. The end-of-phase-2 residual is still printed as
residual_ph2_mv. A synthetic table in tests/test_measure.py, with a settling tail that is
gone by the end of phase 1, tells the two readings apart.

The clean-clone CI run at 6c06b3f, which also carries the new bootstrapped switch
("Input tracking in the running modulator"), read 0.0184 mV at tt, 0.0458 at ss_cold, 0.0229 at ss_hot and
0.0308 at ff_hot, and 0.0588, 0.0457, 0.1167 and 0.0938 mV at the end of phase 2.
The margin at ss_cold is the smallest, about 8%.

## Second integrator's sampling gates at mid-rail

The settle bench used to drive the modulator with an input and decision sequence
from the ideal loop, in the 120-cycle window of smallest swing. There v1 stayed
between -0.37 and +0.006 V, so the bench never saw v1 pass through zero, where
both outputs of the first OTA sit near 0.55 V. The bench now runs the whole
modulator closed through its comparator, with RES_EN low and the trim at mid code,
on a 100 kHz tone at -3 dBFS held for one cycle at a time (benches/settle_stimulus.inc,
written by scripts/settle_sequence.py). The first 22 cycles settle the common
modes, and the 110 fitted cycles hold both peaks of the tone, so v1 covers about
±0.4 V and the loop makes its largest steps. v1 is read where phase 1e falls, the
instant the second integrator's top plates open, and the bench also prints the
second integrator's own sampling error, v1 less the differential voltage of the
Cs2 bottom plates.

On the gates as they were, this bench reads 0.152 mV at ss_cold against the 0.05
mV row and 0.024 mV at ff_hot (work tree at 4fe6142 with cells/integ2.sp of
054c539). Cs2 tracked v1p and v1n through transmission gates of 2u NMOS and 4u
PMOS at 0.13u. At 1.08 V and -20 C both devices sit near threshold at mid-rail. A
1u/2u gate reads 74 kohm at 0.55 V, 16 kohm at 0.45 V and 3.1 kohm at 0.3 V (a
scratch DC sweep at ss_cold), so the 2u/4u gate on Cs2 had a time constant of
about 20 ns in a 35 ns window, and Cs2 was still charging when phase 1e fell. The
first OTA supplies that current in phase 1 through its floating summing node,
which moves v1, and the second integrator's sample fell short of v1 by up to 6.4
mV. Both errors vanish at v1 = 0 and fade once both sides leave the slow region
near mid-rail, so they are odd in v1 and do not fit out as a gain.

Every gate that passes v1, v2 or vcm near mid-rail now keeps at least ten time
constants in its window at ss_cold ("On-resistance of the mid-rail switches"). In
integ2 the Cs2 sampling and reset gates are 12u/24u, the Cd2 vcm resets 10u/20u
and the CMFB gates 2u/4u. In integ1 the CMFB gates are 4u/8u ("CMFB gates at
mid-rail") and the Cg gates 3u/6u. The Cs2 and Cd2 bottom-plate gates open after
the top-plate switches, so their larger charge injection does not depend on the
signal. The wider gates add 0.1 to 0.3 pF to each of PH1, PH1B, PH2 and PH2B,
against drivers sized for about 1 pF, and the clocks bench at tt still read a hold
margin of 3.97 ns at d09d3e5.

| Step | Circuit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| before | Cs2 gates 2u/4u, integ1 CMFB 1u/2u | | 0.152 mV | | 0.024 mV | 4fe6142 with integ2 of 054c539 |
| attempt 1 | integ2 gates widened | 0.021 mV | 0.026 mV | 0.028 mV | 0.027 mV | 4fe6142 |
| attempt 2 | and integ1's CMFB gates 4u/8u, boosters on their own pins | 0.020 mV | 0.032 mV | 0.031 mV | 0.028 mV | 4daeb26 |
| kept | and the Cg gates 3u/6u | 0.019 mV | 0.031 mV | 0.031 mV | 0.028 mV | CI at 829ab33 |

Each figure up to attempt 2 is one `signoff sim signoff/yards.toml settle --corner
C` run on the extracted first integrator, and the last line is the CI run. The
row was met on the first attempt, so no further attempt was needed. The second integrator's sampling error fell from 6.4
mV to at most 0.035 mV at ss_cold (attempt 1) and 0.023 mV (attempt 2), and its
part that a straight line in v1 does not explain from 2.5 mV to 0.006 mV. The
residual moves by about 20% between runs of nearly the same circuit, because every
change of the circuit changes the loop's decisions and so the sequence of steps
that is fitted.

The ota1 bench's phase 1 copy carries Cs2 through a replica of its gates, which
now follows the wider gates. Its margin at ss_cold rose from 67.1 deg (CI at
6c06b3f) to 74.3 deg (ota1 at d09d3e5 and CI at 829ab33), while tt moved from 73.1
to 71.1 deg. At ss_cold the old 37 kohm gate put a pole near 8 MHz in front of Cs2,
so above it the OTA saw a lighter load and crossed over higher. The smallest
margin is now 69.9 deg at ff_hot.

The edge of phase 1e kicks the Cs2 bottom plates by up to 3 mV through the gate
charge of the top-plate switches, and the kick flows back through the sampling
gates within about 0.1 ns. The charge left on Cs2 is taken when the top plates
open, so the kick is the same for every sample. The sampling error is therefore
read 0.2 ns before phase 1e's 50% crossing (model/settle.py), where it falls from
2.9 to 0.035 mV on the attempt-1 run at ss_cold. The kick also reaches v1 (about
0.07 mV), and the row still reads v1 at the 50% crossing. Read 0.2 ns earlier, the
same run gives 0.0226 mV instead of 0.0264 mV.

## Gain-boost loop stability

Each NMOS cascode of the first OTA has its own booster, which closes a local loop
from the cascode gate through the folding node and back. The booster outputs
(BGP_BOOST, BGN_BOOST) and the cascode gates (BGP, BGN) are separate ports of
integ1, joined in cells/modulator.sp and in the decks the way OUTP_OTA and OUTP
are, so the ota1 bench can put Tian's probe between them. Each booster is broken
alone, with the other booster and the main differential and common-mode loops
closed, in the phase 1 and phase 2 copies and in the copy held at the -3 dBFS
peak. The P sides of the three copies are broken in one pair of ac runs and the N
sides in the next. boost_pm_deg is the smallest of the six margins, boost_ugf_mhz
is the crossover of that loop, and the row ota1_boost_pm asks for at least 60 deg
in both configurations.

The ota1 bench of signoff/yards.toml (`signoff sim`, extracted integ1, d09d3e5)
read these margins, each column the smaller of the two sides:

| Corner | Smallest margin | Its crossover | Phase 1 | Phase 2 | Peak | Loop gain at 10 kHz |
|---|---|---|---|---|---|---|
| tt | 69.2 deg | 25.7 MHz | 69.2 | 69.4 | 70.4 | 19.6 to 21.0 dB |
| ss_cold | 67.8 deg | 25.5 MHz | 67.9 | 67.8 | 68.0 | 21.9 to 22.6 dB |
| ss_hot | 70.2 deg | 20.7 MHz | 70.2 | 70.5 | 71.6 | 18.4 to 20.3 dB |
| ff_hot | 73.0 deg | 23.3 MHz | 73.0 | 73.8 | 74.0 | 14.4 to 17.2 dB |

`signoff run signoff/integ1.toml` at d09d3e5 read the same four margins and
ended SIGNOFF PASS. The margin holds at every corner with about 8 deg to spare at
ss_cold, so the boosters were left as they are. In the phase 1 and phase 2 copies
the N side of the extracted netlist reads about 1 deg below its P side. The
schematic (ota1 at tt with `--schematic`, d09d3e5) gives both sides the same
67.5 deg at 26.9 MHz in phase 1, so the extracted wiring splits the sides and
lowers the crossover a little, which adds 1.7 to 2.7 deg at tt.

Below about 1 kHz the booster loop gain falls at the hot corners. At ff_hot the
peak copy's N side read 11.9 dB at 10 Hz (ota1 at 3f44b4a) and reads 14.4 dB at
10 kHz (d09d3e5, the same circuit), so the bench reads it at 10 kHz. The booster loops cross over at 20 to 26 MHz,
below the main loop's 31 to 67 MHz, so the doublet they leave in the OTA lies
inside the integrator's closed-loop bandwidth. Its slow settling is what the
settle row judges. The settle bench instantiated integ1 with its old 31 ports at
d09d3e5, so it was not run on that commit. It now takes the whole modulator from
cells/modulator.sp ("Second integrator's sampling gates at mid-rail").

With the new instance lines the other decks ran at tt (d09d3e5): clocks read a
hold margin of 3.97 ns, trimdac steps of 1.999 and 2.000 mV (least and greatest),
and bootswitch 1.408 V across a device with 0.003 mV of tracking error.

## CMFB gates at mid-rail

The switched-capacitor CMFB of the first integrator puts Cs_cm onto the outputs in
phase 1 (xmcmop*, xmcmon*) and resets it to vcm in phase 2 (xmcmr*), through
transmission gates that pass about 0.55 V. At 1u/2u such a gate is 74.4 kohm at
ss_cold (scratch .op at 0.55 V, mos_ss, 1.08 V, -20 C), and a scratch transient of
the whole sampling path at ss_cold, with Cs_cm at wcs and the 1u gate onto cmctl,
settles a 10 mV step with a 7.8 ns time constant, only 4.5 time constants in the
35 ns of a phase. The eight gates are now 4u/8u. They are 13.1 kohm there, which
is 1.4 ns on Cs_cm (0.106 pF at wcs), and the same transient settles with 2.0 ns,
about 17 time constants in a phase. Of those 2.0 ns about 0.4 ns comes from the 1u
gate between Cs_cm and cmctl, which was left at its size. On the ota1 bench at tt
the widening moved pm_deg from 71.40 to 71.12 deg and cm_pm_deg from 82.14 to
82.67 deg (8de8ae4 against d09d3e5).


## On-resistance of the mid-rail switches

The switches that pass an analog signal are transmission gates of lv devices at
L = 0.13 um, or a single NMOS where the signal sits near vcmi. A transmission gate
conducts worst near mid-rail at ss_cold (1.08 V, -20 C), where both of its devices
sit near threshold. integ2's Cs2 gates were 2u/4u before 8de8ae4. A gate of that
size reads 32.5 kohm at ss_cold (integ2's CMFB sampling gates in the run below),
which with the 0.6 pF on Cs2's bottom plate is a time constant of about 19 ns in a
35 ns window, so Cs2 was still charging when phase 1e fell. Those gates are now
12u/24u, and the Cd2 vcm resets 10u/20u.

benches/switches.sp measures every such switch. It holds three copies of integ1,
integ2 and the trim array with their phases on DC sources (phase 1, phase 2 with
YP, phase 2 with YN), all fed by one bias block. The signal terminal of each switch
is forced: v1 and v2 are swept together over vcm ± 0.25 V per side, vcm, vcmi and
VBN are where the bias block sets them, the references sit at vcm ± 0.2 V, the
summing nodes on vcmi and the CMFB gate nodes on VBN. A test current enters the
capacitor side and returns through the signal terminal, so the bias nodes carry
none of it, and the on-resistance is the change of the drop across the switch
between a test current and twice that current. Each figure is the worst over the
sweep (2 mV steps) and over both sides. The DC sweeps run at reltol 1e-7, because
at 1e-4 a drop of 0.4 mV read 4% off in a scratch run at ss_cold. At first the
second sweep reversed the current, and at ff_hot its first point converged with
the kit's rppd model beyond its voltage range and vcm at -18 mV, which read as a
negative resistance. The sweeps now keep one sign, run from the top of the swing
down from starting guesses for the bias nodes, and stop the run when vcm leaves
its divider or vcmi and VBN move between the two sweeps.

The capacitance comes from an ac run at 1 MHz, as imag(i/v) at the capacitor side,
with the test currents of the two sides in antiphase so that vcm and vcmi stay
still. It holds the capacitor at the corner's cmim value, the junctions of every
switch on that node and, for integ1, the extracted wiring. Cs2 is 499.8 fF at
1.5 fF/um2 with its perimeter term, and 549.5 fF at ss_cold, where the kit adds
10% to the area term (cap wcs). The bench reads 555.6 fF from its top plate and
595.5 fF from its bottom plate, where the junctions of two 12u/24u gates sit. The
wiring matters most for integ1's small capacitors. Cg is 13.8 fF at ss_cold but
reads 59.2 fF from its bottom plate, of which 13.9 fF is wiring to v2 itself.

The windows come from a three-cycle transient of the clock generator, loaded with
the modulator's wire loads and with the gate capacitance that the held copies
present on each phase line. A bottom-plate switch tracks from the later of its own
rising edge and that of its top-plate switch until phase 1e or 2e falls, and a
top-plate switch gets the window of its bottom plate. The CMFB gates have the whole
of phase 1 or 2, since both plates of Cs_cm open with it. The switch_settling row
asks for at least 10 time constants in every window, which settles a 0.25 V step
to about 10 uV.

Figures of the switches bench at ss_cold (`signoff sim`, extracted integ1), run
on the work tree of 85321e7 with the sweeps as described above. Widths are NMOS/PMOS, all at L = 0.13 um, and each pair of devices stands
for the P and N sides.

| Switch (figure name) | Devices (W) | Signal | On-resistance (kohm) | Capacitance (fF) | Window (ns) | Time constant (ns) | Ratio |
|---|---|---|---|---|---|---|---|
| Cs2 phase 1 sampling (i2_cs2_sample) | 12u/24u | v1, vcm ± 0.25 V | 3.77 | 595 | 35.2 | 2.24 | 15.7 |
| Cs2 phase 2 vcm reset (i2_cs2_reset) | 12u/24u | vcm | 3.76 | 595 | 35.3 | 2.24 | 15.8 |
| Cs2 top plate to vcmi (i2_cs2_top_reset) | 2u NMOS | vcmi | 1.37 | 556 | 35.2 | 0.76 | 46.3 |
| Cs2 top plate to summing node (i2_cs2_top_sum) | 4u NMOS | vcmi | 0.596 | 556 | 35.3 | 0.33 | 107 |
| Cd2 phase 1 vcm reset (i2_cd2_reset) | 10u/20u | vcm | 4.84 | 442 | 35.2 | 2.14 | 16.5 |
| Cd2 reference gates, YP (i2_cd2_ref) | 2u/4u | VREFP, VREFN | 2.13 | 441 | 35.3 | 0.94 | 37.5 |
| Cd2 reference gates, YN (i2_cd2_ref_yn) | 2u/4u | VREFP, VREFN | 2.13 | 443 | 35.3 | 0.94 | 37.4 |
| Cd2 top plate to vcmi (i2_cd2_top_reset) | 2u NMOS | vcmi | 1.37 | 418 | 35.2 | 0.57 | 61.6 |
| Cd2 top plate to summing node (i2_cd2_top_sum) | 4u NMOS | vcmi | 0.596 | 419 | 35.3 | 0.25 | 141 |
| integ2 CMFB sampling (i2_cm_sample) | 2u/4u | v2, vcm ± 0.25 V | 32.5 | 63 | 36.9 | 2.05 | 18.0 |
| integ2 CMFB reset (i2_cm_reset) | 2u/4u | vcm | 30.9 | 63 | 37.0 | 1.95 | 19.0 |
| integ2 CMFB to the sink gates (i2_cm_ctl) | 1u NMOS | VBN | 4.6 | 55 | 36.9 | 0.25 | 146 |
| integ2 CMFB to VBN (i2_cm_bias) | 1u NMOS | VBN | 4.6 | 55 | 37.0 | 0.25 | 147 |
| integ1 CMFB sampling (i1_cm_sample) | 4u/8u | v1, vcm ± 0.25 V | 13.1 | 171 | 36.9 | 2.24 | 16.5 |
| integ1 CMFB reset (i1_cm_reset) | 4u/8u | vcm | 13.1 | 171 | 37.0 | 2.24 | 16.5 |
| integ1 CMFB to the sink gates (i1_cm_ctl) | 1u NMOS | VBN | 4.6 | 137 | 36.9 | 0.63 | 58.4 |
| integ1 CMFB to VBN (i1_cm_bias) | 1u NMOS | VBN | 4.6 | 137 | 37.0 | 0.63 | 58.6 |
| Cg sampling (i1_cg_sample) | 3u/6u | v2, vcm ± 0.25 V | 19.2 | 68 | 35.2 | 1.31 | 27.0 |
| Cg vcm reset (i1_cg_reset) | 3u/6u | vcm | 19.2 | 66 | 35.3 | 1.27 | 27.9 |
| Cg top plate to vcmi (i1_cg_top) | 0.5u NMOS | vcmi | 7.26 | 46 | 35.2 | 0.33 | 106 |
| Cg dump (i1_cg_dump) | 0.5u NMOS | vcmi | 7.26 | 46 | 35.3 | 0.33 | 106 |
| Cs1 reference gates, YP (i1_cs1_ref) | 8u/16u | VREFP, VREFN | 0.598 | 2949 | 35.3 | 1.76 | 20.0 |
| Cs1 reference gates, YN (i1_cs1_ref_yn) | 8u/16u | VREFP, VREFN | 0.598 | 2944 | 35.3 | 1.76 | 20.0 |
| Cs1 top plate to vcmi (i1_cs1_top_reset) | 16u NMOS | vcmi | 0.116 | 2869 | 35.2 | 0.33 | 106 |
| Cs1 top plate to summing node (i1_cs1_top_sum) | 10u NMOS | vcmi | 0.201 | 2867 | 35.3 | 0.58 | 61.3 |
| trim line drivers, phase 1 (trim_line_ph1) | 4u/8u | VREFP, VREFN | 1.07 | 308 | 35.2 | 0.33 | 107 |
| trim line drivers, phase 2 (trim_line_ph2) | 4u/8u | VREFP, VREFN | 1.07 | 309 | 35.3 | 0.33 | 107 |
| trim unit select of bit 5, phase 1 (trim_select_ph1) | 1u/2u | VREFP, VREFN | 4.76 | 116 | 35.2 | 0.55 | 63.6 |
| trim unit select of bit 5, phase 2 (trim_select_ph2) | 1u/2u | VREFP, VREFN | 4.76 | 116 | 35.3 | 0.55 | 63.9 |
| trim top plates to vcmi (trim_top_reset) | 1u NMOS | vcmi | 3.16 | 220 | 35.2 | 0.69 | 50.7 |
| trim top plates to summing node (trim_top_sum) | 1u NMOS | vcmi | 3.16 | 220 | 35.3 | 0.69 | 50.8 |

At ss_cold vcmi is 0.300 V and VBN 0.348 V. The trim array runs at code 32, and
its line drivers carry 63 units on each line at any code.

On 9cd6ee1, before integ1's gates were widened, the row missed at ss_cold on two
groups of integ1. Its CMFB gates, then 1u/2u, read 79 kohm over Cs_cm and its
wiring, 2.93 time constants. The Cg gates, then 0.5u/1u, read 196 kohm over the 59
fF of Cg's bottom plate, of which 45 fF is wiring, 3.04 time constants, so a step
kept about 5% of itself when phase 1e fell. With 4u/8u and 3u/6u the smallest
ratio is 15.7 at ss_cold (Cs2 sampling), 22.6 at ss_hot, 32.2 at tt and 71.4 at
ff_hot, the same work tree.

In phase 1 the charge of Cs2 and Cd2 also passes the top-plate switch to vcmi, and
in phase 2 the summing-node switch, so a capacitor settles with the sum of both
resistances. From the table, Cs2 has (3.77 + 1.37) kohm over 595 fF in phase 1, or
11.5 time constants, Cd2 12.9, Cs2 in phase 2 13.8, Cs1 in phase 2 14.9 and
integ2's Cs_cm 15.8 in phase 1, so those series paths would pass the row too. The
input path of Cs1 in phase 1, through the bootstrapped switch and the 1 kohm
source, is the bootswitch bench's.

Each run takes about a minute on one core (52 to 58 s from the deck's writing to
the last line of its log in the four runs above), most of it in the clock
generator's transient, which carries the held copies along.

## Scatter of the step grid

The model takes the first integrator's settling from the grid deck
(benches/model_grid.sp), 40 designed steps after 22 warm-up cycles, and its SNDR
is very sensitive to what that transfer holds. An error of 0.1 mV in one cycle's
update of v1 is 0.3 mV at the input, and it is not shaped by the loop. The first
corner runs of the model bench (at 0b47255) read 67.3 dB at
ss_cold and 69.8 dB at ff_hot, against 74.9 and 74.4 dB with ideal settling. A
straight line in step and v1 left 0.058 mV rms of the grid's updates at ss_cold,
twice the closed-loop settle bench's 0.031 mV there, and the interpolation with 25
knot values bent through that scatter. Which knots were kept moved the ss_cold
figure between 67 and 74 dB, so the figure said more about the grid than about the
circuit.

The scatter had three causes.

- In the grid the decisions are designed and the second integrator follows its own
  comparator, so v2 wanders much further than in the loop. v2 reaches the summing
  node through the extracted wiring of Cg even with RES_EN low, about 48 uV per
  decision at tt. The grid deck now holds integ1's resonator inputs at vcm. The
  straight-line residual at tt fell from 0.053 to 0.024 mV (at 8a7ad89).
- v1 was read on phase 1e's falling edge, which kicks v1 by up to 0.1 mV at
  ss_cold. It is now read 0.2 ns before the edge, like the second integrator's
  sample. On the same ss_cold grid table the fit residual fell from 0.016 to
  0.006 mV.
- Each update keeps a little of the previous step, which no function of this
  step and v1 can hold. The transfer now carries a memory term, the previous step
  times a fitted coefficient (-1.4e-5 at tt, -4.3e-5 at ss_hot).

A scratch copy of the grid deck at ss_cold that ran the 40 grid cycles twice gave
the same residual on both passes (correlation 0.98, difference 0.006 mV rms), so
what is left is a property of the circuit and its history rather than of the
simulator. A warm-up of 60 cycles instead of 22 changed the residual by less than
1 uV. With all three changes the interpolation on the same tables (at 979417c, refitted
with the model at 5eb072f) gives 73.8 dB at tt, 74.0 dB at
ss_cold, 72.7 dB at ss_hot and 72.8 dB at ff_hot, and the knot sets tried on the
ss_cold table (11 to 19 step knots, 5 or 7 v1 knots) all land within 73.6 to
74.4 dB.

## Stretch rows out of reach

Two stretch rows miss, sndr_typ (at least 76 dB at tt) and offset_32 (at most 3 mV
at 32 cycles per bit). Neither gates a release, but each stays in signoff/pending
until it is shown out of reach, so we tried three changes on each in the model.
Every run below is the model at 16b0e02 on the block parameters of the tt
corner from the CI run at ab8e5cd (build/ci-ab8e5cd/spec/model/tt/params.json),
with throwaway scripts that were not kept. The SNDR figures are means over the
seed triples (1, 2, 3) to (10, 11, 12), twelve seeds in all, because one triple
spreads by about 0.5 dB. The offset figures use the bench's sweep, seed 1.

### sndr_typ, 73.8 dB against 76 dB

| Attempt | SNDR, mean of 12 seeds | Range of the four triples |
|---|---|---|
| As run (g = 2.16e-3, 22.0 uVrms) | 73.81 dB | 73.51 to 74.01 dB |
| 1. g at its design value 1.7e-3 (Cg shrunk for its wiring) | 73.99 dB | 73.80 to 74.15 dB |
| 2. Noise halved (Cs1 and Ci1 four times larger) | 74.88 dB | 74.46 to 75.54 dB |
| 2. Noise halved and g at 1.7e-3 | 75.21 dB | 74.91 to 75.64 dB |
| Noise left out, coefficients as run | 75.10 dB | 74.81 to 75.26 dB |
| 3. Ideal loop, no noise, a1 = 1/3, b2 = 0.75 (design) | 75.86 dB | 75.46 to 76.24 dB |
| 3. Ideal loop, a1 = 1/3 or 0.5, b2 from 0.5 to 1.25 (fifteen settings) | at most 75.89 dB (a1 = 1/3, b2 = 0.8) | 75.67 to 76.33 dB |

The ideal single-bit second-order loop itself reaches only 75.9 dB at -3 dBFS and
OSR 64, because the tone sits close to the level where a second-order loop with a
one-bit quantizer starts to overload and its in-band quantization noise rises. No
scaling of the loop that we tried lifts that ceiling (attempt 3), and every circuit
term only takes from it. Halving the noise would cost four times the capacitance of
Cs1 and Ci1, whose arrays already take most of the 0.114 mm2 of integ1, and about
four times the first OTA's current for the same settling, against a supply limit of
1 mA where the modulator draws 0.795 mA. Even that gains only 1.4 dB (attempt 2).
The row is therefore out of reach without a higher-order loop or a multi-bit
quantizer, which the specification does not ask for. Best figure: 73.8 dB at tt
(CI at ab8e5cd).

### offset_32, 6.05 mV against 3 mV

| Attempt | Worst residual, tt | Worst residual, ideal loop | Inputs over 3 mV, tt |
|---|---|---|---|
| As run (T(32) = 0) | 6.05 mV | 5.77 mV (seeds 1 to 3: 5.57 to 5.77) | 8.0% |
| Noise left out | 5.86 mV | | 8.0% |
| 1. Threshold T(32) = -2, 2 or 4 counts | 7.68, 8.40, 11.96 mV | 7.59, 8.57, 11.92 mV | 39 to 98% |
| 2. One correction trial of 32 cycles after the search, moving the code by one step when the sum is above 2 or below -4 | 5.26 mV | 5.40 mV | 6.0% |
| 3. Two or three such correction trials, or thresholds of 0 and -2 | 4.70 mV | 4.71 to 5.18 mV | 2.7 to 4.6% |

With N = 32 the triangle weights add up to 272, so the sinc2 sum moves in steps of
2 counts, which is 2.94 mV of input. A trial cannot tell apart two inputs that
close, and what the integrators carry from the previous trial adds to that. The
search has no redundancy, so a bit decided wrongly by that much is never undone,
and the final residual reaches the estimation error plus about half a trim step.
That is 5.6 to 5.8 mV on the ideal, noise-free loop, so neither noise nor the
circuit is the cause. The threshold of 0 is already the best rounding (attempt 1).
Correction trials after the search, which add 32 to 96 cycles, only bring the worst
case to 4.7 mV (attempts 2 and 3), because each of them carries the same 2.94 mV
step. Meeting 3 mV would take a longer window, which is what the 64-cycle offset row
uses, or a redundant trim array with overlapping bit ranges. Best figure: 5.76 to
6.05 mV over the corners (CI at ab8e5cd).

## Reset release without a synchroniser

RST_N reset every register of the calibration logic asynchronously, and the
first edge after its release both moved the state from IDLE to SETTLE and
latched WIN. A release inside the registers' recovery window could let the
state bit leave IDLE on that edge while the window register stayed at its reset
value of 0, which would run the whole search with 16-cycle trials whatever WIN
said. This was found when the logic was constrained for the OpenROAD flow, where
RST_N has no clock to be timed against. The release now passes a two-register
synchroniser, and IDLE latches WIN only once it has passed. The settle count went
from 32 to 30, so the first trial still starts 33 edges after the release and
neither the model's timing nor the convert bench moved. The logic bench's release
cases now hold WIN at another value until the latch edge, and the RTL as it was
fails them and both WIN-change cases (420 mismatches in 14,387 checks, the logic
bench's cases at 2db959d run in Icarus against the RTL of dac7194).
