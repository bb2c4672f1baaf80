* noise_body: the noise bench, the first integrator held in phase 2 with the trim array and replicas, and its .noise, ac and echo lines
.option warn=1
vdd vdd 0 {vdd}

* phase 2 configuration
ib2 vdd ibias2 dc 10u
vrp2 refp2 0 {vcm+vref/2}
vrn2 refn2 0 {vcm-vref/2}
rrp2 refp2 vrefp2 50
rrn2 refn2 vrefn2 50
cref2 vrefp2 vrefn2 10n
xbias2 vdd 0 ibias2 vrefp2 vrefn2 vcm2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 bias
vph12 ph12 0 0
vph1b2 ph1b2 0 {vdd}
vph1e2 ph1e2 0 0
vph22 ph22 0 {vdd}
vph2b2 ph2b2 0 0
vph2e2 ph2e2 0 {vdd}
vyp2 yp2 0 {vdd}
vypb2 ypb2 0 0
vyn2 yn2 0 0
vynb2 ynb2 0 {vdd}
vgd2 gd2 0 {vdd}
xdut2 vdd 0 bp2 bn2 vrefp2 vrefn2 vcm2 vcmi2 vbp2 vbpc2 vbnc2 vbn2 sump2 sumn2 v2p2 v2n2
+ outpo2 outno2 outp2 outn2 ph12 ph1b2 ph1e2 ph22 ph2b2 ph2e2 yp2 ypb2 yn2 ynb2 gd2
+ bgp2 bgn2 bgp2 bgn2 integ1
vv22 v22 0 {vcm}
rv2p2 v22 v2p2 100
rv2n2 v22 v2n2 100
xwp2 outp2 0 cap_cmim w=4.4u l=4.4u
xwn2 outn2 0 cap_cmim w=4.4u l=4.4u

* trim array on the summing nodes, mid code
vtlo tlo 0 0
vthi thi 0 {vdd}
xtrim2 vdd 0 tlo tlo tlo tlo tlo thi vrefp2 vrefn2 vcmi2 sump2 sumn2
+ ph12 ph1b2 ph1e2 ph22 ph2b2 ph2e2 trimdac

* Tian probes
vtp2 outp2 outpo2 dc 0 ac 0
vtn2 outn2 outno2 dc 0 ac 0
itp2 0 outpo2 dc 0 ac 0
itn2 0 outno2 dc 0 ac 0

* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp2 sump2 vcmi2 1e12
lsn2 sumn2 vcmi2 1e12
lop2 outp2 cma2 1e12
lon2 outn2 cma2 1e12
vcma2 cma2 cmb2 0.2
lcm2 cmb2 xdut2.cmctl 1e12

* Cs1 replica, the four unit drawings of integ1
vcsr csr 0 dc 0 ac 1
xcsr1 csr 0 cap_cmim w=20.35u l=20.35u
xcsr2 csr 0 cap_cmim w=20.35u l=20.35u
xcsr3 csr 0 cap_cmim w=20.35u l=20.35u
xcsr4 csr 0 cap_cmim w=20.35u l=20.35u

* A second trim array, read as the capacitance at its P summing node in phase 2
vtrr trr 0 dc 0.3 ac 1
vtrn trn 0 0.3
xtrimr vdd 0 tlo tlo tlo tlo tlo thi vrefp2 vrefn2 vcmi2 trr trn
+ ph12 ph1b2 ph1e2 ph22 ph2b2 ph2e2 trimdac

* corner temperature for the kT/C terms
btemp tk 0 v=temper+273.15
rtemp tk 0 1meg

.control
set num_threads=1
op
let vcma2 = v(vcm2) - v(vbn2)
alter vcma2 dc = $&vcma2
op
let tkel = v(tk)
set tkel = $&tkel
alter vrp2 ac = 1

* Per-source totals in half-decade bands. Gate leakage at the summing node makes the
* continuous-time noise gain rise below about 1 kHz, which a switched integrator does
* not have, so each band is referred to the input with its own noise gain.
noise v(outpo2,outno2) vrp2 dec 20 10 31.62 1
print all > noise_band1.txt
noise v(outpo2,outno2) vrp2 dec 20 31.62 100 1
print all > noise_band2.txt
noise v(outpo2,outno2) vrp2 dec 20 100 316.2 1
print all > noise_band3.txt
noise v(outpo2,outno2) vrp2 dec 20 316.2 1k 1
print all > noise_band4.txt
noise v(outpo2,outno2) vrp2 dec 20 1k 3.162k 1
print all > noise_band5.txt
noise v(outpo2,outno2) vrp2 dec 20 3.162k 10k 1
print all > noise_band6.txt
noise v(outpo2,outno2) vrp2 dec 20 10k 31.62k 1
print all > noise_band7.txt
noise v(outpo2,outno2) vrp2 dec 20 31.62k 100k 1
print all > noise_band8.txt

* white band of the OTA noise
noise v(outpo2,outno2) vrp2 lin 21 2meg 3meg 1
print all > noise_white.txt

* closed-loop noise gain A/(1+A*beta) of the OTA input, from the Tian probes
alter vrp2 ac = 0
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = 1
alter @vtn2[acphase] = 180
ac dec 20 10 1g
set p_v = $curplot
let vsum = v(sump2) - v(sumn2)
let gain = (v(outpo2) - v(outno2)) / vsum
let beta = -vsum / (v(outp2) - v(outn2))
let ngain = mag(gain / (1 + gain*beta))
let nmid = ngain[60]
meas ac nwhite find ngain at = 2.5meg
set nmid = $&nmid
set nwhite = $&nwhite
let gain2 = ngain^2
let g2b1 = mean(gain2[0,10])
set g2b1 = $&g2b1
let g2b2 = mean(gain2[10,20])
set g2b2 = $&g2b2
let g2b3 = mean(gain2[20,30])
set g2b3 = $&g2b3
let g2b4 = mean(gain2[30,40])
set g2b4 = $&g2b4
let g2b5 = mean(gain2[40,50])
set g2b5 = $&g2b5
let g2b6 = mean(gain2[50,60])
set g2b6 = $&g2b6
let g2b7 = mean(gain2[60,70])
set g2b7 = $&g2b7
let g2b8 = mean(gain2[70,80])
set g2b8 = $&g2b8
let tv = -v(outpo2) / v(outp2)

* loop gain by Middlebrook's method, f_cl at its unity crossing
alter @vtp2[acmag] = 0
alter @vtn2[acmag] = 0
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
alter @itn2[acphase] = 180
ac dec 20 10 1g
let ti = (1 + i(vtp2)) / (-i(vtp2))
let tv = {$p_v}.tv
let loop = mag((tv*ti - 1) / (tv + ti + 2))
meas ac fcl when loop = 1 fall = 1
let fcl_mhz = fcl / 1e6
set fcl_mhz = $&fcl_mhz

* Cs1 and the trim array at this corner
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
ac lin 1 1meg 1meg
let cs1 = mag(i(vcsr)) / (2*pi*1e6)
let ctrim = mag(i(vtrr)) / (2*pi*1e6)
let cs1_pf = cs1 * 1e12
let ctrim_pf = ctrim * 1e12
let temp_k = $tkel
echo note: estimate from .noise and kT/C, ngspice has no periodic noise analysis
echo noise_gain = $nmid
echo bands = 8
echo band1_gain2 = $g2b1
echo band2_gain2 = $g2b2
echo band3_gain2 = $g2b3
echo band4_gain2 = $g2b4
echo band5_gain2 = $g2b5
echo band6_gain2 = $g2b6
echo band7_gain2 = $g2b7
echo band8_gain2 = $g2b8
echo white_noise_gain = $nwhite
echo white_band_hz = 1e6
echo fcl_mhz = $fcl_mhz
echo cs1_pf = $&cs1_pf
echo ctrim_pf = $&ctrim_pf
echo temp_k = $&temp_k
quit
.endc
.end
