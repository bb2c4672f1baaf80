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

No full CI run of this version has finished. `signoff run signoff/integ1.toml`
ended SIGNOFF PASS at c0d6e8a, layout fault caught. The figures below come from
that run and from single benches run with `signoff sim` while designing, each named by its
bench, corners and commit. The worst corner is named where a row holds at every
corner.

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_pm | at least 60 deg | 66.5 deg | ss_cold, phase 1 (tt 72.5, ss_hot 73.4, ff_hot 70.5) | extracted | signoff run signoff/integ1.toml, c0d6e8a |
| ota1_gain | at least 55 dB | 68.2 dB | ss_cold | extracted | signoff run signoff/integ1.toml, c0d6e8a |
| ota1_cm_pm | at least 45 deg | 81.1 deg | ff_hot | extracted | signoff run signoff/integ1.toml, c0d6e8a |
| noise | at most 30 uVrms | 23.6 uVrms (estimate from .noise and kT/C) | ff_hot (tt 20.2, ss_cold 17.5, ss_hot 22.6) | extracted | signoff run signoff/integ1.toml, c0d6e8a |
| ota2_pm | at least 60 deg | 62.1 deg | ff_hot, phase 1 | schematic | ota2, CI at 990fbf4 (integ2 unchanged since) |
| ota2_cm_pm | at least 45 deg | 67.8 deg | ss_cold | schematic | ota2, CI at 990fbf4 |
| convert_tt | at most 1% of span | 0.473% | tt | schematic | convert, tt, c0d6e8a |
| convert | at most 1% of span | 0.473% at tt, other corners not run on this version | tt | schematic | convert, tt, c0d6e8a |
| supply_current | at most 1.0 mA | 0.711 mA (about 0.79 mA with the resized first OTA, estimated) | tt | schematic | convert, tt, c0d6e8a; estimate from the ota1 bench at tt, 2a252c5 |
| convert_mismatch | at most 1% of span | 0 to 0.19% | tt, 3 samples | schematic | CI at 990fbf4, landed first OTA |
| startup | at most 32 cycles | 19.1 cycles | ff_hot (tt 16.2, ss_cold 16.8, ss_hot 15.8) | schematic | startup, four corners, c0d6e8a |
| logic_reset | 0 unknown outputs | 0 of 486 samples | Icarus, no corner | | reset, CI at 990fbf4 |
| sndr, offset, offset_mismatch | 72 dB, 3 mV, 3 mV | not built | | | model |
| model_agreement | at most 1% of span | not built | | | agree |
| logic_failures, logic_checks | 0, at least 100 | not built | | | logic |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built | | | flow |

With the redesigned first OTA the convert run has been made at tt only (42
minutes on a free core). The calibration against +40 mV ended on trim code 10
(-43.7 mV) and the 64-cycle sinc2 mean read 96.2 mV for the 0.1 V step, 0.47% of
span off, against 0.095% with the landed first OTA. The other corners and the
mismatch samples are first run by CI; the mismatch figure above is the landed
design's.

The project's own rows:

| Row | Limit | Figure | Where | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain_corners | at least 55 dB | 62.7 dB | ff_hot (tt 66.3, ss_cold 68.2, ss_hot 63.1) | extracted | ota1, four corners, c35539b (same integ1 as c0d6e8a) |
| ota1_gain_corners | at least 55 dB | 60.4 dB | ff_hot (tt 65.3, ss_cold 67.6, ss_hot 62.2) | schematic, resized OTA | ota1, four corners, 2a252c5 |
| settle_residual | at most 0.05 mV | 0.0452 mV at tt, 0.0457 at ss_cold, 0.0440 at ff_hot, 0.0968 at ss_hot | | schematic | settle, four corners, 2a252c5; unmet at ss_hot, on the pending list |
| trim_lsb_min | at least 1.97 mV | 1.993 mV | tt (ss_hot 1.999) | extracted | trimdac, tt and ss_hot, ff9e75f |
| trim_lsb_min | at least 1.97 mV | 2.025 mV | ss_cold (ff_hot 2.041) | schematic | trimdac, ss_cold and ff_hot, c0d6e8a |
| trim_lsb_max | at most 2.10 mV | 2.005 mV | ss_hot | extracted | trimdac, tt and ss_hot, ff9e75f |
| trim_lsb_max | at most 2.10 mV | 2.041 mV | ff_hot (ss_cold 2.029) | schematic | trimdac, ss_cold and ff_hot, c0d6e8a |
| bootswitch_vmax | at most 1.6 V | 1.517 V | ff_hot, overload input | schematic | bootswitch, CI at 990fbf4 (bootswitch unchanged since) |
| bootswitch_track | at most 0.1 mV | 0.017 mV | ss_hot | schematic | bootswitch, CI at 990fbf4 |
| clock_hold | at least 1 ns | 3.37 ns | ff_hot (tt 3.96, ss_cold 5.75, ss_hot 6.01) | schematic | clocks, four corners, 441084f, landed first OTA as load |

The settle row is met at tt, ss_cold and ff_hot, and missed at ss_hot. Driven by a
-3 dBFS loop sequence, the previous sizes carried the last decision into the next
update, because Cs1 did not finish tracking through the 1 kohm source and a narrow
reset switch, and at ss_cold the NMOS cascodes turned off on large steps. With the
wider reset switches and more load current that memory is much smaller, but at ss_hot the
largest steps are still 0.26 mV from their final value at the end of phase 2, and
the row stays open with its attempts in the design notes. The modulator's supply
current with the resized OTA was not measured: the bias cell and integ1 draw
0.079 mA more at tt on the ota1 bench, which puts it near 0.79 mA. Everything not yet built or not met is listed, with its reason, in
signoff/pending.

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

That adds up to about 500 CPU minutes, of which the seven convert runs take 300
to 390. CI runs them side by side with the other benches on the eighth core, so
the convert run sets the length of CI: about 55 minutes under full load, then
about 13 minutes for the rest of the other benches on all cores, and 7 minutes
for signoff/integ1.toml. That is about 75 minutes in all, against 84 minutes
(5010 s) at 7741fee. CI gets under 60 minutes only once the convert run itself is
cut, and the design notes ("Run time of the long benches") list what was tried
on it.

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
