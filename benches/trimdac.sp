Yards trim DAC step of each bit
* The trim array is clocked by the clock generator and its charge lands on the first
* integrator, so each step is read as the change of the integrator's differential
* output over one cycle, times the Ci1/Cs1 that a known input step gives. The input is held at vcm through 1.2 kohm and
* both decisions are held low, so the DAC switches stay open and only the trim moves charge.
* The switched-capacitor nodes have no DC path, so the run starts from zero (uic) with
* the supply ramped in 100 ns and the clock started after it.
* At reltol 1e-3 the steps differ from a run at 1e-4 by at most 0.0002 mV, in
* half the time.
.option warn=1 reltol=1e-3

.param tclk=78.125n
.param tramp=100n

* supply, bias current with its pad capacitance, and clock
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vclock clk_s 0 pulse(0 {vdd} 156.250n 100p 100p 38.9625n {tclk})
rclock clk_s clk 50
vres res_en 0 0
vq q 0 0
vqb qb 0 0

* references, 10 ohm per line and 10 nF across them
vrp vrefp_s 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn_s 0 pwl(0 0 {tramp} {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n

* Input at vcm through the source and the closed bootstrapped switch. Early in the
* phase 2 of the last reference cycle the input steps by 20 mV differential, so Cs1
* moves a known charge through the same integrator as the trim.
vinp inp_s vcm pwl(0 0 {tstep_in} 0 {tstep_in+1n} 10m)
vinn inn_s vcm pwl(0 0 {tstep_in} 0 {tstep_in+1n} -10m)
rinp inp_s bp 1.2k
rinn inn_s bn 1.2k

xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xclk vdd 0 clk q qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd bgp bgn bgp bgn integ1
xtrim vdd 0 t0 t1 t2 t3 t4 t5 vrefp vrefn vcmi sump sumn ph1 ph1b ph1e ph2 ph2b ph2e trimdac

* second integrator input held at vcm for the resonator, and its Cs2 as the load
rv2p vcm v2p 100
rv2n vcm v2n 100
xldp vcmi v1p cap_cmim w=18.2u l=18.2u
xldn vcmi v1n cap_cmim w=18.2u l=18.2u

* wire loads as in the modulator
xw_ph1 ph1 0 cparasitic c=30f
xw_ph1b ph1b 0 cparasitic c=30f
xw_ph1e ph1e 0 cparasitic c=30f
xw_ph2 ph2 0 cparasitic c=30f
xw_ph2b ph2b 0 cparasitic c=30f
xw_ph2e ph2e 0 cparasitic c=30f
xw_sump sump 0 cparasitic c=4f
xw_sumn sumn 0 cparasitic c=4f
xw_v1p v1p 0 cparasitic c=6f
xw_v1n v1n 0 cparasitic c=6f

* Code 32 while the common mode settles, warm-up groups of 0, 63, 0, 63 to bring the
* array into its steady pattern, then for each bit from the MSB down the codes 0, 63,
* 2^b and 63 - 2^b, one cycle each, and a last 0, 63. A group returns the output to
* where it started, and the step is taken from code 0 up and from code 63 down, so the
* finite-gain error of the integrator, which depends on its output level, cancels to
* first order. The transfer still drifts after power-up, so the single-unit bits come
* last, where the drift is smallest. Codes change 10 ns after the rising CLK edge, once
* phase 2 has opened. scripts/trimdac_sequence.py writes the sources and the reads.
.include $ROOT/benches/trimdac_stimulus.inc

* Cs1 and Ci1 replicas from their unit drawings, read by the current of a slow ramp
vcr cr 0 pwl(0 0 {tramp} 0 {2*tramp} 0.1)
xcs1 cr 0 cap_cmim w=20.35u l=20.35u
xcs2 cr 0 cap_cmim w=20.35u l=20.35u
xcs3 cr 0 cap_cmim w=20.35u l=20.35u
xcs4 cr 0 cap_cmim w=20.35u l=20.35u
vir ir 0 pwl(0 0 {tramp} 0 {2*tramp} 0.1)
xci1 ir 0 cap_cmim w=20.35u l=20.35u
xci2 ir 0 cap_cmim w=20.35u l=20.35u
xci3 ir 0 cap_cmim w=20.35u l=20.35u
xci4 ir 0 cap_cmim w=20.35u l=20.35u
xci5 ir 0 cap_cmim w=20.35u l=20.35u
xci6 ir 0 cap_cmim w=20.35u l=20.35u
xci7 ir 0 cap_cmim w=20.35u l=20.35u
xci8 ir 0 cap_cmim w=20.35u l=20.35u
xci9 ir 0 cap_cmim w=20.35u l=20.35u
xci10 ir 0 cap_cmim w=20.35u l=20.35u
xci11 ir 0 cap_cmim w=20.35u l=20.35u
xci12 ir 0 cap_cmim w=20.35u l=20.35u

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
