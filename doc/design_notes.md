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
