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

The figures below come from the clean-clone CI run at 6c06b3f (`bash .ci/run`,
which ran `signoff run` on both configurations), unless the Run column names
another. The worst corner is named where a row holds at every corner. Figures
from signoff/yards.toml are on the extracted first integrator with the other
blocks as schematics.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_pm | at least 60 deg | 67.1 deg | ss_cold (tt 73.1, ss_hot 73.8, ff_hot 70.6) | extracted | integ1 and yards, CI at 6c06b3f |
| ota1_gain | at least 55 dB | 67.6 dB | ss_cold | extracted | integ1, CI at 6c06b3f |
| ota1_cm_pm | at least 45 deg | 78.3 deg | ss_cold (tt 82.8, ss_hot 82.8, ff_hot 79.1) | extracted | integ1, CI at 6c06b3f |
| noise | at most 30 uVrms | 26.2 uVrms (estimate from .noise and kT/C) | ff_hot (tt 22.0, ss_cold 19.0, ss_hot 24.8) | extracted | integ1, CI at 6c06b3f |
| ota2_pm | at least 60 deg | 62.1 deg | ff_hot (tt 64.8, ss_cold 67.0, ss_hot 66.1) | schematic | yards, CI at 6c06b3f |
| ota2_cm_pm | at least 45 deg | 67.8 deg | ss_cold | schematic | yards, CI at 6c06b3f |
| convert_tt | at most 1% of span | 0.379% | tt, trim code 13 | extracted integ1 | yards, CI at 6c06b3f |
| convert | at most 1% of span | 0.379% | tt and ss_hot (ss_cold 0.189%, ff_hot 0.095%) | extracted integ1 | yards, CI at 6c06b3f |
| supply_current | at most 1.0 mA | 0.792 mA | tt (ss_cold 0.615, ss_hot 0.699, ff_hot 0.972) | extracted integ1 | yards, CI at 6c06b3f |
| convert_mismatch | at most 1% of span | 0.189% | tt, worst of 3 samples (0, 0.189, 0.189) | extracted integ1 | yards, CI at 6c06b3f |
| startup | at most 32 cycles | 19.0 cycles | ff_hot (tt 15.1, ss_cold 15.8, ss_hot 15.8) | extracted integ1 | yards, CI at 6c06b3f |
| logic_reset | 0 unknown outputs | 0 of 486 samples | Icarus, no corner | | yards, CI at 6c06b3f |
| sndr, offset, offset_mismatch | 72 dB, 3 mV, 3 mV | not built | | | model |
| model_agreement | at most 1% of span | not built | | | agree |
| logic_failures, logic_checks | 0, at least 100 | not built | | | logic |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built | | | flow |

The convert bench calibrates against +40 mV with 32 cycles per bit and then steps
the input by 0.1 V. At tt the search ended on trim code 13 and the 64-cycle sinc2
mean came within 0.379% of span of the step. The figure moves in steps of about
0.095%, one count of the sinc2 sum. The same deck at 8d31c58, before the capacitor
arrays and the bootstrapped switch changed, ended on code 11 with 0.095% at tt,
and on the previous OTA sizes (c0d6e8a) a scratch run with a 5 ns print step ended
two codes away from the committed deck. A difference of a few counts between runs
or corners comes as much from the calibration's decisions as from the circuit.

The project's own rows:

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain_corners | at least 55 dB | 60.4 dB | ff_hot (tt 65.3, ss_cold 67.6, ss_hot 62.2) | extracted | yards, CI at 6c06b3f |
| settle_residual | at most 0.05 mV | 0.0458 mV | ss_cold (tt 0.0184, ss_hot 0.0229, ff_hot 0.0308) | extracted | yards, CI at 6c06b3f |
| trim_lsb_min | at least 1.97 mV | 1.996 mV | ss_cold (tt 1.998, ss_hot 2.004, ff_hot 2.003) | extracted integ1 | yards, CI at 6c06b3f |
| trim_lsb_max | at most 2.10 mV | 2.010 mV | ss_hot (tt 1.999, ss_cold 2.002, ff_hot 2.003) | extracted integ1 | yards, CI at 6c06b3f |
| bootswitch_vmax | at most 1.6 V | 1.506 V | ff_hot, overload input (tt 1.408, ss_cold 1.321, ss_hot 1.287) | extracted integ1 | yards, CI at 6c06b3f |
| bootswitch_track | at most 0.1 mV | 0.027 mV differential | ss_hot (tt 0.003, ss_cold 0.019, ff_hot 0.001) | extracted integ1 | yards, CI at 6c06b3f |
| clock_hold | at least 1 ns | 3.38 ns | ff_hot (tt 3.97, ss_cold 5.74, ss_hot 6.02) | extracted integ1 | yards, CI at 6c06b3f |
| ota1_boost_pm | at least 60 deg | 67.8 deg | ss_cold (tt 69.2, ss_hot 70.2, ff_hot 73.0) | extracted | integ1 (`signoff run`) and yards (`signoff sim`) at d09d3e5 |

The settle row is met at every corner on the extracted first integrator. On the
first layout the residual read 0.34 mV at tt: Cs1 sat between the two halves of
Ci1, and the summing node's wiring ran under Cs1's bottom plate, so 7.6 fF carried
the last decision's reference straight onto the summing node. Cs1 now sits below
Ci1. The bench reads v1 at the end of phase 1, where the second integrator samples
it. Read at the end of phase 2 instead (printed as residual_ph2_mv, 0.046 to 0.117
mV), a step that is still settling counts twice with opposite signs, which is a
gain change and not the distortion the row looks for. At every crossed corner,
outside CI, every row of the short benches holds (doc/datasheet.md). Everything not
yet built is listed, with its reason, in signoff/pending.

## First integrator layout

![First integrator layout](doc/integ1_layout.png)

The drawn first integrator is 365.1 x 312.2 um (0.114 mm2), of which the two
unit-capacitor arrays with their dummy rings take most. Cs1 sits in the two bottom
rows of each array and Ci1 in the six above it, so the summing node's wiring never
runs under Cs1's bottom plate. The wiring adds 2.47 pF of extracted capacitance in
all, 0.12 pF of it across Ci1. The picture is written
by scripts/plot_layout.py from build/layout/integ1.gds.

## Running it

A conversion at typical (about an hour on one core):

    make convert

The tests of the project's own measurement code:

    make test

Both set themselves up on a fresh machine: they build a Python environment in
build/venv that sees the system's packages and installs numpy and pytest from
PyPI only where they are missing, and `make convert` builds the co-simulation
library and the first integrator's netlist first. `make layout` draws the first
integrator into build/layout/integ1.gds, `make extract` extracts it and merges its
fingers into build/extracted/integ1_merged.spice, and `bash .ci/run` builds all of
them, runs
`signoff run` on every configuration in signoff/, prints signoff/pending and
runs the tests. `make cross` reruns the short benches at the crossed corners
of corners/cross.toml, which CI does not run.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every bench against signoff/yards.limits.toml and the drawn
first integrator against signoff/integ1.limits.toml, and only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item is on the pending list, which is the state of this version.

It also needs ngspice 45 with XSPICE and d_cosim, Verilator (through
`ngspice vlnggen`), Icarus Verilog, KLayout with the kit's PCell library,
Magic and Netgen (which signoff runs for LVS and extraction), the IHP SG13G2
kit under `$PDK_ROOT`, and Python 3 with venv. scripts/plot_convert.py needs
matplotlib, and scripts/plot_layout.py the klayout Python module.

## Simulation time

Almost all of CI's time goes into the transient decks. The wall time of each run
in the clean-clone CI run at 6c06b3f, on the 8-core design machine with every core
busy, read from the times of its run folders (to the minute):

| Bench | Runs in CI | Time per run |
|---|---|---|
| convert | 7 (four corners, three mismatch samples) | 59 to 61 min |
| settle | 4 | 20 to 22 min |
| bootswitch | 4 | 10 to 11 min (the whole modulator for 36 cycles at reltol 1e-4) |
| startup | 4 | 9 to 10 min |
| trimdac | 4, and again for the planted fault | 4 to 5 min |
| clocks | 4 | about 1 min |
| noise, ota1, ota2 | 4 each | under 1 min |
| `signoff run signoff/integ1.toml` | 1 | under 2 min |

That run took 5608 s (93 minutes): under 3 minutes for the build and
signoff/integ1.toml, 87 minutes for signoff/yards.toml (of which about 5 minutes
for the two planted faults) and a few seconds for the tests. The seven convert runs
started together, while the eighth core ran the startup and trimdac benches. Only
then did the bootswitch, clocks and settle runs spread over the cores, and the
settle runs set the end. That is over the 60 minutes aimed at and within the
120-minute limit. The benches take about 620 CPU minutes in all, so CI cannot come
under 60 minutes on 8 cores without cutting a third of the simulation, and the
convert runs alone take an hour when eight runs share the machine. The design notes
("Run time of the long benches") list what was tried.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; modulator.sp wires them and is only included by the decks |
| layout/ | the KLayout script that draws the first integrator from the kit's PCells |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one per bench, and the generated stimulus of the settle and trimdac benches |
| model/ | measurement code read by the bench post steps (the behavioural model is still to come) |
| signoff/ | the two configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, run by `make cross` and not by CI |
| scripts/ | the stimulus generators of the settle and trimdac benches, and the plot scripts |
| tests/ | pytest tests, the Icarus reset test and the planted faults |
| doc/ | datasheet, review table, design notes and plots |
