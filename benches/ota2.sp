ota2 loop gain, differential and common mode, both phases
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
xdut1 vdd 0 inp1 inn1 vrefp1 vrefn1 vcm1 vcmi1 vbp1 vbpc1 vbnc1 vbn1
+ outpo1 outno1 outp1 outn1 ph11 ph1b1 ph1e1 ph21 ph2b1 ph2e1 yp1 ypb1 yn1 ynb1 integ2
* v1 from the first integrator output
vin1 in1 0 {vcm}
rinp1 in1 inp1 500
rinn1 in1 inn1 500
* resonator Cg sampling v2, comparator input
xldp1 vcmi1 outp1 cap_cmim w=2.75u l=2.75u
xldn1 vcmi1 outn1 cap_cmim w=2.75u l=2.75u
xwp1 outp1 0 cap_cmim w=3.2u l=3.2u
xwn1 outn1 0 cap_cmim w=3.2u l=3.2u
* Tian probes
vtp1 outp1 outpo1 dc 0 ac 0
vtn1 outn1 outno1 dc 0 ac 0
itp1 0 outpo1 dc 0 ac 0
itn1 0 outno1 dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp1 xdut1.sump vcmi1 1e12
lsn1 xdut1.sumn vcmi1 1e12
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
xdut2 vdd 0 inp2 inn2 vrefp2 vrefn2 vcm2 vcmi2 vbp2 vbpc2 vbnc2 vbn2
+ outpo2 outno2 outp2 outn2 ph12 ph1b2 ph1e2 ph22 ph2b2 ph2e2 yp2 ypb2 yn2 ynb2 integ2
* v1 from the first integrator output
vin2 in2 0 {vcm}
rinp2 in2 inp2 500
rinn2 in2 inn2 500
xwp2 outp2 0 cap_cmim w=3.2u l=3.2u
xwn2 outn2 0 cap_cmim w=3.2u l=3.2u
* Tian probes
vtp2 outp2 outpo2 dc 0 ac 0
vtn2 outn2 outno2 dc 0 ac 0
itp2 0 outpo2 dc 0 ac 0
itn2 0 outno2 dc 0 ac 0
* Operating point only: the summing nodes and the CMFB gate node hold charge, so
* large inductors pin them to their settled values at DC and are open in the ac runs.
lsp2 xdut2.sump vcmi2 1e12
lsn2 xdut2.sumn vcmi2 1e12
lop2 outp2 cma2 1e12
lon2 outn2 cma2 1e12
vcma2 cma2 cmb2 0.2
lcm2 cmb2 xdut2.cmctl 1e12

.control
set num_threads=1
op
let vcma1 = v(vcm1) - v(vbn1)
let vcma2 = v(vcm2) - v(vbn2)
alter vcma1 dc = $&vcma1
alter vcma2 dc = $&vcma2
op
echo out_cm1_v = $&v(outp1)
echo out_cm2_v = $&v(outp2)
let sum_cm = v(xdut2.sump)
echo sum_cm_v = $&sum_cm
echo vcm_v = $&v(vcm2)
echo vcmi_v = $&v(vcmi2)
echo fold_v = $&v(xdut2.foldp)
echo top_v = $&v(xdut2.topp)
echo tail_v = $&v(xdut2.tail)
echo cmctl_v = $&v(xdut2.cmctl)
echo vbn_v = $&v(vbn2)
let idd_ma = -i(vdd)*1000/2
echo idd_half_ma = $&idd_ma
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
ac dec 40 10 10g
set p_dmv = $curplot
let dmv_x1 = v(outpo1)
let dmv_y1 = v(outp1)
let dmv_i1 = i(vtp1)
let dmv_x2 = v(outpo2)
let dmv_y2 = v(outp2)
let dmv_i2 = i(vtp2)
let gain2 = (v(outpo2) - v(outno2)) / (v(xdut2.sump) - v(xdut2.sumn))
let gain1 = (v(outpo1) - v(outno1)) / (v(xdut1.sump) - v(xdut1.sumn))
let g2db = db(gain2)
let g1db = db(gain1)
let g2 = g2db[0]
let g1 = g1db[0]
echo dc_gain_db = $&g2
echo dc_gain_ph1_db = $&g1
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
.endc
.end
