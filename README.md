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

RESULTS_TABLE

## Running it

A conversion at typical (about 20 minutes on one core):

    make cosim
    signoff sim signoff/yards.toml convert --corner tt --samples 0

The tests of the project's own measurement code:

    make test

`bash .ci/run` builds the co-simulation library, runs `signoff run` on every
configuration in signoff/, prints signoff/pending and runs the tests.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. It judges every bench against signoff/yards.limits.toml, and only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list, which is the state of this version.

It also needs ngspice 45 with XSPICE and d_cosim, Verilator (through
`ngspice vlnggen`), Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and
Python 3 with numpy and pytest. scripts/plot_convert.py needs matplotlib.

## Simulation time

SIM_TIME

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; modulator.sp wires them and is only included by the decks |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks, one per bench |
| model/ | measurement code read by the bench post steps (the behavioural model is still to come) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus reset test and the planted faults |
| doc/ | datasheet, review table, design notes and plots |
