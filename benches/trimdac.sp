Yards trim DAC step of each bit
* The trim array is clocked by the clock generator and its charge lands on the first
* integrator, so each step is read as the change of the integrator's differential
* output over one cycle, times the Ci1/Cs1 that a known input step gives. The input is held at vcm through 1.2 kohm and
* both decisions are held low, so the DAC switches stay open and only the trim moves charge.
* The switched-capacitor nodes have no DC path, so the run starts from zero (uic) with
* the supply ramped in 100 ns and the clock started after it.
.include $ROOT/benches/trimdac_body.inc

* resonator off
vres res_en 0 0

* Code 32 while the common mode settles, warm-up groups of 0, 63, 0, 63 to bring the
* array into its steady pattern, then for each bit from the MSB down the codes 0, 63,
* 2^b and 63 - 2^b, one cycle each, and a last 0, 63. A group returns the output to
* where it started, and the step is taken from code 0 up and from code 63 down, so the
* finite-gain error of the integrator, which depends on its output level, cancels to
* first order. The transfer still drifts after power-up, so the single-unit bits come
* last, where the drift is smallest. Codes change 10 ns after the rising CLK edge, once
* phase 2 has opened. scripts/trimdac_sequence.py writes the sources and the reads.
.include $ROOT/benches/trimdac_stimulus.inc

.control
set num_threads=1
save v1p v1n i(vcr) i(vir)
tran 1n $&tstop uic
let vd = v(v1p) - v(v1n)

* Ci1/Cs1 from the replica currents over the ramp, for reference only
meas tran ics avg i(vcr) from=120n to=180n
meas tran ici avg i(vir) from=120n to=180n
let ratio_replica = ici / ics
let cs1_pf = -ics / (0.1/100n) * 1e12

* Effective Ci1/Cs1 from the 20 mV input step at code 63, less the drift of the
* cycles on either side. It includes the wiring that the extracted integrator adds
* across Ci1, which the replicas leave out. Then the output change over one cycle of
* each code. Codes 0 and 63 are read on both sides of 2^b and 63 - 2^b and averaged,
* which takes out a slow drift of the transfer.
.include $ROOT/benches/trimdac_reads.inc

let lsbs = vector(6)
let lsbs[0] = lsb0
let lsbs[1] = lsb1
let lsbs[2] = lsb2
let lsbs[3] = lsb3
let lsbs[4] = lsb4
let lsbs[5] = lsb5
let lsb_min = vecmin(lsbs)
let lsb_max = vecmax(lsbs)
let tmin = e0_0*ratio*1e3
let tmax = e63_0*ratio*1e3
let v1_peak = vecmax(abs(vd))
echo "cs1_pf = $&cs1_pf"
echo "ci1_cs1 = $&ratio"
echo "ci1_cs1_replica = $&ratio_replica"
echo "lsb0_mv = $&lsb0"
echo "lsb1_mv = $&lsb1"
echo "lsb2_mv = $&lsb2"
echo "lsb3_mv = $&lsb3"
echo "lsb4_mv = $&lsb4"
echo "lsb5_mv = $&lsb5"
echo "lsb_min_mv = $&lsb_min"
echo "lsb_max_mv = $&lsb_max"
echo "trim_min_mv = $&tmin"
echo "trim_max_mv = $&tmax"
echo "v1_peak_v = $&v1_peak"
quit
.endc
.end
