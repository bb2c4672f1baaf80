# Yards

Yards is a second-order, single-bit switched-capacitor delta-sigma modulator in IHP
SG13G2 for one baseband channel of an FMCW vital-signs radar. It converts a ±0.4 V
differential input at 12.8 MHz with an oversampling ratio of 64 (100 kHz band), and
at start-up it cancels up to ±50 mV of input DC with a 6-bit capacitor trim that
its own SystemVerilog logic sets from the bitstream.

```
              1k                        TRIM[5:0]
 INP ──/\/\──┐                              │
             ├─ bootswitch ─ Cs1 ─┬── trimdac
 INN ──/\/\──┘      x2            │
                              ┌───┴────┐     ┌────────┐     ┌────────────┐
 VREFP, VREFN ── DAC ───────► │ integ1 │ ──► │ integ2 │ ──► │ comparator │──┬── BIT
                   ▲          └───▲────┘     └───┬────┘     └────────────┘  │
                   │              └── Cg (RES_EN)┘                          │
                   └────────────────────────────────────────────────────────┘
 CLK ── clockgen ── φ1, φ1e, φ2, φ2e            IBIAS ── bias ── vcmi, vcm, cascode biases
 BIT, RST_N, WIN[1:0] ── yards_cal (SystemVerilog) ── TRIM[5:0], RES_EN, BS, CAL_DONE
```

The circuit, its pins and its calibration are described in
[doc/datasheet.md](doc/datasheet.md). The review of the plan is in
[doc/design_review.rst](doc/design_review.rst), and the failures met while
designing are in [doc/design_notes.md](doc/design_notes.md).

## Results

The first integrator is drawn (layout/integ1.py) and signed off extracted in
signoff/integ1.toml: zero DRC errors, an LVS match of 108 devices and 35 ports,
capacitance-only extraction, and its phase margin, gain, common-mode margin,
booster-loop margin and noise on the extracted netlist. Every deck of
signoff/yards.toml simulates the same extracted netlist. Magic extracts each finger as its own transistor, which made
the long decks about 1.7 times slower, so `make extract` joins the parallel
fingers back into multi-finger devices (scripts/merge_fingers.py), and signoff
matches that netlist against the schematic before it is simulated. The other
blocks are schematics with estimated wire loads.

The figures below come from the clean-clone CI run at 68b7f87 (`bash .ci/run`,
which ran `signoff run` on both configurations and ended SIGNOFF PASS on both),
unless the Run column names another. Every figure of the transistor and model
rows read the same there as in the CI runs at 1861430 and ab8e5cd, and every
transistor row except the bootswitch rows as at 829ab33. The worst corner is
named where a row holds at every corner. Figures from signoff/yards.toml are on
the extracted first integrator with the other blocks as schematics.
doc/datasheet.md gives every row's minimum, typical and maximum.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_pm | at least 60 deg | 69.9 deg | ff_hot (tt 71.1, ss_cold 74.3, ss_hot 73.4) | extracted | integ1 and yards, CI at 68b7f87 |
| ota1_gain | at least 55 dB | 67.6 dB | ss_cold | extracted | integ1, CI at 68b7f87 |
| ota1_cm_pm | at least 45 deg | 79.2 deg | ff_hot (tt 82.7, ss_cold 85.7, ss_hot 82.9) | extracted | integ1, CI at 68b7f87 |
| noise | at most 30 uVrms | 26.2 uVrms (estimate from .noise and kT/C) | ff_hot (tt 22.0, ss_cold 19.0, ss_hot 24.8) | extracted | integ1, CI at 68b7f87 |
| ota2_pm | at least 60 deg | 62.4 deg | ff_hot (tt 64.9, ss_cold 67.8, ss_hot 66.0) | schematic | yards, CI at 68b7f87 |
| ota2_cm_pm | at least 45 deg | 68.0 deg | ss_cold | schematic | yards, CI at 68b7f87 |
| convert_tt | at most 1% of span | 0% | tt, trim code 12 | extracted integ1 | yards, CI at 68b7f87 |
| convert | at most 1% of span | 0.473% | ff_hot (tt 0%, ss_cold 0.095%, ss_hot 0.095%) | extracted integ1 | yards, CI at 68b7f87 |
| supply_current | at most 1.0 mA | 0.795 mA | tt (ss_cold 0.618, ss_hot 0.702, ff_hot 0.976) | extracted integ1 | yards, CI at 68b7f87 |
| convert_mismatch | at most 1% of span | 0.284% | tt, worst of 3 samples (0, 0.284, 0.189) | extracted integ1 | yards, CI at 68b7f87 |
| startup | at most 32 cycles | 18.1 cycles | ff_hot (tt 15.2, ss_cold 14.8, ss_hot 14.8) | extracted integ1 | yards, CI at 68b7f87 |
| logic_reset, logic_reset_samples | 0 unknown outputs, at least 10 samples | 0 of 486 samples | Icarus, no corner | | yards, CI at 68b7f87 |
| sndr | at least 72 dB | 72.7 dB | ss_hot (tt 73.8, ss_cold 74.0, ff_hot 72.8) | model, extracted integ1 | yards, CI at 68b7f87 |
| offset | at most 3 mV | 2.25 mV | ff_hot (tt 2.24, ss_cold 2.18, ss_hot 2.20) | model, extracted integ1 | yards, CI at 68b7f87 |
| offset_mismatch | at most 3 mV | 2.25 mV | tt, worst of 10 samples (2.09 to 2.25) | model, extracted integ1 | yards, CI at 68b7f87 |
| model_agreement | at most 1% of span | 0.379% | tt, trim code 32, levels +0.291, +0.013 and -0.289 V | model and transistors, extracted integ1 | yards, CI at 68b7f87 |
| sndr_typ (stretch) | at least 76 dB | 73.8 dB, missed, out of reach | tt | model, extracted integ1 | yards, CI at 68b7f87 |
| offset_32 (stretch) | at most 3 mV | 6.05 mV, missed, out of reach | tt (ss_cold 5.90, ss_hot 5.81, ff_hot 5.76) | model, extracted integ1 | yards, CI at 68b7f87 |
| model_agreement_tight (stretch) | at most 0.75% of span | 0.379% | tt | model and transistors, extracted integ1 | yards, CI at 68b7f87 |
| logic_failures, logic_checks | 0, at least 100 | 0 failures in 14,387 checks | Icarus, no corner, 41 cases | RTL | yards, CI at 68b7f87 |
| flow_setup, flow_hold, flow_violations | at least 0 ns, at least 0 ns, 0 | 8.82 ns, 0.138 ns, 0 | slow (setup) and fast (hold) Liberty corners with a 5% derate | routed logic | yards, CI at 68b7f87 |

The convert bench calibrates against +40 mV with 32 cycles per bit and then steps
the input by 0.1 V. At tt the search ended on trim code 12 and the 64-cycle sinc2
mean landed on the step. The figure moves in steps of about 0.095%, one count of
the sinc2 sum. The same deck at 6c06b3f, before the mid-rail switches were
widened, ended on code 13 with 0.379% at tt, and at 8d31c58 on code 11 with
0.095%. A difference of a few counts between runs or corners comes as much from
the calibration's decisions as from the circuit.

The project's own rows:

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain_corners | at least 55 dB | 60.4 dB | ff_hot (tt 65.3, ss_cold 67.6, ss_hot 62.2) | extracted | yards, CI at 68b7f87 |
| ota1_boost_pm | at least 60 deg | 67.8 deg | ss_cold (tt 69.2, ss_hot 70.2, ff_hot 73.0) | extracted | integ1 and yards, CI at 68b7f87 |
| settle_residual | at most 0.05 mV | 0.0314 mV | ss_hot (tt 0.0194, ss_cold 0.0311, ff_hot 0.0283) | extracted | yards, CI at 68b7f87 |
| switch_settling | at least 10 time constants | 15.7 | ss_cold, Cs2 sampling gates (tt 32.2, ss_hot 22.6, ff_hot 71.4) | extracted integ1 | yards, CI at 68b7f87 |
| trim_lsb_min | at least 1.97 mV | 1.996 mV | ss_cold (tt 1.999, ss_hot 2.004, ff_hot 2.003) | extracted integ1 | yards, CI at 68b7f87 |
| trim_lsb_max | at most 2.10 mV | 2.011 mV | ss_hot (tt 2.000, ss_cold 2.002, ff_hot 2.003) | extracted integ1 | yards, CI at 68b7f87 |
| bootswitch_vmax | at most 1.6 V | 1.505 V | ff_hot, overload input (tt 1.411, ss_cold 1.324, ss_hot 1.288) | extracted integ1 | yards, CI at 68b7f87 |
| bootswitch_track | at most 0.1 mV | 0.029 mV differential | ss_hot (tt 0.003, ss_cold 0.022, ff_hot 0.001) | extracted integ1 | yards, CI at 68b7f87 |
| clock_hold | at least 1 ns | 3.38 ns | ff_hot (tt 3.97, ss_cold 5.75, ss_hot 6.03) | extracted integ1 | yards, CI at 68b7f87 |
| calibration_tt | at most 3 mV | 2.28 mV | tt, worst input -46.7 mV on code 56 | model on the charge deck, extracted integ1 | yards, CI at 68b7f87 |

The behavioural model (model/) runs the two integrators as difference equations,
with the calibration logic bit-true beside them, and takes every parameter from
block simulations that the model bench makes in the same run, at the same corner
and seed. A charge deck on the first integrator, the trim array and the second
integrator gives a1, g, a2, b2, Cs1, both OTA gains, every trim bit's step and the
pre-trim offset, a slow ramp gives the comparator's offset and hysteresis, the
noise bench's method gives the input-referred noise, and the first integrator
driven through a grid of 40 designed steps of both signs, up to 0.68 V and at
five levels of v1, gives its settling transfer. The model interpolates that
transfer, with what each step leaves for the next, and carries it with the
second integrator's sampling error, kT/C and OTA noise, the reference droop of
10 ohm and 10 nF and the comparator into the loop. At a mismatch sample only the
charge and comparator decks run, because only the offset rows are judged there.

At -3 dBFS the model reads 72.7 dB at ss_hot and 72.8 dB at ff_hot (CI at 68b7f87),
0.7 and 0.8 dB above the row, against 76.0 dB for the ideal loop on the same three seeds. Each
seed also sets the loop's starting state, and single seeds spread by about 1 dB,
so the row's figure is the mean of three. On the same block parameters (the
params.json of that run) the triples of seeds 4 to 12 read 72.5 to 72.8 dB at ss_hot
and 72.8 to 73.4 dB at ff_hot. Run again with one term at a time left out, the
largest term is the noise (1.5 dB at ss_hot with 24.8 uVrms, 1.9 dB at ff_hot
with 26.2 uVrms). The next is the loop's coefficients as measured, mostly g,
which the charge deck reads as 2.1 to 2.2e-3 against 1.7e-3 from Cg/Ci1 because
the extracted wiring adds to Cg: the ideal loop with the ff_hot coefficients
reads 0.7 dB below the ideal loop over six seeds. The settling transfer takes 0.7
dB at ss_hot and nothing measurable at ff_hot. The first runs of the bench read
67.3 dB at ss_cold, because the grid's updates scattered by 0.058 mV rms and the
interpolation bent through that scatter. The design notes ("Scatter of the step
grid") give the three causes and their fixes. Two stretch rows miss: 73.8 dB at
tt against 76 dB, and 5.4 to 6.05 mV of residual offset at 32 cycles per bit
against 3 mV, where the sinc2 sum only moves in steps of 2.94 mV. Both are out of
reach for this loop. The ideal single-bit second-order loop itself reads only
75.9 dB at -3 dBFS, and at 32 cycles per bit a trial cannot resolve inputs closer
than 2.94 mV while the search has no redundancy to undo a wrong bit. The design
notes ("Stretch rows out of reach") give three attempts on each, which reached
at most 75.2 dB and at best 4.7 mV.

The agree bench runs the whole modulator on transistors at tt with the trim held
at code 32, no calibration and the resonator in, over three DC levels of 12
settling and 64 window cycles each, and the model over the same cycles with the
block parameters of its own run. The 64-cycle sinc2 means differ by at most
0.379% of span (CI at 68b7f87) (+0.291 V, 0.290 on transistors against 0.293 on the model),
which is about what the single-bit quantization of one window allows. The
calibrate bench calibrates the model at 64 cycles per bit on the charge deck's
capacitors alone, in about two minutes, and is where the trim-unit fault aims.
The model predicts the convert scenario within 0.095 to 0.189% of span at the four
corners, against 0 to 0.473% on transistors (both CI at 68b7f87).

The settle bench runs the whole modulator closed through its comparator on a
100 kHz tone at -3 dBFS, with the resonator off, and reads v1 where phase 1e falls,
the instant the second integrator samples it. Over 110 cycles v1 covers both signs
and the loop makes its largest steps. On this bench the second integrator's old
2u/4u sampling gates read 0.152 mV at ss_cold: near mid-rail at 1.08 V and -20 C
both of their devices sat near threshold, Cs2 was still charging when phase 1e
fell, and the second integrator's own sample fell short of v1 by up to 6.4 mV.
Every gate that passes a signal near mid-rail is now wide enough for ten time
constants in its phase at ss_cold, which the switches bench checks, and the
second integrator's sampling error is at most 0.023 mV (ss_cold, settle bench, CI
at 68b7f87). The design notes
("Second integrator's sampling gates at mid-rail", "On-resistance of the mid-rail
switches") give the attempts and every switch. At every crossed corner of
corners/cross.toml, outside CI, every row of the short benches holds
(doc/datasheet.md). signoff/pending holds only the two stretch rows that miss,
each with its best figure and the reason it is out of reach.

## First integrator layout

![First integrator layout](doc/integ1_layout.png)

The drawn first integrator is 365.1 x 312.2 um (0.114 mm2), of which the two
unit-capacitor arrays with their dummy rings take most. Cs1 sits in the two bottom
rows of each array and Ci1 in the six above it, so the summing node's wiring never
runs under Cs1's bottom plate. The wiring adds 2.45 pF of extracted capacitance in
all (integ1.wiring_fF, CI at 829ab33). The picture is written by
scripts/plot_layout.py from build/layout/integ1.gds.

## Calibration logic

The logic bench (tests/logic_bench.sv, `make logic`) runs rtl/yards_cal.sv in
Icarus against 41 decision sequences that the model writes, 14,387 cycles in all,
and compares TRIM, RES_EN, CAL_DONE and BS after every rising edge. Each case in
tests/cases/logic holds one clock cycle a line, with the inputs the bench drives
and the outputs the model expects after that edge. The cases come from the ideal
loop with the logic in it, and are rewritten by `make logic-cases` after a change
to the model. A test fails when the committed cases differ from what
scripts/logic_cases.py writes. They cover DC inputs across the trim range at
every WIN, both ends of the range, trials whose sum lands exactly on the
threshold and on the next sum above it, WIN changed in mid-trial, a reset in
mid-calibration, and RST_N released 1 ns before and 1 ns after an edge. The
columns of a line are:

| Column | Meaning |
|---|---|
| rst_n | RST_N level at the edge |
| rst_ns | time in ns from the edge at which RST_N takes that level, negative and after the previous edge's check |
| win, bit | WIN and BIT at the edge, driven 1.5 ns after the previous edge as the comparator does |
| trim, res_en, cal_done, bs | outputs the bench expects 0.5 ns after the edge |

A release 1 ns after edge 3, for example, is written on the line of edge 4 with
rst_ns = -77.125, so edge 3 still sees reset and edge 4 is the first clocked.

The release of RST_N passes a two-register synchroniser before the logic latches
WIN, because a release inside a register's recovery window could otherwise split
the state from the latched window (design notes, "Reset release without a
synchroniser"). The settle count of 30 keeps the first trial 33 edges after the
release, as the model and the convert bench assume.

flow/run.sh takes the logic through the stock OpenROAD flow of $FLOW_HOME with
the SG13G2 standard cells, at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate, and reads the slack of each corner in a session
with that corner alone. The clock tree keeps Liberty's fanout of 8, the routing
tracks sit on the cells' 0.48 by 0.42 um grid, and the fill has no decap cells.
BIT is constrained to arrive 1 to 10 ns after the rising edge and the outputs to
settle within 10 ns, a quarter of the half period that the analog switches
have. The routed block has 428 cells in a 100.8 x 102.1 um core inside the stock
power ring, 141.1 x 147.4 um (0.021 mm2) in all (flow bench, CI at 68b7f87). Its GDS and database stay in the
run folder under build/.

![Routed calibration logic](doc/logic_layout.png)

## Running it

A conversion at typical (about an hour on one core):

    make convert

The tests of the project's own measurement code:

    make test

Both set themselves up on a fresh machine: they build a Python environment in
build/venv that sees the system's packages and installs numpy, pytest and
matplotlib from PyPI only where they are missing, and pydsm (a Python port of the delta-sigma
toolbox, which builds against libopenblas-dev from apt). pydsm is only the outside
reference of two model tests, which compare the model's textbook loop and its
SNDR measure with pydsm's simulateDSM. Where it cannot be installed those two
tests are reported as expected failures (xfail) with the reason, and CI does not
fail on them. On this machine it installs and both pass. `make convert` builds the co-simulation
library and the first integrator's netlist first. `make layout` draws the first
integrator into build/layout/integ1.gds, `make extract` extracts it and merges its
fingers into build/extracted/integ1_merged.spice, and `bash .ci/run` builds all of
them, runs
`signoff run` on every configuration in signoff/, prints signoff/pending and
runs the tests. `make logic` runs the logic bench, `make flow` the OpenROAD flow
into build/flow, and `make plots` remakes the datasheet's model and ota1 plots.
`make cross` reruns the short benches at the crossed corners of
corners/cross.toml, which CI does not run.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every bench against signoff/yards.limits.toml and the drawn
first integrator against signoff/integ1.limits.toml, and only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list. Both configurations of this version end SIGNOFF
PASS (CI at 68b7f87). The two stretch rows that miss gate nothing and are
printed as notes, and signoff/pending keeps them with their best figures.

It also needs ngspice 45 with XSPICE and d_cosim, Verilator (through
`ngspice vlnggen`), Icarus Verilog, KLayout with the kit's PCell library,
Magic and Netgen (which signoff runs for LVS and extraction), the IHP SG13G2
kit under `$PDK_ROOT`, OpenROAD and Yosys (with read_slang) with
OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow by default), and
Python 3 with venv. The plot scripts need matplotlib, and scripts/plot_layout.py
and scripts/plot_logic.py the klayout Python module.

## Simulation time

Almost all of CI's time goes into the transient decks. The wall time of each run
in the clean-clone CI run at 68b7f87, on the 8-core design machine with every core
busy, read from the times of its run folders. Every ngspice run is one thread, so
its wall time is its CPU time. The flow's time is its own record
(flow_times.txt in its run folder).

| Bench | Runs in CI | Time per run |
|---|---|---|
| convert | 7 (four corners, three mismatch samples) | 15.0 to 15.9 min |
| agree | 1 (tt) | 20.2 min (block decks with the step grid, then 260 cycles of the whole modulator) |
| model | 4 corners | 8.5 to 9.2 min (charge, comparator, noise and grid decks, then the model) |
| model | 10 mismatch samples | 2.1 to 2.2 min (charge and comparator decks, then the offset sweeps) |
| settle | 4 | 5.6 to 5.9 min (the whole modulator closed for 134 cycles) |
| startup | 4 | 2.3 to 2.4 min |
| bootswitch | 4 | 1.9 to 2.1 min (the whole modulator for 28 cycles at reltol 1e-4) |
| calibrate | 1 (tt), and again for the planted trim fault | 1.8 min |
| trimdac | 4, and again for the planted fault | 1.2 to 1.3 min |
| flow | 1 | 1.0 min wall, 0.92 CPU minutes (52 s user, 3 s system), mostly detailed routing |
| switches | 4 | 0.8 to 1.0 min (DC sweeps, ac runs and a three-cycle clock transient) |
| clocks | 4 | under 1 min |
| noise, ota1, ota2 | 4 each | under 1 min |
| logic, reset | 1 each, and reset again for the planted logic fault | under 1 s |
| `signoff run signoff/integ1.toml` | 1 | under 1 min |

That run took 2133 s (36 minutes) and 241 CPU minutes: about a minute for the
build and signoff/integ1.toml, 32 minutes for the benches of signoff/yards.toml,
132 s for its three planted faults and 20 s for the tests. signoff queues the runs
in the order of the locked rows, so the four model corners and four of its samples
took the eight cores first, the agree run started at 4.3 minutes and the convert
runs between 5.8 and 9.2 minutes, and the project's own benches followed as the
convert runs ended at 21 to 25 minutes. The settle runs, which started at 26
minutes, set the end. Each run took 10 to 17% longer than in the CI run at
1861430 (convert 12.8 to 13.6 minutes there), while the logic bench and the flow
added about a CPU minute, so most of that is the machine's load on the day. The
same convert deck took 59 to 61 minutes a run in the CI run at 6c06b3f (93 minutes
in all, about 620 CPU minutes). The 241 CPU minutes of this version need at least
121 minutes on a 2-core machine of this speed, which is over CI's 120, so CI as
it stands needs more than two cores of this speed. The
design notes ("Run time of the long benches") list what was tried to shorten the
long decks.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; modulator.sp wires them and is only included by the decks |
| layout/ | the KLayout script that draws the first integrator from the kit's PCells |
| rtl/ | calibration logic and its d_cosim wrapper |
| flow/ | the OpenROAD flow script of the calibration logic, its configuration, constraints and routing tracks |
| benches/ | ngspice decks, one per bench, the model bench's block decks and the agree deck's body (included by their commands), and the generated stimulus of the settle, trimdac and step-grid decks |
| model/ | the behavioural model, the model, agree and calibrate benches' commands, and the measurement code read by the bench post steps |
| signoff/ | the two configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, run by `make cross` and not by CI |
| scripts/ | the stimulus generators of the settle, trimdac and step-grid decks, the logic bench's case generator, and the plot scripts |
| tests/ | pytest tests, the Icarus reset test, the Icarus logic bench with its cases in tests/cases/logic, and the planted faults |
| doc/ | datasheet, review table, design notes and plots |
