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
