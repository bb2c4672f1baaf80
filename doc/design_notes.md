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
at ss_hot, falls on it in full and cancels for the other bits. This is not
confirmed and stays open.
