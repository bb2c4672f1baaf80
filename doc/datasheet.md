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

    v1[n+1] = v1[n] + a1·(x[n] − y[n]·Vref) − g·v2[n]
    v2[n+1] = v2[n] + a2·(v1[n] − b2·y[n]·Vref)

| Coefficient | Value | Set by |
|---|---|---|
| a1 | 1/3 | Cs1 = 2.49 pF, Ci1 = 7.47 pF (per side) |
| a2 | 0.5 | Cs2 = 0.5 pF, Ci2 = 1.0 pF |
| b2 | 0.75 | Cd2 = 0.375 pF |
| g | 1.6e-3 | Cg = 11.8 fF, switched in by RES_EN |
| trim step | 2.03 mV | unit 3.16 fF (1.4 um cmim square), 4·Cu·Vref/Cs1 |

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
bench, corner and commit that produced it. In short, in the sign-off run at
commit 990fbf4 on the schematic: the calibrated conversion of a 0.1 V step lies within 0.28% of span at
every corner and within 0.19% on three mismatch samples (limit 1%), the supply
current is 0.58 mA at typical (limit 1.0 mA), start-up takes at most 20.1
cycles (limit 32), and the first integrator's noise estimate is 11.9 uVrms at
ff_hot (limit 30 uVrms).

## Area

No block is drawn yet. The capacitors add up to about 26,000 um² of cmim
(integ1 15,200, bias decoupling 7,000, integ2 3,100, the two bootstrap
capacitors 510, the trim array 250). With devices and routing at roughly 1.6 times
that, the modulator is estimated at 0.045 mm², without the calibration logic.

## What was run and what was not

Run on the schematic with estimated wire loads, at tt, ss_cold, ss_hot and
ff_hot: the whole modulator converting with the logic in co-simulation (convert,
also on three mismatch samples at tt), start-up from a supply ramp, both
integrators' loop gain in both phase configurations, the first integrator's noise
estimate, the bootstrapped switch's terminal voltages and tracking, the clock and
comparator timing, and the trim step of every bit. The logic's reset behaviour
was run in Icarus.

Not run yet: the behavioural model and every row that rests on it (SNDR, residual
offset over the input range, offset under mismatch, agreement with the
transistors), the logic bench against the model, the OpenROAD flow of the logic,
and the drawn and extracted first integrator. Distortion was not measured on
transistors. Mismatch was run only on the convert bench. The noise figure is an
estimate from .noise and kT/C, since ngspice has no periodic noise analysis, and
it leaves out the rppd resistors' noise and the gate-current shot noise, which is
sampled once a cycle and estimated at about 0.2 uVrms. signoff/pending lists
each open item with its reason.
