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
signoff/integ1.toml: zero DRC errors, an LVS match of 108 devices and 31 ports,
capacitance-only extraction, and its phase margin, gain, common-mode margin and
noise on the extracted netlist. Every deck of signoff/yards.toml simulates the same
extracted netlist. Magic extracts each finger as its own transistor, which made
the long decks about 1.7 times slower, so `make extract` joins the parallel
fingers back into multi-finger devices (scripts/merge_fingers.py), and signoff
matches that netlist against the schematic before it is simulated. The other
blocks are schematics with estimated wire loads.

The figures below come from the clean-clone CI run at 8d31c58 (`bash .ci/run`,
which ran `signoff run` on both configurations), unless the Run column names
another. The worst corner is named where a row holds at every corner. Figures
from signoff/yards.toml are on the extracted first integrator with the other
blocks as schematics.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_pm | at least 60 deg | 67.1 deg | ss_cold (tt 73.1, ss_hot 73.8, ff_hot 70.6) | extracted | integ1 and yards, CI at 8d31c58 |
| ota1_gain | at least 55 dB | 67.6 dB | ss_cold | extracted | integ1, CI at 8d31c58 |
| ota1_cm_pm | at least 45 deg | 78.4 deg | ss_cold (tt 82.7, ss_hot 82.8, ff_hot 79.1) | extracted | integ1, CI at 8d31c58 |
| noise | at most 30 uVrms | 26.2 uVrms (estimate from .noise and kT/C) | ff_hot (tt 22.0, ss_cold 19.0, ss_hot 24.8) | extracted | integ1, CI at 8d31c58 |
| ota2_pm | at least 60 deg | 62.1 deg | ff_hot (tt 64.8, ss_cold 67.0, ss_hot 66.1) | schematic | yards, CI at 8d31c58 |
| ota2_cm_pm | at least 45 deg | 67.8 deg | ss_cold | schematic | yards, CI at 8d31c58 |
| convert_tt | at most 1% of span | 0.095% | tt, trim code 11 | extracted integ1 | yards, CI at 8d31c58 |
| convert | at most 1% of span | 0.189% | ss_cold, ss_hot and ff_hot (tt 0.095%) | extracted integ1 | yards, CI at 8d31c58 |
| supply_current | at most 1.0 mA | 0.792 mA | tt (ss_cold 0.615, ss_hot 0.699, ff_hot 0.971) | extracted integ1 | yards, CI at 8d31c58 |
| convert_mismatch | at most 1% of span | 0.379% | tt, worst of 3 samples (0.189, 0.284) | extracted integ1 | yards, CI at 8d31c58 |
| startup | at most 32 cycles | 19.0 cycles | ff_hot (tt 15.1, ss_cold 15.8, ss_hot 15.8) | extracted integ1 | yards, CI at 8d31c58 |
| logic_reset | 0 unknown outputs | 0 of 486 samples | Icarus, no corner | | yards, CI at 8d31c58 |
| sndr, offset, offset_mismatch | 72 dB, 3 mV, 3 mV | not built | | | model |
| model_agreement | at most 1% of span | not built | | | agree |
| logic_failures, logic_checks | 0, at least 100 | not built | | | logic |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built | | | flow |

The convert bench calibrates against +40 mV with 32 cycles per bit and then steps
the input by 0.1 V. At tt the search ended on trim code 11 and the 64-cycle sinc2
mean came within 0.095% of span of the step. The figure moves in steps of about
0.095%, one count of the sinc2 sum. On the previous sizes (c0d6e8a) the committed
deck had ended on code 10 with 0.473% at tt, and a scratch run with a 5 ns print
step ended on code 12 with 0.095%, so a difference of a few counts between runs or
corners comes as much from the calibration's decisions as from the circuit.

The project's own rows:

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain_corners | at least 55 dB | 60.4 dB | ff_hot (tt 65.3, ss_cold 67.6, ss_hot 62.2) | extracted | yards, CI at 8d31c58 |
| settle_residual | at most 0.05 mV | 0.403 mV | ff_hot (tt 0.339, ss_cold 0.215, ss_hot 0.351) | extracted | yards, CI at 8d31c58; unmet, on the pending list |
| settle_residual | at most 0.05 mV | 0.045 mV at tt (0.0457 at ss_cold, 0.0440 at ff_hot, 0.0968 at ss_hot on 2a252c5) | tt | schematic integ1 | settle --schematic, tt, 8d31c58 |
| trim_lsb_min | at least 1.97 mV | 1.991 mV | ss_cold (tt 1.993, ss_hot 1.999, ff_hot 1.997) | extracted integ1 | yards, CI at 8d31c58 |
| trim_lsb_max | at most 2.10 mV | 2.005 mV | ss_hot (tt 1.994, ss_cold 1.997, ff_hot 1.997) | extracted integ1 | yards, CI at 8d31c58 |
| bootswitch_vmax | at most 1.6 V | 1.525 V | ff_hot, overload input (tt 1.504, ss_cold 1.498, ss_hot 1.470) | extracted integ1 | yards, CI at 8d31c58 |
| bootswitch_track | at most 0.1 mV | 0.026 mV differential | ss_hot (tt 0.003, ss_cold 0.018, ff_hot 0.001) | extracted integ1 | yards, CI at 8d31c58 |
| clock_hold | at least 1 ns | 3.38 ns | ff_hot (tt 3.97, ss_cold 5.74, ss_hot 6.02) | extracted integ1 | yards, CI at 8d31c58 |

The settle row is missed. On the schematic first integrator it is met at tt,
ss_cold and ff_hot and missed at ss_hot: driven by a -3 dBFS loop sequence, the
previous sizes carried the last decision into the next update, because Cs1 did not
finish tracking through the 1 kohm source and a narrow reset switch, and at
ss_cold the NMOS cascodes turned off on large steps. The wider reset switches and
more load current cut that memory, but at ss_hot the largest steps are still about
0.26 mV from their final value at the end of phase 2. On the extracted first
integrator, which CI now simulates, the residual is seven times larger at tt, and
the fit shows v1 leaking 0.34% per cycle instead of 0.05%, so the drawn layout
adds a path the schematic does not have. That is the next thing to find. At the
crossing of ss_cold with 1.32 V, outside CI, the bootstrapped switch puts 1.619 V
across one device against the 1.6 V row. Everything not yet built or not met is
listed, with its reason, in signoff/pending.

## First integrator layout

![First integrator layout](doc/integ1_layout.png)

The drawn first integrator is 365.1 x 312.2 um (0.114 mm2), of which the two
unit-capacitor arrays with their dummy rings take most. Its wiring adds 2.45 pF
of extracted capacitance in all, 0.11 pF of it across Ci1. The picture is written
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

Almost all of CI's time goes into the transient decks. The CPU time of one run
of each bench, measured on the 8-core design machine while six to eight other
ngspice runs were going (CPU times there vary by 10 to 15%):

| Bench | Runs in CI | CPU per run | Run |
|---|---|---|---|
| convert | 7 (four corners, three mismatch samples) | 42 min on a free core, 56 min loaded | tt, c0d6e8a; tt with a 5 ns print step, 2f5e184 (design notes) |
| startup | 4 | 8.3 to 9.5 min | four corners, 5fa77d0 |
| settle | 4 | 18 to 22 min (trtol held at 3) | four corners, 2a252c5 |
| trimdac | 8 (four corners, and again for the planted fault) | 3.7 to 4.8 min | four corners, 2f5e184 |
| clocks | 4 | 1.3 to 1.5 min | tt and ff_hot, 1d31062 |
| bootswitch | 4 | 4 to 10 min (the whole modulator for 36 cycles at reltol 1e-4) | four corners, 1df6b52 |
| noise | 4 | 1.5 min | tt, 2f5e184 |
| ota1, ota2 | 4 each | under 10 s | tt, 2f5e184 |
| `signoff run signoff/integ1.toml` | 1 | 7 min | c0d6e8a |

The clean-clone CI run at 8d31c58 took 5888 s (98 minutes) on the 8 cores, against
5010 s at 7741fee: under 3 minutes for the build and signoff/integ1.toml, 95 minutes for
signoff/yards.toml (of which 5 minutes for the two planted faults) and a few
seconds for the tests. The seven convert runs started together and took about 58
minutes each, while the eighth core ran the startup, noise, ota and reset benches.
Only then did the settle, trimdac, bootswitch and clocks runs spread over all the
cores, and the settle runs, at about 20 minutes each, set the end. That is well
over the 60 minutes aimed at and within the 120-minute limit. CI gets under 60
minutes only once the convert run itself is cut, and the design notes ("Run time
of the long benches") list what was tried on it.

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
