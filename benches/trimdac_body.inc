* trimdac_body: the trimdac bench's circuit, the trim array on the first integrator with clocks, bias, supply, references and input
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
