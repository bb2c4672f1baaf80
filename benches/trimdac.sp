Yards trim DAC step of each bit
* The trim array is clocked by the clock generator and its charge lands on the first
* integrator, so each step is read as the change of the integrator's differential
* output over one cycle, times the Ci1/Cs1 that a known input step gives. The input is held at vcm through 1.2 kohm and
* both decisions are held low, so the DAC switches stay open and only the trim moves charge.
* The switched-capacitor nodes have no DC path, so the run starts from zero (uic) with
* the supply ramped in 100 ns and the clock started after it.
.option warn=1

.param tclk=78.125n
.param tramp=100n

* supply, bias current and clock
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 10u)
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
vinp inp_s vcm pwl(0 0 4184n 0 4185n 10m)
vinn inn_s vcm pwl(0 0 4184n 0 4185n -10m)
rinp inp_s bp 1.2k
rinn inn_s bn 1.2k

xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias
xclk vdd 0 clk q qb res_en ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
xint1 vdd 0 bp bn vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd integ1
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

* Code 32 for 16 cycles while the common mode settles, two groups of 0, 63, 0, 63 to
* bring the array into its steady pattern, then for each bit from the MSB down the
* codes 0, 63, 2^b and 63 - 2^b, one cycle each, and a last 0, 63. A group returns the
* output to where it started, and the step is taken from code 0 up and from code 63
* down, so the finite-gain error of the integrator, which depends on its output level,
* cancels to first order. The transfer still drifts after power-up, so the single-unit
* bits come last, where the drift is smallest. Codes change 10 ns after the rising CLK
* edge, once phase 2 has opened.
vt0 t0 0 pwl(0.000n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2197.500n {vdd*1} 2197.600n {vdd*0} 2275.625n {vdd*0} 2275.725n {vdd*1} 2353.750n {vdd*1} 2353.850n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2510.000n {vdd*1} 2510.100n {vdd*0} 2588.125n {vdd*0} 2588.225n {vdd*1} 2666.250n {vdd*1} 2666.350n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2822.500n {vdd*1} 2822.600n {vdd*0} 2900.625n {vdd*0} 2900.725n {vdd*1} 2978.750n {vdd*1} 2978.850n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3135.000n {vdd*1} 3135.100n {vdd*0} 3213.125n {vdd*0} 3213.225n {vdd*1} 3291.250n {vdd*1} 3291.350n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3447.500n {vdd*1} 3447.600n {vdd*0} 3525.625n {vdd*0} 3525.725n {vdd*1} 3603.750n {vdd*1} 3603.850n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3838.125n {vdd*1} 3838.225n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})
vt1 t1 0 pwl(0.000n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2197.500n {vdd*1} 2197.600n {vdd*0} 2275.625n {vdd*0} 2275.725n {vdd*1} 2353.750n {vdd*1} 2353.850n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2510.000n {vdd*1} 2510.100n {vdd*0} 2588.125n {vdd*0} 2588.225n {vdd*1} 2666.250n {vdd*1} 2666.350n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2822.500n {vdd*1} 2822.600n {vdd*0} 2900.625n {vdd*0} 2900.725n {vdd*1} 2978.750n {vdd*1} 2978.850n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3135.000n {vdd*1} 3135.100n {vdd*0} 3213.125n {vdd*0} 3213.225n {vdd*1} 3291.250n {vdd*1} 3291.350n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3525.625n {vdd*1} 3525.725n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3760.000n {vdd*1} 3760.100n {vdd*0} 3838.125n {vdd*0} 3838.225n {vdd*1} 3916.250n {vdd*1} 3916.350n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})
vt2 t2 0 pwl(0.000n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2197.500n {vdd*1} 2197.600n {vdd*0} 2275.625n {vdd*0} 2275.725n {vdd*1} 2353.750n {vdd*1} 2353.850n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2510.000n {vdd*1} 2510.100n {vdd*0} 2588.125n {vdd*0} 2588.225n {vdd*1} 2666.250n {vdd*1} 2666.350n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2822.500n {vdd*1} 2822.600n {vdd*0} 2900.625n {vdd*0} 2900.725n {vdd*1} 2978.750n {vdd*1} 2978.850n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3213.125n {vdd*1} 3213.225n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3447.500n {vdd*1} 3447.600n {vdd*0} 3525.625n {vdd*0} 3525.725n {vdd*1} 3603.750n {vdd*1} 3603.850n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3760.000n {vdd*1} 3760.100n {vdd*0} 3838.125n {vdd*0} 3838.225n {vdd*1} 3916.250n {vdd*1} 3916.350n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})
vt3 t3 0 pwl(0.000n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2197.500n {vdd*1} 2197.600n {vdd*0} 2275.625n {vdd*0} 2275.725n {vdd*1} 2353.750n {vdd*1} 2353.850n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2510.000n {vdd*1} 2510.100n {vdd*0} 2588.125n {vdd*0} 2588.225n {vdd*1} 2666.250n {vdd*1} 2666.350n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2900.625n {vdd*1} 2900.725n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3135.000n {vdd*1} 3135.100n {vdd*0} 3213.125n {vdd*0} 3213.225n {vdd*1} 3291.250n {vdd*1} 3291.350n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3447.500n {vdd*1} 3447.600n {vdd*0} 3525.625n {vdd*0} 3525.725n {vdd*1} 3603.750n {vdd*1} 3603.850n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3760.000n {vdd*1} 3760.100n {vdd*0} 3838.125n {vdd*0} 3838.225n {vdd*1} 3916.250n {vdd*1} 3916.350n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})
vt4 t4 0 pwl(0.000n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2197.500n {vdd*1} 2197.600n {vdd*0} 2275.625n {vdd*0} 2275.725n {vdd*1} 2353.750n {vdd*1} 2353.850n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2588.125n {vdd*1} 2588.225n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2822.500n {vdd*1} 2822.600n {vdd*0} 2900.625n {vdd*0} 2900.725n {vdd*1} 2978.750n {vdd*1} 2978.850n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3135.000n {vdd*1} 3135.100n {vdd*0} 3213.125n {vdd*0} 3213.225n {vdd*1} 3291.250n {vdd*1} 3291.350n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3447.500n {vdd*1} 3447.600n {vdd*0} 3525.625n {vdd*0} 3525.725n {vdd*1} 3603.750n {vdd*1} 3603.850n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3760.000n {vdd*1} 3760.100n {vdd*0} 3838.125n {vdd*0} 3838.225n {vdd*1} 3916.250n {vdd*1} 3916.350n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})
vt5 t5 0 pwl(0.000n {vdd*1} 1416.250n {vdd*1} 1416.350n {vdd*0} 1494.375n {vdd*0} 1494.475n {vdd*1} 1572.500n {vdd*1} 1572.600n {vdd*0} 1650.625n {vdd*0} 1650.725n {vdd*1} 1728.750n {vdd*1} 1728.850n {vdd*0} 1806.875n {vdd*0} 1806.975n {vdd*1} 1885.000n {vdd*1} 1885.100n {vdd*0} 1963.125n {vdd*0} 1963.225n {vdd*1} 2041.250n {vdd*1} 2041.350n {vdd*0} 2119.375n {vdd*0} 2119.475n {vdd*1} 2275.625n {vdd*1} 2275.725n {vdd*0} 2431.875n {vdd*0} 2431.975n {vdd*1} 2510.000n {vdd*1} 2510.100n {vdd*0} 2588.125n {vdd*0} 2588.225n {vdd*1} 2666.250n {vdd*1} 2666.350n {vdd*0} 2744.375n {vdd*0} 2744.475n {vdd*1} 2822.500n {vdd*1} 2822.600n {vdd*0} 2900.625n {vdd*0} 2900.725n {vdd*1} 2978.750n {vdd*1} 2978.850n {vdd*0} 3056.875n {vdd*0} 3056.975n {vdd*1} 3135.000n {vdd*1} 3135.100n {vdd*0} 3213.125n {vdd*0} 3213.225n {vdd*1} 3291.250n {vdd*1} 3291.350n {vdd*0} 3369.375n {vdd*0} 3369.475n {vdd*1} 3447.500n {vdd*1} 3447.600n {vdd*0} 3525.625n {vdd*0} 3525.725n {vdd*1} 3603.750n {vdd*1} 3603.850n {vdd*0} 3681.875n {vdd*0} 3681.975n {vdd*1} 3760.000n {vdd*1} 3760.100n {vdd*0} 3838.125n {vdd*0} 3838.225n {vdd*1} 3916.250n {vdd*1} 3916.350n {vdd*0} 3994.375n {vdd*0} 3994.475n {vdd*1})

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
tran 1n 4300n uic
let vd = v(v1p) - v(v1n)

* Ci1/Cs1 from the replica currents over the ramp, for reference only
meas tran ics avg i(vcr) from=120n to=180n
meas tran ici avg i(vir) from=120n to=180n
let ratio_replica = ici / ics
let cs1_pf = -ics / (0.1/100n) * 1e12

* Effective Ci1/Cs1 from the 20 mV input step at code 63, less the drift of the
* cycles on either side. It includes the wiring that the extracted integrator adds
* across Ci1, which the replicas leave out.
meas tran ra find vd at=4062.200n
meas tran rb find vd at=4140.325n
meas tran rc find vd at=4218.450n
meas tran rd find vd at=4296.575n
let ref_step = (rc - rb) - ((rb - ra) + (rd - rc)) / 2
let ratio = 20m / abs(ref_step)

* Output change over one cycle of each code. Codes 0 and 63 are read on both sides of
* 2^b and 63 - 2^b and averaged, which takes out a slow drift of the transfer.
meas tran za5 find vd at=2030.950n
meas tran zb5 find vd at=2109.075n
meas tran fa5 find vd at=2109.075n
meas tran fb5 find vd at=2187.200n
meas tran ua5 find vd at=2187.200n
meas tran ub5 find vd at=2265.325n
meas tran ca5 find vd at=2265.325n
meas tran cb5 find vd at=2343.450n
meas tran ya5 find vd at=2343.450n
meas tran yb5 find vd at=2421.575n
meas tran ga5 find vd at=2421.575n
meas tran gb5 find vd at=2499.700n
let e0_5 = ((zb5 - za5) + (yb5 - ya5)) / 2
let e63_5 = ((fb5 - fa5) + (gb5 - ga5)) / 2
let lsb5 = ((ub5 - ua5) - e0_5 + e63_5 - (cb5 - ca5)) * ratio / 64 * 1e3
meas tran za4 find vd at=2343.450n
meas tran zb4 find vd at=2421.575n
meas tran fa4 find vd at=2421.575n
meas tran fb4 find vd at=2499.700n
meas tran ua4 find vd at=2499.700n
meas tran ub4 find vd at=2577.825n
meas tran ca4 find vd at=2577.825n
meas tran cb4 find vd at=2655.950n
meas tran ya4 find vd at=2655.950n
meas tran yb4 find vd at=2734.075n
meas tran ga4 find vd at=2734.075n
meas tran gb4 find vd at=2812.200n
let e0_4 = ((zb4 - za4) + (yb4 - ya4)) / 2
let e63_4 = ((fb4 - fa4) + (gb4 - ga4)) / 2
let lsb4 = ((ub4 - ua4) - e0_4 + e63_4 - (cb4 - ca4)) * ratio / 32 * 1e3
meas tran za3 find vd at=2655.950n
meas tran zb3 find vd at=2734.075n
meas tran fa3 find vd at=2734.075n
meas tran fb3 find vd at=2812.200n
meas tran ua3 find vd at=2812.200n
meas tran ub3 find vd at=2890.325n
meas tran ca3 find vd at=2890.325n
meas tran cb3 find vd at=2968.450n
meas tran ya3 find vd at=2968.450n
meas tran yb3 find vd at=3046.575n
meas tran ga3 find vd at=3046.575n
meas tran gb3 find vd at=3124.700n
let e0_3 = ((zb3 - za3) + (yb3 - ya3)) / 2
let e63_3 = ((fb3 - fa3) + (gb3 - ga3)) / 2
let lsb3 = ((ub3 - ua3) - e0_3 + e63_3 - (cb3 - ca3)) * ratio / 16 * 1e3
meas tran za2 find vd at=2968.450n
meas tran zb2 find vd at=3046.575n
meas tran fa2 find vd at=3046.575n
meas tran fb2 find vd at=3124.700n
meas tran ua2 find vd at=3124.700n
meas tran ub2 find vd at=3202.825n
meas tran ca2 find vd at=3202.825n
meas tran cb2 find vd at=3280.950n
meas tran ya2 find vd at=3280.950n
meas tran yb2 find vd at=3359.075n
meas tran ga2 find vd at=3359.075n
meas tran gb2 find vd at=3437.200n
let e0_2 = ((zb2 - za2) + (yb2 - ya2)) / 2
let e63_2 = ((fb2 - fa2) + (gb2 - ga2)) / 2
let lsb2 = ((ub2 - ua2) - e0_2 + e63_2 - (cb2 - ca2)) * ratio / 8 * 1e3
meas tran za1 find vd at=3280.950n
meas tran zb1 find vd at=3359.075n
meas tran fa1 find vd at=3359.075n
meas tran fb1 find vd at=3437.200n
meas tran ua1 find vd at=3437.200n
meas tran ub1 find vd at=3515.325n
meas tran ca1 find vd at=3515.325n
meas tran cb1 find vd at=3593.450n
meas tran ya1 find vd at=3593.450n
meas tran yb1 find vd at=3671.575n
meas tran ga1 find vd at=3671.575n
meas tran gb1 find vd at=3749.700n
let e0_1 = ((zb1 - za1) + (yb1 - ya1)) / 2
let e63_1 = ((fb1 - fa1) + (gb1 - ga1)) / 2
let lsb1 = ((ub1 - ua1) - e0_1 + e63_1 - (cb1 - ca1)) * ratio / 4 * 1e3
meas tran za0 find vd at=3593.450n
meas tran zb0 find vd at=3671.575n
meas tran fa0 find vd at=3671.575n
meas tran fb0 find vd at=3749.700n
meas tran ua0 find vd at=3749.700n
meas tran ub0 find vd at=3827.825n
meas tran ca0 find vd at=3827.825n
meas tran cb0 find vd at=3905.950n
meas tran ya0 find vd at=3905.950n
meas tran yb0 find vd at=3984.075n
meas tran ga0 find vd at=3984.075n
meas tran gb0 find vd at=4062.200n
let e0_0 = ((zb0 - za0) + (yb0 - ya0)) / 2
let e63_0 = ((fb0 - fa0) + (gb0 - ga0)) / 2
let lsb0 = ((ub0 - ua0) - e0_0 + e63_0 - (cb0 - ca0)) * ratio / 2 * 1e3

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
