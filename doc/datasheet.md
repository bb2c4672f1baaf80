# Yards datasheet

Yards is a second-order, single-bit switched-capacitor delta-sigma modulator in IHP
SG13G2 for one baseband channel of an FMCW vital-signs radar. It samples a
differential input of ±0.4 V full scale at 12.8 MHz (OSR 64, 100 kHz band) and
cancels up to ±50 mV of input DC at start-up with a 6-bit capacitor trim that its
own calibration logic sets from the bitstream.

## Loop

Both integrators are delaying switched-capacitor integrators with bottom-plate
sampling. The first samples the input on Cs1 in phase 1 and, in phase 2, switches
the same capacitor's bottom plate to VREFP or VREFN by the previous decision, so
input and feedback share one capacitor. The second samples v1 on Cs2 and takes all
of its feedback through Cd2. A small capacitor Cg feeds v2 back into the first
summing node with inverted sign once calibration is done, which moves the noise
transfer zeros off DC.

Every switch that passes a signal near mid-rail is a transmission gate wide
enough to keep at least ten time constants in its phase at ss_cold, where both of
its devices sit near threshold at 0.55 V. The gates that put Cs2 on v1 and back on
vcm are 12u/24u (about 3.8 kohm there), and the switches bench checks every gate
of that kind at each corner.

    v1[n+1] = v1[n] + a1·(x[n] − y[n]·Vref) − g·v2[n]
    v2[n+1] = v2[n] + a2·(v1[n] − b2·y[n]·Vref)

| Coefficient | Value | Set by |
|---|---|---|
| a1 | 1/3 | Cs1 = 2.50 pF (4 units), Ci1 = 7.49 pF (12 units of the same 20.35 um square), per side |
| a2 | 0.5 | Cs2 = 0.5 pF, Ci2 = 1.0 pF |
| b2 | 0.75 | Cd2 = 0.375 pF |
| g | 1.7e-3 | Cg = 12.6 fF (4 units of the trim unit), switched in by RES_EN |
| trim step | 2.03 mV | unit 3.16 fF (1.4 um cmim square), 4·Cu·Vref/Cs1 |

## First integrator

The first OTA is a PMOS-input folded cascode whose tail runs 230 uA at typical
(190 to 266 uA over the corners). Each output branch carries 151 uA at typical and
at least 9 uA more than half the tail at every corner (operating point of the ota1
bench at af0589c, before integ1's later switch and booster-port changes), so the output slews with
half the tail in both directions and neither NMOS cascode turns off when the pair
is fully switched. The NMOS cascodes are gain boosted by small PMOS-input
amplifiers, which hold each folding node on a reference near 0.15 V. Each booster
output and its cascode gate are separate ports of integ1 (BGP_BOOST and BGP,
BGN_BOOST and BGN), joined in the modulator, so the ota1 bench can break each
booster loop with a probe. Those loops cross over at 18 to 26 MHz with at least
67.8 degrees of margin (ota1 bench at the four corners, CI at 68b7f87). The PMOS loads and their cascodes run from their own
low-density biases, so the outputs can swing 0.2 V above vcm at ss_hot.
Switched-capacitor common-mode feedback with 0.6 pF per side holds both outputs
within 10 mV of vcm. The OTA and bias cell draw 0.63 mA at typical on the ota1
bench (CI at 68b7f87). Cs1 tracks the input through the 1 kohm source, the bootstrapped switch and
a 16u reset switch on its top plate, and at ss_hot it ends phase 1 within about
0.03 mV of the input (bootswitch bench, CI at 68b7f87).

The first integrator is drawn from the kit's PCells by layout/integ1.py. The input
pair, the folding sinks, both cascode pairs and the PMOS loads sit in rows in ABBA
order with dummies, and the boost amplifiers in the same way. Cs1 and Ci1 of each
side share a 2 x 8 array of unit capacitors inside a ring of dummy units, with Cs1
in the two bottom rows and Ci1 in the six above. Their centroids are therefore
about 105 um apart. Their ratio sets only the first integrator's gain a1, and
because Cs1 takes both the input and the feedback, a gradient between them does not
move the conversion's gain. The layout keeps the summing-node wiring clear of Cs1's
bottom plate. Cg is a 2 x 2 array in its own dummy ring, and the P
and N halves mirror about the vertical axis.

![First integrator layout](integ1_layout.png)

## Calibration

The release of RST_N passes a two-register synchroniser, and on the edge after
it the logic latches WIN. It waits 30 more cycles with the trim at 100000, so
the first trial starts 33 edges after the release, and then resolves the trim
from the MSB down. Each trial sets its bit, sums the bitstream over
N = 16·2^WIN cycles with triangle weights, and clears the bit again when the sum
exceeds T(N) = 0, 0, 2, 10 for N = 16, 32, 64, 128. CAL_DONE and RES_EN rise with
the last decision. With WIN = 1 the calibration takes 224 cycles (17.5 us) after
release.

The logic is checked cycle by cycle against 41 decision sequences, 14,387 cycles
in all, that the model writes (tests/cases/logic/, from scripts/logic_cases.py).
The model runs the loop on a DC input with the calibration in it, and each
sequence holds BIT as the logic samples it together with the TRIM, RES_EN and
CAL_DONE that the model's bit-true copy of the logic gives after every edge. The sequences cover DC inputs
across the whole trim range at every WIN, both ends of the range, inputs whose
sum lands exactly on a threshold, WIN changed in the middle of a trial (the
latched length must hold), a reset in the middle of a calibration, and RST_N
released just before and just after a rising edge. The logic is also taken
through the kit's stock OpenROAD flow (flow/run.sh) with the SG13G2 standard
cells, at the slow and fast corners with a 5% derate.

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply |
| INP, INN | analog in | ±0.4 V differential full scale, common mode 0.55 V ± 50 mV | input, driven through 1 kohm per side |
| VREFP, VREFN | analog in | 0.75 V and 0.35 V (Vref = 0.4 V) | references, at most 10 ohm per line with 10 nF across the pins |
| IBIAS | analog in | 10 uA | bias current into a diode-connected NMOS |
| CLK | digital in | 12.8 MHz, 50% duty | high is phase 1 |
| RST_N | digital in | | asynchronous reset, must stay low for at least 32 CLK cycles after supply, references, bias and clock are valid |
| WIN[1:0] | digital in | 0 to 3 | cycles per trim bit, 16·2^WIN, latched on the third rising CLK edge after RST_N is released |
| BS | digital out | | bitstream, 1 for a positive decision, registered on the rising CLK edge |
| CAL_DONE | digital out | | high once the trim code is final |

The reference source limit keeps the signal-dependent reference droop (the shared
Cs1 draws a current that contains x²) below about 8 uVrms of third harmonic, an
estimate from review row R10 and not a simulation. The
minimum reset time leaves the logic's own 32 settle cycles for the loop.

## Operating conditions

| Condition | Corner name | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|---|
| Typical | tt | typical | 1.20 V | 27 C | typical |
| Slow and cold | ss_cold | slow | 1.08 V | -20 C | worst case |
| Slow and hot | ss_hot | slow | 1.08 V | 85 C | worst case |
| Fast and hot | ff_hot | fast | 1.32 V | 85 C | best case |

Every corner uses vcm = 0.55 V and Vref = 0.4 V. The slow and cold corner bounds
headroom, the slow and hot one settling, and the fast and hot one noise (smallest
capacitors, highest kT) and leakage. Mismatch samples are drawn at tt with fixed
seeds. The crossed corners at the end of this sheet were run outside CI.

## Results

Every row of the specification and every row of the project's own is listed
below, with its figure at each corner, from the clean-clone CI run named at the
head of the table. Typ is the tt figure where the row is judged at tt. Min and Max are taken
over the corners, or over the mismatch samples at tt for the rows named so.
The source says where the figure comes from:

- model: the behavioural model, with every parameter taken from block simulations
  of the same run at the same corner (the model, calibrate and agree benches),
- extracted integ1: transistors, with the drawn first integrator's extracted
  netlist and the other blocks as schematics with estimated wire loads,
- schematic: transistors, the second integrator alone as a schematic,
- RTL, Icarus and routed logic: the logic bench and reset test of the RTL, and
  the OpenROAD flow's own reports of the routed logic.

The status is signoff's. The rows that signoff/integ1.toml also judges on the
drawn first integrator alone (ota1_gain, ota1_pm, ota1_cm_pm, ota1_boost_pm and
noise) read the same there as here.

<!-- results table: generated by scripts/results_table.py, do not edit by hand -->

Run: clean-clone CI at 68b7f87 (`bash .ci/run`).

| Row | Limit | Min | Typ | Max | Where | Source | Status |
|---|---|---|---|---|---|---|---|
| sndr | ≥ 72 dB | 72.67 | 73.8 | 73.95 | 4 corners | model | met |
| sndr_typ | ≥ 76 dB | 73.8 | 73.8 | 73.8 | tt | model | stretch, missed |
| offset | ≤ 3 mV | 2.178 | 2.245 | 2.246 | 4 corners | model | met |
| offset_mismatch | ≤ 3 mV | 2.09 |  | 2.252 | 10 samples at tt | model | met |
| offset_32 | ≤ 3 mV | 5.759 | 6.047 | 6.047 | 4 corners | model | stretch, missed |
| model_agreement | ≤ 1 % of span | 0.3788 | 0.3788 | 0.3788 | tt | model and transistors | met |
| model_agreement_tight | ≤ 0.75 % of span | 0.3788 | 0.3788 | 0.3788 | tt | model and transistors | stretch, met |
| noise | ≤ 30 uVrms | 18.96 | 22 | 26.23 | 4 corners | extracted integ1 | met |
| ota1_gain | ≥ 55 dB | 67.58 |  | 67.58 | ss_cold | extracted integ1 | met |
| ota1_pm | ≥ 60 deg | 69.95 | 71.12 | 74.3 | 4 corners | extracted integ1 | met |
| ota1_cm_pm | ≥ 45 deg | 79.2 | 82.66 | 85.7 | 4 corners | extracted integ1 | met |
| ota2_pm | ≥ 60 deg | 62.39 | 64.9 | 67.84 | 4 corners | schematic | met |
| ota2_cm_pm | ≥ 45 deg | 68.02 | 70.66 | 71.37 | 4 corners | schematic | met |
| convert_tt | ≤ 1 % of span | 0 | 0 | 0 | tt | extracted integ1 | met |
| convert | ≤ 1 % of span | 0 | 0 | 0.4735 | 4 corners | extracted integ1 | met |
| convert_mismatch | ≤ 1 % of span | 0 |  | 0.2841 | 3 samples at tt | extracted integ1 | met |
| supply_current | ≤ 1 mA | 0.7955 | 0.7955 | 0.7955 | tt | extracted integ1 | met |
| startup | ≤ 32 cycles | 14.77 | 15.15 | 18.1 | 4 corners | extracted integ1 | met |
| logic_failures | ≤ 0 | 0 |  | 0 | no corner | RTL, Icarus | met |
| logic_checks | ≥ 100 | 14387 |  | 14387 | no corner | RTL, Icarus | met |
| logic_reset | ≤ 0 | 0 |  | 0 | no corner | RTL, Icarus | met |
| logic_reset_samples | ≥ 10 | 486 |  | 486 | no corner | RTL, Icarus | met |
| flow_setup | ≥ 0 ns | 8.821 |  | 8.821 | slow and fast Liberty | routed logic | met |
| flow_hold | ≥ 0 ns | 0.1375 |  | 0.1375 | slow and fast Liberty | routed logic | met |
| flow_violations | ≤ 0 | 0 |  | 0 | slow and fast Liberty | routed logic | met |
| trim_lsb_min | ≥ 1.97 mV | 1.996 | 1.999 | 2.004 | 4 corners | extracted integ1 | met |
| trim_lsb_max | ≤ 2.1 mV | 2 | 2 | 2.011 | 4 corners | extracted integ1 | met |
| bootswitch_vmax | ≤ 1.6 V | 1.288 | 1.411 | 1.505 | 4 corners | extracted integ1 | met |
| bootswitch_track | ≤ 0.1 mV | 0.0008172 | 0.003083 | 0.0294 | 4 corners | extracted integ1 | met |
| clock_hold | ≥ 1 ns | 3.383 | 3.974 | 6.028 | 4 corners | extracted integ1 | met |
| settle_residual | ≤ 0.05 mV | 0.01943 | 0.01943 | 0.03135 | 4 corners | extracted integ1 | met |
| ota1_gain_corners | ≥ 55 dB | 60.41 | 65.32 | 67.58 | 4 corners | extracted integ1 | met |
| ota1_boost_pm | ≥ 60 deg | 67.85 | 69.2 | 73.05 | 4 corners | extracted integ1 | met |
| switch_settling | ≥ 10 time constants | 15.7 | 32.15 | 71.36 | 4 corners | extracted integ1 | met |
| calibration_tt | ≤ 3 mV | 2.276 | 2.276 | 2.276 | tt | model | met |

<!-- end of results table -->

The two stretch rows that miss are out of reach for this loop. The ideal
single-bit second-order loop reaches only about 75.9 dB at -3 dBFS, and at 32
cycles per bit the sinc2 sum moves in steps of 2.94 mV of input. The design notes
("Stretch rows out of reach") give the analysis and the three attempts on each.

The offset before and after calibration, on the model with the block parameters
of the same CI run. The pre-trim offset is that of the loop with the trim at mid
code, as the charge deck measures it, and the residual is the worst over DC inputs
from -50 to +50 mV in 0.02 mV steps, each starting from its own state.

| Where | Pre-trim offset | Residual at 64 cycles per bit | Residual at 32 cycles per bit |
|---|---|---|---|
| tt | 0.99 mV | 2.24 mV | 6.05 mV |
| ss_cold | 0.91 mV | 2.18 mV | 5.90 mV |
| ss_hot | 0.89 mV | 2.20 mV | 5.81 mV |
| ff_hot | 1.01 mV | 2.25 mV | 5.76 mV |
| 10 samples at tt | -0.09 to 2.59 mV | 2.09 to 2.25 mV | 5.39 to 6.03 mV |

The calibration cancels any input DC from -50 to +50 mV together with that
offset, and the residual limit is 3 mV at 64 cycles per bit.

### Plots

![Output spectrum at ss_hot](spectrum_ss_hot.png)

The model's output spectrum at ss_hot, the worst corner for SNDR, on the block
parameters of the CI run at ab8e5cd, written by scripts/plot_spectrum.py. The
tone is at -3 dBFS and 20.1 kHz, over 65,536 points with a Blackman-Harris window.
Seed 1 alone gives 72.32 dB, and the row's figure is the mean over seeds 1 to 3
(72.67 dB).

![Residual offset against DC input](offset_sweep.png)

The residual offset after calibration against DC input at ff_hot, the worst
corner for the 64-cycle row, on the model with the block parameters of the CI run
at ab8e5cd and the sweep's seed 1, written by scripts/plot_offset.py. The worst is
2.25 mV at +3.24 mV input with 64 cycles per bit and 5.76 mV at +46.82 mV with 32.
The sawtooth is the trim step of 2 mV. The points off the sawtooth at 32 cycles
per bit are inputs whose search ended one code or more away from the nearest,
because a 32-cycle trial cannot resolve inputs closer than 2.94 mV.

![Trim search and bitstream average of the convert bench at tt](convert_tt.png)

The convert bench at tt on transistors, written by scripts/plot_convert.py from
the run at commit 69a5883 with the landed first OTA. The search calibrates against
+40 mV with 32 cycles per bit, and the input then steps by 0.1 V.

![First OTA loop gain and phase](ota1_loop.png)

The first OTA's differential loop gain in both clock phases by Middlebrook's
method, on the extracted first integrator at tt and ff_hot (signoff/integ1.toml,
ota1 bench at ac72d0e, whose figures equal those of the CI run), written by
scripts/plot_ota1.py from the bench's ota1_loop.dat. The smaller margin is that of
phase 1, 71.1 degrees at 59.8 MHz at tt and 69.9 degrees at 56.7 MHz at ff_hot.

## Area

| Block | Size | Area | How it is known |
|---|---|---|---|
| First integrator (integ1) | 365.1 x 312.2 um | 0.114 mm2 | drawn, layout/integ1.py |
| Calibration logic (yards_cal) | 141.1 x 147.4 um with its power ring, core 100.8 x 102.1 um | 0.021 mm2 (cells 0.0053 mm2) | routed by flow/run.sh (flow bench, CI at 68b7f87) |
| Second integrator, trim array, bootstrapped switches, comparator, clocks, bias | | about 0.018 mm2 | estimated |
| Modulator | | about 0.153 mm2 | sum |

The estimate for the blocks that are not drawn adds their capacitors (about
11,000 um2 of cmim: bias decoupling 7,000, integ2 3,100, the two bootstrap
capacitors 510, the trim array 250) and takes devices and routing at roughly 1.6
times that. The first integrator is mostly the two unit-capacitor arrays of Cs1
and Ci1 with their dummy rings. Its picture is in the section on the first
integrator.

![Routed calibration logic](logic_layout.png)

The calibration logic as routed by flow/run.sh (flow bench at 2db959d), written
by scripts/plot_logic.py from the flow's final GDS. It has 428 cells with 5,336 um2
of cell area in a 100.8 x 102.1 um core (52% used), inside the stock power ring,
which needs a core of at least 100 um placed 20 um inside the die. Most of the
block's area is therefore that ring and the empty core around the cells.

## What was run and what was not

Run by the clean-clone CI at 68b7f87 at tt, ss_cold, ss_hot and ff_hot, with the first
integrator drawn and extracted (its parallel fingers merged) and the other blocks
as schematics with estimated wire loads: DRC, LVS and extraction of the first
integrator, both phase configurations of each OTA's loop gain and of the first
OTA's gain-boost loops, the noise estimate, the whole modulator converting with
the logic in co-simulation (also on three mismatch samples at tt), start-up from
a supply ramp, the closed-loop settle bench, the on-resistance of the signal
switches of both integrators and the trim array, the trim steps, the bootstrapped
switches inside the whole modulator, and the clock and comparator timing with the
real blocks as loads. On the behavioural model it ran the model bench at the four
corners (SNDR at -3 dBFS, the residual offset at 64 and 32 cycles per bit, the
pre-trim offset and the convert scenario) and on ten mismatch samples at tt
(offsets only, with settling and noise left out), the agree bench at tt and the
calibrate bench at tt. The logic bench, the reset test and the OpenROAD flow ran
once each, with no device corner. The four planted faults (two in circuits, one in
the layout and one in the logic) were caught.

The crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, fast MOS
against slow capacitors and resistors and the reverse, at -20 and 85 C) were run
outside CI on the short benches with corners/cross.toml and the settings of `make
cross`, each as its own `signoff sim` call with eight running at once, and every
row held at all six (runs at 4ddeaac, whose circuit is that of 829ab33):

| Bench | Worst figures |
|---|---|
| ota1 | gain 59.6 dB and margin 70.7 deg at ff_hot with 1.08 V, common-mode margin 79.0 deg at ff_wcs 85 C, booster margin 67.6 deg at ss_cold with 1.32 V |
| noise | 26.5 uVrms at ff_hot with 1.08 V |
| ota2 | margin 63.2 deg at ff_hot with 1.08 V, common-mode margin 68.3 deg at ss_bcs -20 C |
| bootswitch | 1.564 V across a device at ss_cold with 1.32 V (limit 1.6 V), tracking within 0.007 mV |
| clocks | hold margin 2.82 ns at ff_wcs -20 C |
| trimdac | steps 1.990 to 2.009 mV |
| switches | 17.8 time constants at ss_cold with 1.32 V |

Not run: the convert, startup and settle benches at the crossed corners, the model
bench there, and distortion on transistors beyond the settle bench. Mismatch was
run on the convert bench (three samples) and the model bench (ten), not on the
short benches. Only the first integrator and the logic are drawn, so every other
block is simulated as a schematic and its area is an estimate. The noise figure is
an estimate from .noise and kT/C, since ngspice has no periodic noise analysis: it
adds OTA1's in-band noise, its white noise sampled over the closed-loop bandwidth,
and the kT/C of Cs1 and of the trim array, and leaves out the gate-current noise,
which is sampled once a cycle. The flow's `make lvs` fails as installed, so the
routed logic has no LVS of its own, and signoff judges its slack and routing from
the flow's reports. The flow's KLayout DRC (`make drc` in the flow's run folder)
was run once outside CI at 2db959d and reported 15 items, each a density or fill
rule (AFil, GFil, Metal1 to Metal5 and both top metals), which are left to
chip-level fill, and no width, spacing or enclosure rule. signoff/pending lists each open item with its reason.
