Yards trim DAC step of each bit
* Each summing node is the virtual ground of an ideal charge amplifier (2 pF),
* so charge is read as a voltage and needs no current integration. The charge of
* each code over one cycle is compared with that of a Cs1-sized cmim stepped by 0.1 V.
.option warn=1

vdd vdd 0 {vdd}
vrp vrefp 0 {vcm+vref/2}
vrn vrefn 0 {vcm-vref/2}
vci vcmi 0 0.3
* charge amplifiers, bench instruments only
ep outp vcmi vcmi sump 1e5
cfp sump outp 2p
rfp sump outp 1g
en outn vcmi vcmi sumn 1e5
cfn sumn outn 2p
rfn sumn outn 1g

* phases with 2 ns non-overlap, early phases 1 ns ahead, 100 ps edges
vp1  ph1  0 pulse(0 {vdd} 1n   0.1n 0.1n 36.9n 78.125n)
vp1b ph1b 0 pulse({vdd} 0 1n   0.1n 0.1n 36.9n 78.125n)
vp1e ph1e 0 pulse(0 {vdd} 1n   0.1n 0.1n 35.9n 78.125n)
vp2  ph2  0 pulse(0 {vdd} 40.1n 0.1n 0.1n 35.9n 78.125n)
vp2b ph2b 0 pulse({vdd} 0 40.1n 0.1n 0.1n 35.9n 78.125n)
vp2e ph2e 0 pulse(0 {vdd} 40.1n 0.1n 0.1n 34.9n 78.125n)

* codes 0, 1, 2, 4, 8, 16, 32, 63, two cycles each, changed at the start of phase 1
vt0 t0 0 pwl(0 {vdd*0} 156.150n {vdd*0} 156.250n {vdd*1} 312.400n {vdd*1} 312.500n {vdd*0} 1093.650n {vdd*0} 1093.750n {vdd*1})
vt1 t1 0 pwl(0 {vdd*0} 312.400n {vdd*0} 312.500n {vdd*1} 468.650n {vdd*1} 468.750n {vdd*0} 1093.650n {vdd*0} 1093.750n {vdd*1})
vt2 t2 0 pwl(0 {vdd*0} 468.650n {vdd*0} 468.750n {vdd*1} 624.900n {vdd*1} 625.000n {vdd*0} 1093.650n {vdd*0} 1093.750n {vdd*1})
vt3 t3 0 pwl(0 {vdd*0} 624.900n {vdd*0} 625.000n {vdd*1} 781.150n {vdd*1} 781.250n {vdd*0} 1093.650n {vdd*0} 1093.750n {vdd*1})
vt4 t4 0 pwl(0 {vdd*0} 781.150n {vdd*0} 781.250n {vdd*1} 937.400n {vdd*1} 937.500n {vdd*0} 1093.650n {vdd*0} 1093.750n {vdd*1})
vt5 t5 0 pwl(0 {vdd*0} 937.400n {vdd*0} 937.500n {vdd*1})

xdut vdd 0 t0 t1 t2 t3 t4 t5 vrefp vrefn vcmi sump sumn ph1 ph1b ph1e ph2 ph2b ph2e trimdac

* Cs1 reference, the same drawing as in integ1, bottom plate stepped down 0.1 V
vref0 cref_bot 0 pwl(0 0.6 100n 0.6 100.1n 0.5)
xcref cref_top cref_bot cap_cmim w=40.7u l=40.7u
er outr vcmi vcmi cref_top 1e5
cfr cref_top outr 2p
rfr cref_top outr 1g

.control
set num_threads=1
save v(outp) v(outn) v(outr)
tran 1n 1260n

* charge amplifier steps over the second cycle of each code
meas tran pa0 find v(outp) at=78.625n
meas tran pb0 find v(outp) at=156.750n
meas tran na0 find v(outn) at=78.625n
meas tran nb0 find v(outn) at=156.750n
let q0 = (pb0 - pa0) - (nb0 - na0)
meas tran pa1 find v(outp) at=234.875n
meas tran pb1 find v(outp) at=313.000n
meas tran na1 find v(outn) at=234.875n
meas tran nb1 find v(outn) at=313.000n
let q1 = (pb1 - pa1) - (nb1 - na1)
meas tran pa2 find v(outp) at=391.125n
meas tran pb2 find v(outp) at=469.250n
meas tran na2 find v(outn) at=391.125n
meas tran nb2 find v(outn) at=469.250n
let q2 = (pb2 - pa2) - (nb2 - na2)
meas tran pa4 find v(outp) at=547.375n
meas tran pb4 find v(outp) at=625.500n
meas tran na4 find v(outn) at=547.375n
meas tran nb4 find v(outn) at=625.500n
let q4 = (pb4 - pa4) - (nb4 - na4)
meas tran pa8 find v(outp) at=703.625n
meas tran pb8 find v(outp) at=781.750n
meas tran na8 find v(outn) at=703.625n
meas tran nb8 find v(outn) at=781.750n
let q8 = (pb8 - pa8) - (nb8 - na8)
meas tran pa16 find v(outp) at=859.875n
meas tran pb16 find v(outp) at=938.000n
meas tran na16 find v(outn) at=859.875n
meas tran nb16 find v(outn) at=938.000n
let q16 = (pb16 - pa16) - (nb16 - na16)
meas tran pa32 find v(outp) at=1016.125n
meas tran pb32 find v(outp) at=1094.250n
meas tran na32 find v(outn) at=1016.125n
meas tran nb32 find v(outn) at=1094.250n
let q32 = (pb32 - pa32) - (nb32 - na32)
meas tran pa63 find v(outp) at=1172.375n
meas tran pb63 find v(outp) at=1250.500n
meas tran na63 find v(outn) at=1172.375n
meas tran nb63 find v(outn) at=1250.500n
let q63 = (pb63 - pa63) - (nb63 - na63)
meas tran ra find v(outr) at=95n
meas tran rb find v(outr) at=150n
let qref = rb - ra

* input-referred offset of each code, from the Cs1 reference
let cs1 = qref*2p/0.1
let e0 = q0/qref*0.1
let lsb0 = (q1/qref*0.1 - e0)*1e3
let lsb1 = (q2/qref*0.1 - e0)/2*1e3
let lsb2 = (q4/qref*0.1 - e0)/4*1e3
let lsb3 = (q8/qref*0.1 - e0)/8*1e3
let lsb4 = (q16/qref*0.1 - e0)/16*1e3
let lsb5 = (q32/qref*0.1 - e0)/32*1e3
let lsbs = vector(6)
let lsbs[0] = lsb0
let lsbs[1] = lsb1
let lsbs[2] = lsb2
let lsbs[3] = lsb3
let lsbs[4] = lsb4
let lsbs[5] = lsb5
let lsb_min = vecmin(lsbs)
let lsb_max = vecmax(lsbs)
let tmin = e0*1e3
let tmax = q63/qref*0.1*1e3
let cs1_pf = cs1*1e12
echo "cs1_pf = $&cs1_pf"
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
quit
.endc
.end
