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

Every figure below is from the schematic, with estimated wire loads, and comes
from the full `signoff run` that .ci/run made on a clean clone at commit 990fbf4
(SIGNOFF OPEN, with only the rows of parts not yet built open). Convert at tt also
ran on its three mismatch samples. The worst corner is named where a row holds at
every corner.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| convert_tt | at most 1% of span | 0.095% | tt | convert |
| convert | at most 1% of span | 0.28% | ff_hot (tt 0.095, ss_cold 0.0, ss_hot 0.19) | convert |
| convert_mismatch | at most 1% of span | 0 to 0.19% | tt, 3 samples | convert |
| supply_current | at most 1.0 mA | 0.579 mA | tt | convert |
| startup | at most 32 cycles | 20.1 cycles | ff_hot (tt 14.2, ss_cold 8.8, ss_hot 12.8) | startup |
| ota1_gain | at least 55 dB | 55.15 dB | ss_cold | ota1 |
| ota1_pm | at least 60 deg | 61.5 deg | ff_hot, phase 1 | ota1 |
| ota1_cm_pm | at least 45 deg | 57.5 deg | ss_cold | ota1 |
| ota2_pm | at least 60 deg | 62.1 deg | ff_hot, phase 1 | ota2 |
| ota2_cm_pm | at least 45 deg | 67.8 deg | ss_cold | ota2 |
| noise | at most 30 uVrms | 11.9 uVrms (estimate from .noise and kT/C) | ff_hot | noise |
| logic_reset | 0 unknown outputs | 0 of 486 samples | Icarus, no corner | reset |
| sndr, offset, offset_mismatch | 72 dB, 3 mV, 3 mV | not built | | model |
| model_agreement | at most 1% of span | not built | | agree |
| logic_failures, logic_checks | 0, at least 100 | not built | | logic |
| flow_setup, flow_hold, flow_violations | 0 ns, 0 ns, 0 | not built | | flow |

The project's own rows:

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| trim_lsb_min | at least 1.97 mV | 2.020 mV | ss_hot | trimdac |
| trim_lsb_max | at most 2.10 mV | 2.052 mV | ff_hot | trimdac |
| bootswitch_vmax | at most 1.6 V | 1.517 V | ff_hot, overload input | bootswitch |
| bootswitch_track | at most 0.1 mV | 0.017 mV | ss_hot | bootswitch |
| clock_hold | at least 1 ns | 3.54 ns | ff_hot | clocks |

At typical the calibration against +40 mV ends on trim code 11 (-41.7 mV), so the
circuit's own offset before trim is about +1.7 mV, to within one trim step. The three mismatch samples end
on codes 11 and 12. The ota1 gain row is met with only 0.15 dB to spare.
Everything not yet built is listed, with its reason, in signoff/pending.

![Trim search and bitstream average of the convert bench at tt](doc/convert_tt.png)

The plot is written by scripts/plot_convert.py from the convert run at tt at
commit 69a5883, whose circuit and convert deck are those of 990fbf4.

## Running it

A conversion at typical (about 30 minutes on one core):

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

A 20-cycle slice of the convert deck (Gear, reltol 1e-3, trtol held at 7)
took 114 s at tt and 117 s at ss_cold, which is about 5 s per clock cycle after
the 12 s model load. The full convert run is 350 cycles: 36 to 37 minutes per
corner when eight runs share the eight cores, as they do in CI. The startup deck
(86 cycles) takes about 14 minutes under the same load, and every other bench
under a minute per corner. The
convert bench is given 90 minutes. CI runs the seven convert runs (four corners
and three mismatch samples) side by side, and the whole of .ci/run took 47
minutes at commit 990fbf4, above the 30 minutes aimed at.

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
