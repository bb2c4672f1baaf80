ota1 loop gain, differential and common mode, both phases
.option warn=1
vdd vdd 0 {vdd}

* phase 1 configuration
ib1 vdd ibias1 dc 10u
vrp1 refp1 0 {vcm+vref/2}
vrn1 refn1 0 {vcm-vref/2}
rrp1 refp1 vrefp1 50
rrn1 refn1 vrefn1 50
cref1 vrefp1 vrefn1 10n
xbias1 vdd 0 ibias1 vrefp1 vrefn1 vcm1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 bias
vph11 ph11 0 {vdd}
vph1b1 ph1b1 0 0
vph1e1 ph1e1 0 {vdd}
vph21 ph21 0 0
vph2b1 ph2b1 0 {vdd}
vph2e1 ph2e1 0 0
vyp1 yp1 0 0
vypb1 ypb1 0 {vdd}
vyn1 yn1 0 0
vynb1 ynb1 0 {vdd}
vgd1 gd1 0 0
xdut1 vdd 0 bp1 bn1 vrefp1 vrefn1 vcm1 vcmi1 vbp1 vbpc1 vbnc1 vbn1 sump1 sumn1 v2p1 v2n1
+ outpo1 outno1 outp1 outn1 ph11 ph1b1 ph1e1 ph21 ph2b1 ph2e1 yp1 ypb1 yn1 ynb1 gd1
+ bgpo1 bgno1 bgp1 bgn1 integ1
vv21 v21 0 {vcm}
rv2p1 v21 v2p1 100
rv2n1 v21 v2n1 100
* input through the 1 kohm source and the closed bootstrapped switch
vin1 in1 0 {vcm}
rinp1 in1 bp1 1.2k
rinn1 in1 bn1 1.2k
* next stage: Cs2 sampling v1 through its own switches, drawn as in integ2
xcs2p1 cs2tp1 cs2bp1 cap_cmim w=18.2u l=18.2u
xcs2n1 cs2tn1 cs2bn1 cap_cmim w=18.2u l=18.2u
xs2ipn1 cs2bp1 ph11 outp1 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2ipp1 cs2bp1 ph1b1 outp1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2inn1 cs2bn1 ph11 outn1 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2inp1 cs2bn1 ph1b1 outn1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cpn1 cs2bp1 ph21 vcm1 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cpp1 cs2bp1 ph2b1 vcm1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cnn1 cs2bn1 ph21 vcm1 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cnp1 cs2bn1 ph2b1 vcm1 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2rtp1 cs2tp1 ph1e1 vcmi1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2rtn1 cs2tn1 ph1e1 vcmi1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2stp1 cs2tp1 ph2e1 vcmi1 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2stn1 cs2tn1 ph2e1 vcmi1 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wiring
xwp1 outp1 0 cap_cmim w=4.4u l=4.4u
xwn1 outn1 0 cap_cmim w=4.4u l=4.4u
* Tian probes
vtp1 outp1 outpo1 dc 0 ac 0
vtn1 outn1 outno1 dc 0 ac 0
itp1 0 outpo1 dc 0 ac 0
itn1 0 outno1 dc 0 ac 0
vbp1 bgp1 bgpo1 dc 0 ac 0
vbn1 bgn1 bgno1 dc 0 ac 0
ibp1 0 bgpo1 dc 0 ac 0
ibn1 0 bgno1 dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp1 sump1 vcmi1 1e12
lsn1 sumn1 vcmi1 1e12
lop1 outp1 cma1 1e12
lon1 outn1 cma1 1e12
vcma1 cma1 cmb1 0.2
lcm1 cmb1 xdut1.cmctl 1e12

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
+ bgpo2 bgno2 bgp2 bgn2 integ1
vv22 v22 0 {vcm}
rv2p2 v22 v2p2 100
rv2n2 v22 v2n2 100
* trim array top plates on the summing nodes
xtrp2 sump2 vcm2 cap_cmim w=11.5u l=11.5u
xtrn2 sumn2 vcm2 cap_cmim w=11.5u l=11.5u
* next stage: Cs2 on vcm, its phase 1 switch open on v1
xcs2p2 cs2tp2 cs2bp2 cap_cmim w=18.2u l=18.2u
xcs2n2 cs2tn2 cs2bn2 cap_cmim w=18.2u l=18.2u
xs2ipn2 cs2bp2 ph12 outp2 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2ipp2 cs2bp2 ph1b2 outp2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2inn2 cs2bn2 ph12 outn2 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2inp2 cs2bn2 ph1b2 outn2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cpn2 cs2bp2 ph22 vcm2 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cpp2 cs2bp2 ph2b2 vcm2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cnn2 cs2bn2 ph22 vcm2 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cnp2 cs2bn2 ph2b2 vcm2 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2rtp2 cs2tp2 ph1e2 vcmi2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2rtn2 cs2tn2 ph1e2 vcmi2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2stp2 cs2tp2 ph2e2 vcmi2 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2stn2 cs2tn2 ph2e2 vcmi2 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wiring
xwp2 outp2 0 cap_cmim w=4.4u l=4.4u
xwn2 outn2 0 cap_cmim w=4.4u l=4.4u
* Tian probes
vtp2 outp2 outpo2 dc 0 ac 0
vtn2 outn2 outno2 dc 0 ac 0
itp2 0 outpo2 dc 0 ac 0
itn2 0 outno2 dc 0 ac 0
vbp2 bgp2 bgpo2 dc 0 ac 0
vbn2 bgn2 bgno2 dc 0 ac 0
ibp2 0 bgpo2 dc 0 ac 0
ibn2 0 bgno2 dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp2 sump2 vcmi2 1e12
lsn2 sumn2 vcmi2 1e12
lop2 outp2 cma2 1e12
lon2 outn2 cma2 1e12
vcma2 cma2 cmb2 0.2
lcm2 cmb2 xdut2.cmctl 1e12

* phase 2 configuration held at the -3 dBFS peak of v1, 0.2 V per side from vcm
ib3 vdd ibias3 dc 10u
vrp3 refp3 0 {vcm+vref/2}
vrn3 refn3 0 {vcm-vref/2}
rrp3 refp3 vrefp3 50
rrn3 refn3 vrefn3 50
cref3 vrefp3 vrefn3 10n
xbias3 vdd 0 ibias3 vrefp3 vrefn3 vcm3 vcmi3 vbp3 vbpc3 vbnc3 vbn3 bias
vph13 ph13 0 0
vph1b3 ph1b3 0 {vdd}
vph1e3 ph1e3 0 0
vph23 ph23 0 {vdd}
vph2b3 ph2b3 0 0
vph2e3 ph2e3 0 {vdd}
vyp3 yp3 0 {vdd}
vypb3 ypb3 0 0
vyn3 yn3 0 0
vynb3 ynb3 0 {vdd}
vgd3 gd3 0 {vdd}
xdut3 vdd 0 bp3 bn3 vrefp3 vrefn3 vcm3 vcmi3 vbp3 vbpc3 vbnc3 vbn3 sump3 sumn3 v2p3 v2n3
+ outpo3 outno3 outp3 outn3 ph13 ph1b3 ph1e3 ph23 ph2b3 ph2e3 yp3 ypb3 yn3 ynb3 gd3
+ bgpo3 bgno3 bgp3 bgn3 integ1
vv23 v23 0 {vcm}
rv2p3 v23 v2p3 100
rv2n3 v23 v2n3 100
* trim array top plates on the summing nodes
xtrp3 sump3 vcm3 cap_cmim w=11.5u l=11.5u
xtrn3 sumn3 vcm3 cap_cmim w=11.5u l=11.5u
* next stage: Cs3 on vcm, its phase 1 switch open on v1
xcs2p3 cs2tp3 cs2bp3 cap_cmim w=18.2u l=18.2u
xcs2n3 cs2tn3 cs2bn3 cap_cmim w=18.2u l=18.2u
xs2ipn3 cs2bp3 ph13 outp3 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2ipp3 cs2bp3 ph1b3 outp3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2inn3 cs2bn3 ph13 outn3 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2inp3 cs2bn3 ph1b3 outn3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cpn3 cs2bp3 ph23 vcm3 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cpp3 cs2bp3 ph2b3 vcm3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2cnn3 cs2bn3 ph23 vcm3 0 sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xs2cnp3 cs2bn3 ph2b3 vcm3 vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xs2rtp3 cs2tp3 ph1e3 vcmi3 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2rtn3 cs2tn3 ph1e3 vcmi3 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2stp3 cs2tp3 ph2e3 vcmi3 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs2stn3 cs2tn3 ph2e3 vcmi3 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wiring
xwp3 outp3 0 cap_cmim w=4.4u l=4.4u
xwn3 outn3 0 cap_cmim w=4.4u l=4.4u
* Tian probes
vtp3 outp3 outpo3 dc 0 ac 0
vtn3 outn3 outno3 dc 0 ac 0
itp3 0 outpo3 dc 0 ac 0
itn3 0 outno3 dc 0 ac 0
vbp3 bgp3 bgpo3 dc 0 ac 0
vbn3 bgn3 bgno3 dc 0 ac 0
ibp3 0 bgpo3 dc 0 ac 0
ibn3 0 bgno3 dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp3 sump3 vcmi3 1e12
lsn3 sumn3 vcmi3 1e12
lop3 outp3 cmp3 1e12
vpk3 cmp3 cma3 0.2
lon3 outn3 cmn3 1e12
vnk3 cmn3 cma3 -0.2
vcma3 cma3 cmb3 0.2
lcm3 cmb3 xdut3.cmctl 1e12

.control
set num_threads=1
op
let vcma1 = v(vcm1) - v(vbn1)
let vcma2 = v(vcm2) - v(vbn2)
let vcma3 = v(vcm3) - v(vbn3)
alter vcma1 dc = $&vcma1
alter vcma2 dc = $&vcma2
alter vcma3 dc = $&vcma3
op
echo out_cm1_v = $&v(outp1)
echo out_cm2_v = $&v(outp2)
let sum_cm = v(sump2)
echo sum_cm_v = $&sum_cm
echo vcm_v = $&v(vcm2)
echo vcmi_v = $&v(vcmi2)
echo fold_v = $&v(xdut2.foldp)
echo top_v = $&v(xdut2.topp)
echo tail_v = $&v(xdut2.tail)
echo cmctl_v = $&v(xdut2.cmctl)
echo vbn_v = $&v(vbn2)
* each of the three copies is a bias cell and an integrator
let idd_ma = -i(vdd)*1000/3
echo idd_bias_integ1_ma = $&idd_ma
alter @vtp1[acmag] = 1
alter @vtn1[acmag] = 1
alter @vtn1[acphase] = 180
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0
alter @itn1[acphase] = 180
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = 1
alter @vtn2[acphase] = 180
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
alter @itn2[acphase] = 180
alter @vtp3[acmag] = 1
alter @vtn3[acmag] = 1
alter @vtn3[acphase] = 180
ac dec 40 10 10g
set p_dmv = $curplot
let dmv_x1 = v(outpo1)
let dmv_y1 = v(outp1)
let dmv_i1 = i(vtp1)
let dmv_x2 = v(outpo2)
let dmv_y2 = v(outp2)
let dmv_i2 = i(vtp2)
let gain2 = (v(outpo2) - v(outno2)) / (v(sump2) - v(sumn2))
let gain1 = (v(outpo1) - v(outno1)) / (v(sump1) - v(sumn1))
let g2db = db(gain2)
let g1db = db(gain1)
let g2 = g2db[0]
let g1 = g1db[0]
let gain3 = (v(outpo3) - v(outno3)) / (v(sump3) - v(sumn3))
let g3db = db(gain3)
let g3 = g3db[0]
echo dc_gain_db = $&g2
echo dc_gain_ph1_db = $&g1
echo dc_gain_peak_db = $&g3
alter @vtp3[acmag] = 0
alter @vtn3[acmag] = 0
alter @vtp1[acmag] = 0
alter @vtn1[acmag] = 0
alter @vtn1[acphase] = 180
alter @itp1[acmag] = 1
alter @itn1[acmag] = 1
alter @itn1[acphase] = 180
alter @vtp2[acmag] = 0
alter @vtn2[acmag] = 0
alter @vtn2[acphase] = 180
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
alter @itn2[acphase] = 180
ac dec 40 10 10g
set p_dmi = $curplot
let dmi_x1 = v(outpo1)
let dmi_y1 = v(outp1)
let dmi_i1 = i(vtp1)
let dmi_x2 = v(outpo2)
let dmi_y2 = v(outp2)
let dmi_i2 = i(vtp2)
alter @vtp1[acmag] = 1
alter @vtn1[acmag] = 1
alter @vtn1[acphase] = 0
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0
alter @itn1[acphase] = 0
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = 1
alter @vtn2[acphase] = 0
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
alter @itn2[acphase] = 0
ac dec 40 10 10g
set p_cmv = $curplot
let cmv_x1 = v(outpo1)
let cmv_y1 = v(outp1)
let cmv_i1 = i(vtp1)
let cmv_x2 = v(outpo2)
let cmv_y2 = v(outp2)
let cmv_i2 = i(vtp2)
alter @vtp1[acmag] = 0
alter @vtn1[acmag] = 0
alter @vtn1[acphase] = 0
alter @itp1[acmag] = 1
alter @itn1[acmag] = 1
alter @itn1[acphase] = 0
alter @vtp2[acmag] = 0
alter @vtn2[acmag] = 0
alter @vtn2[acphase] = 0
alter @itp2[acmag] = 1
alter @itn2[acmag] = 1
alter @itn2[acphase] = 0
ac dec 40 10 10g
set p_cmi = $curplot
let cmi_x1 = v(outpo1)
let cmi_y1 = v(outp1)
let cmi_i1 = i(vtp1)
let cmi_x2 = v(outpo2)
let cmi_y2 = v(outp2)
let cmi_i2 = i(vtp2)
* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2)
let tv = -{$p_dmv}.dmv_x1 / {$p_dmv}.dmv_y1
let ti = (1 + {$p_dmi}.dmi_i1) / (-{$p_dmi}.dmi_i1)
let tdm1 = (tv*ti - 1) / (tv + ti + 2)
let magdm1 = mag(tdm1)
let phdm1 = 180/pi*cph(tdm1)
meas ac ugf_dm1 when magdm1=1 fall=1
meas ac phu_dm1 find phdm1 at=ugf_dm1
let pm_dm1 = 180 + phu_dm1
let lf_dm1 = db(magdm1)[0]
let tv = -{$p_dmv}.dmv_x2 / {$p_dmv}.dmv_y2
let ti = (1 + {$p_dmi}.dmi_i2) / (-{$p_dmi}.dmi_i2)
let tdm2 = (tv*ti - 1) / (tv + ti + 2)
let magdm2 = mag(tdm2)
let phdm2 = 180/pi*cph(tdm2)
meas ac ugf_dm2 when magdm2=1 fall=1
meas ac phu_dm2 find phdm2 at=ugf_dm2
let pm_dm2 = 180 + phu_dm2
let lf_dm2 = db(magdm2)[0]
let tv = -{$p_cmv}.cmv_x1 / {$p_cmv}.cmv_y1
let ti = (1 + {$p_cmi}.cmi_i1) / (-{$p_cmi}.cmi_i1)
let tcm1 = (tv*ti - 1) / (tv + ti + 2)
let magcm1 = mag(tcm1)
let phcm1 = 180/pi*cph(tcm1)
meas ac ugf_cm1 when magcm1=1 fall=1
meas ac phu_cm1 find phcm1 at=ugf_cm1
let pm_cm1 = 180 + phu_cm1
let lf_cm1 = db(magcm1)[0]
let tv = -{$p_cmv}.cmv_x2 / {$p_cmv}.cmv_y2
let ti = (1 + {$p_cmi}.cmi_i2) / (-{$p_cmi}.cmi_i2)
let tcm2 = (tv*ti - 1) / (tv + ti + 2)
let magcm2 = mag(tcm2)
let phcm2 = 180/pi*cph(tcm2)
meas ac ugf_cm2 when magcm2=1 fall=1
meas ac phu_cm2 find phcm2 at=ugf_cm2
let pm_cm2 = 180 + phu_cm2
let lf_cm2 = db(magcm2)[0]
let pm_deg = min(pm_dm1, pm_dm2)
let cm_pm_deg = min(pm_cm1, pm_cm2)
echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo pm_ph1_deg = $&pm_dm1
echo pm_ph2_deg = $&pm_dm2
echo cm_pm_ph1_deg = $&pm_cm1
echo cm_pm_ph2_deg = $&pm_cm2
let u1 = ugf_dm1/1e6
let u2 = ugf_dm2/1e6
let u3 = ugf_cm1/1e6
let u4 = ugf_cm2/1e6
echo ugf_ph1_mhz = $&u1
echo ugf_ph2_mhz = $&u2
echo cm_ugf_ph1_mhz = $&u3
echo cm_ugf_ph2_mhz = $&u4
echo loop_gain_ph1_db = $&lf_dm1
echo loop_gain_ph2_db = $&lf_dm2

* loop gain table for scripts/plot_ota1.py
let dm1_db = db(magdm1)
let dm2_db = db(magdm2)
let cm1_db = db(magcm1)
let cm2_db = db(magcm2)
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.dat dm1_db phdm1 dm2_db phdm2 cm1_db phcm1 cm2_db phcm2

* Each booster loop is broken alone, with the other booster and the main loops closed
* as they run. The P side of every copy is broken at once, then the N side. The
* smallest margin counts the copy held at the peak too. Their loop gain is read at
* 10 kHz, above the fall that the hot corners show below about 1 kHz.
alter @itp1[acmag] = 0
alter @itn1[acmag] = 0
alter @itp2[acmag] = 0
alter @itn2[acmag] = 0
foreach k 1 2 3
  alter @vbp{$k}[acmag] = 1
end
ac dec 40 10 10g
set p_bpv = $curplot
let bpv_x1 = v(bgpo1)
let bpv_y1 = v(bgp1)
let bpv_x2 = v(bgpo2)
let bpv_y2 = v(bgp2)
let bpv_x3 = v(bgpo3)
let bpv_y3 = v(bgp3)
foreach k 1 2 3
  alter @vbp{$k}[acmag] = 0
  alter @ibp{$k}[acmag] = 1
end
ac dec 40 10 10g
set p_bpi = $curplot
let bpi_i1 = i(vbp1)
let bpi_i2 = i(vbp2)
let bpi_i3 = i(vbp3)
foreach k 1 2 3
  alter @ibp{$k}[acmag] = 0
end
foreach k 1 2 3
  alter @vbn{$k}[acmag] = 1
end
ac dec 40 10 10g
set p_bnv = $curplot
let bnv_x1 = v(bgno1)
let bnv_y1 = v(bgn1)
let bnv_x2 = v(bgno2)
let bnv_y2 = v(bgn2)
let bnv_x3 = v(bgno3)
let bnv_y3 = v(bgn3)
foreach k 1 2 3
  alter @vbn{$k}[acmag] = 0
  alter @ibn{$k}[acmag] = 1
end
ac dec 40 10 10g
set p_bni = $curplot
let bni_i1 = i(vbn1)
let bni_i2 = i(vbn2)
let bni_i3 = i(vbn3)
foreach k 1 2 3
  alter @ibn{$k}[acmag] = 0
end
let tv = -{$p_bpv}.bpv_x1 / {$p_bpv}.bpv_y1
let ti = (1 + {$p_bpi}.bpi_i1) / (-{$p_bpi}.bpi_i1)
let tbp1 = (tv*ti - 1) / (tv + ti + 2)
let magbp1 = mag(tbp1)
let phbp1 = 180/pi*cph(tbp1)
meas ac ugf_bp1 when magbp1=1 fall=1
meas ac phu_bp1 find phbp1 at=ugf_bp1
let pm_bp1 = 180 + phu_bp1
let dbbp1 = db(magbp1)
meas ac lf_bp1 find dbbp1 at=10e3
let tv = -{$p_bnv}.bnv_x1 / {$p_bnv}.bnv_y1
let ti = (1 + {$p_bni}.bni_i1) / (-{$p_bni}.bni_i1)
let tbn1 = (tv*ti - 1) / (tv + ti + 2)
let magbn1 = mag(tbn1)
let phbn1 = 180/pi*cph(tbn1)
meas ac ugf_bn1 when magbn1=1 fall=1
meas ac phu_bn1 find phbn1 at=ugf_bn1
let pm_bn1 = 180 + phu_bn1
let dbbn1 = db(magbn1)
meas ac lf_bn1 find dbbn1 at=10e3
let tv = -{$p_bpv}.bpv_x2 / {$p_bpv}.bpv_y2
let ti = (1 + {$p_bpi}.bpi_i2) / (-{$p_bpi}.bpi_i2)
let tbp2 = (tv*ti - 1) / (tv + ti + 2)
let magbp2 = mag(tbp2)
let phbp2 = 180/pi*cph(tbp2)
meas ac ugf_bp2 when magbp2=1 fall=1
meas ac phu_bp2 find phbp2 at=ugf_bp2
let pm_bp2 = 180 + phu_bp2
let dbbp2 = db(magbp2)
meas ac lf_bp2 find dbbp2 at=10e3
let tv = -{$p_bnv}.bnv_x2 / {$p_bnv}.bnv_y2
let ti = (1 + {$p_bni}.bni_i2) / (-{$p_bni}.bni_i2)
let tbn2 = (tv*ti - 1) / (tv + ti + 2)
let magbn2 = mag(tbn2)
let phbn2 = 180/pi*cph(tbn2)
meas ac ugf_bn2 when magbn2=1 fall=1
meas ac phu_bn2 find phbn2 at=ugf_bn2
let pm_bn2 = 180 + phu_bn2
let dbbn2 = db(magbn2)
meas ac lf_bn2 find dbbn2 at=10e3
let tv = -{$p_bpv}.bpv_x3 / {$p_bpv}.bpv_y3
let ti = (1 + {$p_bpi}.bpi_i3) / (-{$p_bpi}.bpi_i3)
let tbp3 = (tv*ti - 1) / (tv + ti + 2)
let magbp3 = mag(tbp3)
let phbp3 = 180/pi*cph(tbp3)
meas ac ugf_bp3 when magbp3=1 fall=1
meas ac phu_bp3 find phbp3 at=ugf_bp3
let pm_bp3 = 180 + phu_bp3
let dbbp3 = db(magbp3)
meas ac lf_bp3 find dbbp3 at=10e3
let tv = -{$p_bnv}.bnv_x3 / {$p_bnv}.bnv_y3
let ti = (1 + {$p_bni}.bni_i3) / (-{$p_bni}.bni_i3)
let tbn3 = (tv*ti - 1) / (tv + ti + 2)
let magbn3 = mag(tbn3)
let phbn3 = 180/pi*cph(tbn3)
meas ac ugf_bn3 when magbn3=1 fall=1
meas ac phu_bn3 find phbn3 at=ugf_bn3
let pm_bn3 = 180 + phu_bn3
let dbbn3 = db(magbn3)
meas ac lf_bn3 find dbbn3 at=10e3
let boost_pm_ph1_deg = min(pm_bp1, pm_bn1)
let boost_pm_ph2_deg = min(pm_bp2, pm_bn2)
let boost_pm_peak_deg = min(pm_bp3, pm_bn3)
let boost_pm_deg = min(boost_pm_ph1_deg, min(boost_pm_ph2_deg, boost_pm_peak_deg))
let boost_ugf_mhz = ugf_bp1/1e6
if pm_bn1 eq boost_pm_deg
  let boost_ugf_mhz = ugf_bn1/1e6
end
if pm_bp2 eq boost_pm_deg
  let boost_ugf_mhz = ugf_bp2/1e6
end
if pm_bn2 eq boost_pm_deg
  let boost_ugf_mhz = ugf_bn2/1e6
end
if pm_bp3 eq boost_pm_deg
  let boost_ugf_mhz = ugf_bp3/1e6
end
if pm_bn3 eq boost_pm_deg
  let boost_ugf_mhz = ugf_bn3/1e6
end
let boost_loop_gain_db = min(min(min(lf_bp1, lf_bn1), min(lf_bp2, lf_bn2)), min(lf_bp3, lf_bn3))
echo boost_pm_deg = $&boost_pm_deg
echo boost_ugf_mhz = $&boost_ugf_mhz
echo boost_pm_ph1_deg = $&boost_pm_ph1_deg
echo boost_pm_ph2_deg = $&boost_pm_ph2_deg
echo boost_pm_peak_deg = $&boost_pm_peak_deg
echo boost_loop_gain_db = $&boost_loop_gain_db
.endc
.end
