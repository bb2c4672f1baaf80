Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only
the requirements and the plan. Each finding below was shown on a concrete case
worked by hand or on the plan's difference equations, and the plan was changed
before design started. The last column names the test or run that covers each
case, or the part of the work that still has to bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With g = 0 and b2 = 2·a1 the ideal single-bit loop reaches only 69 to
       70.5 dB at -3 dBFS and OSR 64, because the quantizer gain falls near
       0.5. Quantization noise alone is 60 to 70 uVrms against 50 uVrms.
     - serious
     - Resonator Cg (g about 1.6e-3 at a2 = 0.5) and b2 about 2.25·a1, worth
       75 to 76 dB on the ideal loop. The thermal target drops to 20 uVrms,
       so Cs1 grows to about 2.4 pF (2.49 pF as drawn).
     - tests/test_model.py: the ideal loop with the netlist's g and b2 reaches
       at least 75 dB at -3 dBFS (75.8 dB over six seeds). The model bench's
       sndr row at every corner.
   * - R2
     - Clearing a bit on S > 0 truncates. At 64 cycles per bit an input of
       -42.35 mV ends on code 51 with -2.73 mV left, and noisy sweeps reach
       3.13 mV against the 3 mV row.
     - serious
     - Clear on S > T(N) with T = 0, 0, 2, 10 for N = 16, 32, 64, 128, the
       same in the RTL and the model.
     - The threshold table is in rtl/yards_cal.sv and model/calibration.py.
       tests/test_model.py runs that input on the ideal loop and requires code
       52. The model bench sweeps DC from -50 to +50 mV in 0.02 mV steps from
       seeded starting states at every corner and on ten mismatch samples.
       The logic bench's threshold cases end a trial exactly on T(N) and on
       T(N) + 2 at every WIN, and the RTL must keep and clear the bit there.
   * - R3
     - In phase 1 the integrator holds with Ci alone (feedback factor near
       0.9) and a lighter load, so its crossover is about twice as high. A
       design with 60 degrees in phase 2 has about 45 (OTA1) and 40 (OTA2)
       in phase 1.
     - serious
     - The stability benches run both phase configurations with the real
       switch states and loads and report the smaller margin.
     - ota1 and ota2 benches at every corner.
   * - R4
     - An output common mode at mid-supply moves with the supply (0.54 to
       0.66 V) and never comes within the startup row's 30 mV of vcm.
     - moderate
     - Both CMFB loops take vcm = 0.55 V as their reference.
     - startup bench at every corner.
   * - R5
     - At ff_hot with the input near 0.85 V the boosted gate reaches 2.0 to
       2.1 V, so gate-to-bulk and several junctions see about 2 V against
       the kit's 1.6 V.
     - serious
     - The main switch and every NMOS on a boosted node sit in an isolated
       p-well tied to the bootstrap capacitor's bottom plate, and every deck
       sets ``.option warn=1``.
     - bootswitch bench: largest terminal-pair voltage with an overload
       input, held to 1.6 V at every corner.
   * - R6
     - A live WIN that drops from 64 to 16 cycles in mid-trial gives negative
       weights or an overrun window and up to 64 mV of residual.
     - moderate
     - WIN is latched when RST_N is released and held until the next reset.
     - rtl/yards_cal.sv latches it. The logic bench's cases win_change_win0
       and win_change_win1 move WIN to each other value every 7 edges after
       the latch edge, and expect the outputs of the latched window.
   * - R7
     - The plan counted 8 long transients where the rows ask for 9, and
       assumed 15 minutes per convert run against an estimate of 8 to 35.
     - serious
     - convert_mismatch takes 3 samples, agree runs its three DC levels in one
       transient, convert and agree get 60 minutes, and faults aim only at
       short benches.
     - A 20-cycle slice of the convert deck timed at tt and ss_cold; the
       seconds per cycle and each bench's CI time are in the README.
   * - R8
     - A 1.14 um cmim square is 2.13 fF with its perimeter term, not 1.95 fF,
       which stretches the trim step to 2.17 mV and the ideal residual to
       3.0 mV.
     - moderate
     - Cs1 is sized from the simulated unit (1.4 um square, 3.16 fF, so
       Cs1 = 2.49 pF for a 2.03 mV step).
     - trimdac bench: the step of each bit in mV, held between 1.97 and
       2.10 mV at every corner. The model bench measures every trim bit and
       Cs1 by charge in its own run, which sees a sample's draws.
   * - R9
     - At 32 cycles per bit the sinc2 sum moves in 2.94 mV steps, and the
       ideal loop already uses 6.1 to 6.8 mV of the convert row's 8 mV at
       +40 mV.
     - moderate
     - None in the circuit, because the window is the specification's.
     - convert bench at every corner and on mismatch samples. The model bench
       prints the same scenario's predicted error (convert_error_pct) at
       every corner.
   * - R10
     - Read one way, Cs2 both sampled v1 and took the DAC feedback while Cd2
       added more, which gives b2 = 1 + 2·a1 and 66 dB on the ideal loop.
     - moderate
     - Cs2 samples v1 only, its bottom plate goes to vcm in phase 2, and all
       feedback goes through Cd2.
     - cells/integ2.sp wires it so. The model bench measures a2 and b2 by
       charge, and the agree bench compares the model with the transistors at
       three DC levels.
   * - S1
     - The shared Cs1 draws reference current that contains x². With 50 ohm
       per reference line, the droop times the bitstream makes a third
       harmonic near 38 uVrms, which with the planned noise leaves 71.2 dB.
       No bench measured distortion.
     - moderate
     - The reference source is limited to 10 ohm per line with 10 nF across
       the pins (a fifth of the droop, about 8 uVrms of third harmonic), and
       the transistor benches use exactly that network.
     - convert and startup benches use the network, and model/loop.py carries
       its droop (10 ohm per line, 10 nF) in every model run.
   * - S2
     - With no minimum reset time, a user who releases RST_N as soon as the
       supply is valid can start the MSB trial while the integrators still
       recover from a rail, and five stuck decisions outweigh a 5 mV trial
       offset at 64 cycles per bit.
     - moderate
     - RST_N must stay low for at least 32 clock cycles after supply,
       references, bias and clock are valid, so the logic's own 32 settle
       cycles are left for the loop.
     - The startup row (settling within 32 cycles of the supply reaching
       1.0 V) and the convert bench, which holds reset for 32 cycles.

Review of the first landing
---------------------------

The schematic as first landed was reviewed once more, independently of its
design, by reading every cell and bench and by simulating the first integrator
on its own at each corner. The cases below held for that schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Each OTA1 output sourced only the 40 uA of its PMOS load into about
       4.7 pF in phase 2. Driven by a -3 dBFS loop sequence at ss_hot, the
       summing node was still 2.8 mV off at the end of phase 2 and the
       per-cycle update of v1 left 0.138 mV rms after a linear fit, odd in
       the step, worth 68 dB in the loop equations.
     - serious
     - The first OTA was redesigned before it was drawn, and the CMFB
       capacitors went from 1.35 to 0.6 pF per side. Its output branches now
       carry at least 9 uA more than half the tail at every corner, so no
       cascode turns off on a large step, and the Cs1 reset switches are wide
       enough for Cs1 to settle through the 1 kohm source. The drawn
       integrator keeps its summing-node wiring clear of Cs1's bottom plate.
       With v1 read where the second integrator samples it, the extracted
       integrator meets the 0.05 mV own row at every corner (0.018 to
       0.046 mV, CI at 6c06b3f), and on the closed-loop bench of R16 (0.019
       to 0.031 mV, CI at 829ab33).
     - settle bench at every corner on the extracted first integrator, own
       row settle_residual (0.05 mV rms), and the model bench's sndr row,
       which carries the first integrator's settling and slewing measured on
       the step grid into the loop.
   * - R12
     - The noise bench integrated OTA1's noise as if continuous-time and
       left out the trim array's kT/C, so 11.9 uVrms read low by about
       1 uVrms.
     - moderate
     - The bench adds OTA1's sampled white noise over the closed-loop
       bandwidth and the trim array's kT/C, and prints each term with the
       way it was estimated.
     - noise bench at every corner, on the extracted first integrator.
   * - R13
     - Trim units made with m shared one cap_cmim mismatch draw per group,
       which overstated the 32-unit group's error about 5.7 times.
     - moderate
     - Every trim unit is its own instance, and so is every unit of Cs1,
       Ci1 and Cg.
     - trimdac bench at every corner, and the model bench's offset_mismatch
       row on ten mismatch samples.
   * - R14
     - OTA1 DC gain was 55.15 dB at ss_cold against the 55 dB row and 52.4
       to 54.6 dB at the other corners, with the PMOS current source at
       0.16 V of drain-source voltage at ss_cold.
     - moderate
     - The NMOS cascodes are gain boosted, and the PMOS loads and their
       cascodes run from their own low-density biases inside integ1, which
       leaves them in saturation 0.2 V above vcm at ss_hot.
     - ota1 bench at every corner, with the locked row at ss_cold and the
       own row ota1_gain_corners (55 dB) at every corner.
   * - R15
     - The trimdac bench drove its phases from 0 ohm sources into ideal
       charge amplifiers, the clocks bench loaded each phase with an ideal
       1 pF, and the ota1 phase-1 configuration tied Cs2 to vcmi without
       its switch.
     - moderate
     - Each of those benches now takes its drive and load from the real
       neighbouring blocks. The bootswitch bench, which held Cs1's top plate
       on an ideal vcmi and summing node, now runs the switches inside the
       whole modulator, and the top-plate switch to vcmi was widened after it.
     - trimdac, clocks, ota1 and bootswitch benches at every corner.
   * - R16
     - The settle bench took the 120-cycle window of smallest swing, where v1
       never crossed zero. Closed through the comparator with a -3 dBFS tone,
       the residual read 0.100 to 0.152 mV at ss_cold, odd in v1. integ2's
       2u/4u gates on the Cs2 bottom plates had about 32 kohm at 0.55 V at
       ss_cold, so Cs2 was still charging when phase 1e fell, and the second
       integrator's sample was short by up to 6.4 mV.
     - serious
     - The settle bench runs the whole modulator closed through its
       comparator on a 100 kHz -3 dBFS tone and reads v1 where phase 1e
       falls. Every gate that passes a signal near mid-rail keeps ten time
       constants at ss_cold: Cs2 sampling and reset 12u/24u, Cd2 vcm reset
       10u/20u, integ2 CMFB 2u/4u, integ1 CMFB 4u/8u and Cg 3u/6u. The
       residual reads 0.019 to 0.031 mV at the four corners and the sample
       error at most 0.023 mV (CI at 829ab33).
     - settle bench at every corner (own row settle_residual, 0.05 mV), and
       the switches bench at every corner (own row switch_settling, ten time
       constants), both in signoff/yards.toml.
   * - R19
     - The first OTA's gain-boost amplifiers close two more loops with no
       stability bench. Their crossover (20 to 26 MHz) lies below the main
       loop's.
     - moderate
     - Each booster output (BGP_BOOST, BGN_BOOST) and its cascode gate (BGP,
       BGN) are separate ports of integ1, joined in cells/modulator.sp. The
       ota1 bench breaks each booster alone with Tian's probe in both phase
       configurations and at the output peak. The smallest margin is 67.8 deg
       at ss_cold (CI at 829ab33).
     - ota1 bench at every corner in both configurations, own row
       ota1_boost_pm (60 deg).
   * - R20
     - The datasheet said Cs1 and Ci1 share a centroid. The layout puts Cs1
       in the two bottom rows and Ci1 in the six above, about 105 um apart.
     - moderate
     - The datasheet now describes the arrays as drawn. Their ratio sets only
       a1, and Cs1 takes both input and feedback, so the conversion's gain
       does not depend on it.
     - doc/datasheet.md, First integrator section.

Review of the drawn first integrator and of the model plan
-----------------------------------------------------------

The drawn and extracted first integrator, and then the plan for the model, were
reviewed again, independently of their design. R16, R19 and R20 are in the table
above. The remaining cases are these.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A linear-fit residual does not bound SNDR. Synthetic errors put back
       into the loop equations gave 72.0 dB for a cubic error with 0.021 mV
       of residual and 58.2 dB for a slew-like error that read only
       0.040 mV.
     - serious
     - The settle figure stays as an own row, and the sndr row judges the
       settling through the model, which carries the transfer measured on
       the step grid into the loop.
     - tests/test_model.py: a synthetic transfer with a known slew limit, a
       kink and a memory term, sampled on the grid, is recovered and lowers
       the model's SNDR by the synthetic's own drop within 1 dB.
   * - R18
     - The model, agree and model-fault runs did not fit CI's 120 minutes as
       first planned (106 to 115 minutes on 8 cores).
     - serious
     - The model takes its settling from a 40-cycle step grid, and at a
       mismatch sample it runs only the charge and comparator decks and
       prints only the offset figures. The agree bench needs no closed-loop
       run for its model. The model-row fault is aimed at the calibrate bench,
       one short run at tt. The bootswitch bench keeps only its two rows'
       cycles (28 instead of 36).
     - README gives every bench's minutes per run and CI's wall time.
   * - R21
     - A settling fit on a short closed-loop run cannot decide the sndr row:
       the prediction for an error-free loop spread from 69.8 to 75.9 dB.
     - serious
     - model/transfer.py interpolates the transfer measured on a designed
       grid (benches/model_grid.sp, 22 warm-up and 40 grid cycles), with v1
       and the Cs2 bottom plates read just before phase 1e falls, and a
       memory term for what the previous step leaves. The grid holds integ1's
       resonator inputs at vcm, because v2 reaches the summing node through
       Cg's wiring even with RES_EN low (design notes, "Scatter of the step
       grid").
     - model bench at every corner. The synthetic transfer test of R17.
   * - R22
     - Block measurements in separate decks draw separate chips, so a figure
       that combines two decks' view of one device would not belong to one
       chip.
     - moderate
     - Each device's parameters come from one deck only, each deck of a
       sample takes its own seed, and the bench prints that a sample's
       blocks are independent draws.
     - model/blocks.py and the model bench's output at every sample.
   * - R23
     - An outside reference that cannot be installed would turn CI red.
     - moderate
     - `make python` and .ci/run install pydsm (with libopenblas-dev from
       apt). Where it cannot be installed, its two tests are marked as
       listed misses that do not fail CI.
     - tests/test_model.py against pydsm's simulateDSM on the textbook loop,
       within 0.5 dB.

Calibration logic in the flow
-----------------------------

One more case came up when the logic was taken through the OpenROAD flow, and
its fix changed the RTL.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - RST_N is released asynchronously into every register. A release
       inside the recovery window can let the state leave IDLE while the
       window register keeps its reset value, so WIN = 2 or 3 would run the
       whole search with 16-cycle trials.
     - moderate
     - The release passes a two-register synchroniser, and IDLE waits for it
       before it latches WIN, so every other register leaves reset on one
       clock edge. The settle count drops from 32 to 30, which keeps the first
       trial 33 edges after the release in the RTL, the model and the convert
       bench. flow/constraint.sdc bounds RST_N and WIN to 20 ns rather than
       timing their recovery.
     - The logic bench's release_before_edge and release_after_edge cases
       release RST_N 1 ns on either side of a rising edge with WIN at another
       value until the latch edge. The RTL without the synchroniser fails
       them and both WIN-change cases (420 mismatches, cases at 2db959d
       against the RTL of dac7194). The reset test.
