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
at least 9 uA more than half the tail at every corner, so the output slews with
half the tail in both directions and neither NMOS cascode turns off when the pair
is fully switched. The NMOS cascodes are gain boosted by small PMOS-input
amplifiers, which hold each folding node on a reference near 0.15 V. Each booster
output and its cascode gate are separate ports of integ1 (BGP_BOOST and BGP,
BGN_BOOST and BGN), joined in the modulator, so the ota1 bench can break each
booster loop with a probe. Those loops cross over at 20 to 26 MHz with at least
67.8 degrees of margin. The PMOS loads and their cascodes run from their own
low-density biases, so the outputs can swing 0.2 V above vcm at ss_hot.
Switched-capacitor common-mode feedback with 0.6 pF per side holds both outputs
within 10 mV of vcm. The OTA and bias cell draw 0.63 mA at typical on the ota1
bench. Cs1 tracks the input through the 1 kohm source, the bootstrapped switch and
a 16u reset switch on its top plate, and at ss_hot it ends phase 1 within about
0.03 mV of the input.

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

When RST_N is released the logic latches WIN, waits 32 cycles with the trim at
100000, and then resolves the trim from the MSB down. Each trial sets its bit, sums
the bitstream over N = 16·2^WIN cycles with triangle weights, and clears the bit
again when the sum exceeds T(N) = 0, 0, 2, 10 for N = 16, 32, 64, 128. CAL_DONE
and RES_EN rise with the last decision. With WIN = 1 the calibration takes 224
cycles (17.5 us) after release.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | differential input, common mode 0.55 V ± 50 mV, 1 kohm source per side |
| VREFP, VREFN | analog in | 0.75 V and 0.35 V (Vref = 0.4 V), at most 10 ohm per line with 10 nF across the pins |
| IBIAS | analog in | 10 uA into a diode-connected NMOS |
| CLK | digital in | 12.8 MHz, 50% duty; high is phase 1 |
| RST_N | digital in | asynchronous reset; must stay low for at least 32 CLK cycles after supply, references, bias and clock are valid |
| WIN[1:0] | digital in | cycles per trim bit, 16·2^WIN, latched when RST_N is released |
| BS | digital out | bitstream, 1 for a positive decision, registered on the rising CLK edge |
| CAL_DONE | digital out | high once the trim code is final |

The reference source limit keeps the signal-dependent reference droop (the shared
Cs1 draws a current that contains x²) below about 8 uVrms of third harmonic. The
minimum reset time leaves the logic's own 32 settle cycles for the loop.

## Performance

The rows of the specification and their figures are in the README, each with the
bench, corners, netlist and commit that produced it. In short, from the CI run at
829ab33, with the first integrator extracted in every bench: the first OTA has
60.4 to 67.6 dB of DC gain, at least 69.9 degrees of phase margin, 79.2 degrees
of common-mode margin and 67.8 degrees on its gain-boost loops over the four
corners, and the in-band noise estimate is at most 26.2 uVrms (ff_hot, limit 30
uVrms). The trim step lies between 1.996 and 2.011 mV, and start-up from a supply
ramp settles both integrators' common modes within 18.1 cycles (ff_hot). The
calibrated conversion of a 0.1 V step after calibrating against +40 mV lies at
most 0.473% of span off (ff_hot, limit 1%), at most 0.284% on three mismatch
samples, and the modulator draws 0.795 mA at typical (0.976 mA at ff_hot). In the
whole modulator closed over a -3 dBFS tone, the first integrator's per-cycle update
is linear to 0.031 mV rms or better at every corner (own limit 0.05 mV), and the
second integrator samples v1 to within 0.023 mV. Every switch that passes a signal
keeps at least 15.7 time constants in its phase (ss_cold).

On the behavioural model, with every parameter from block simulations of the same
run (CI at 1861430), the modulator reaches 72.7 dB SNDR at -3 dBFS at its worst corner (ss_hot,
73.8 dB at tt, limit 72 dB). After calibration at 64 cycles per bit the residual
input offset is at most 2.25 mV for any DC input from -50 to +50 mV at every
corner and on ten mismatch samples (limit 3 mV), from a pre-trim offset of 0.9 to
1.0 mV at the corners and -0.09 to 2.59 mV on the samples. At 32 cycles per bit the
residual reaches 5.4 to 6.0 mV, which misses the 3 mV stretch target. At a fixed
trim code the model and the transistors agree on the 64-cycle sinc2 mean within
0.379% of span at three DC levels (limit 1%).

![Trim search and bitstream average of the convert bench at tt, landed first OTA](convert_tt.png)

The plot is written by scripts/plot_convert.py from the convert run at tt at commit
69a5883, with the landed first OTA.

## Area

The first integrator is drawn: 365.1 x 312.2 um, 0.114 mm2, most of it the two
unit-capacitor arrays of Cs1 and Ci1 with their dummy rings. Nothing else is
drawn yet. The other blocks' capacitors add up to about 11,000 um2 of cmim (bias
decoupling 7,000, integ2 3,100, the two bootstrap capacitors 510, the trim array
250), and with devices and routing at roughly 1.6 times that they are estimated at
0.018 mm2, so the modulator is estimated at about 0.13 mm2 without the calibration
logic.

## What was run and what was not

Run by CI at 1861430 at tt, ss_cold, ss_hot and ff_hot, with the first integrator
drawn and extracted (its parallel fingers merged) and the other blocks as
schematics with estimated wire loads: DRC, LVS and extraction of the first
integrator, both phase configurations of each OTA's loop gain and of the first
OTA's gain-boost loops, the noise estimate, the whole modulator converting with
the logic in co-simulation (also on three mismatch samples at tt), start-up from a
supply ramp, the closed-loop settle bench, the on-resistance of the signal switches
of both integrators and the trim array, the trim steps, the bootstrapped switches
inside the whole modulator, and
the clock and comparator timing with the real blocks as loads.
The crossed corners
(slow and cold at 1.32 V, fast and hot at 1.08 V, fast MOS against slow
capacitors and resistors and the reverse, at -20 and 85 C) were run outside CI
on the short benches with corners/cross.toml and the settings of `make cross`,
each as its own `signoff sim` call with eight running at once, and every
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

Run by CI at 1861430 on the behavioural model: the model bench at the four
corners (SNDR at -3 dBFS, the residual offset at 64 and 32 cycles per bit over DC
inputs from -50 to +50 mV in 0.02 mV steps, the pre-trim offset and the convert
scenario) and on ten mismatch samples at tt (offsets only, with settling and
noise left out), the agree bench at tt, and the calibrate bench at tt. The logic
bench (the RTL in Icarus against 25 cases of the model's decisions, 8003 cycles)
was run with `signoff sim` at tt outside CI and found no failure. Not built: the
OpenROAD flow of the logic. Distortion is not measured on transistors beyond the settle bench.
Mismatch was run on the convert bench (three samples) and the model bench (ten). The crossed corners ran the short
benches only, never the convert, startup or settle benches. The noise figure is an
estimate from .noise and kT/C, since ngspice has no periodic noise analysis: it
adds OTA1's in-band noise, its white noise sampled over the closed-loop bandwidth,
and the kT/C of Cs1 and of the trim array, and leaves out the gate-current noise,
which is sampled once a cycle. signoff/pending lists each open item with its
reason.
