* switches: on-resistance of the mid-rail switches against their tracking windows
.option warn=1

* Test source. The current enters the capacitor side and returns through the
* signal terminal, so it never loads the bias block: v(c) - v(s) is the drop
* across the closed switch. A capacitor plate is open at DC, and in the ac runs
* imag(i/v) gives the capacitance that the switch charges.
.subckt swtest sig cap ctl i=0.1u
vs sig s 0
g s c ctl 0 {i}
vc c cap 0
.ends swtest

* supply, references and bias block
vdd vdd 0 {vdd}
vrp vrefp 0 {vcm+vref/2}
vrn vrefn 0 {vcm-vref/2}
ib vdd ibias dc 10u
xbias vdd 0 ibias vrefp vrefn vcm vcmi vbp vbpc vbnc vbn bias

* Starting guesses for the bias block. Without them the DC sweeps at ff_hot
* converged with the kit's rppd model beyond its voltage range and vcm far off
* its divider, so the sweeps below also check the bias nodes.
.nodeset v(vcm)={vcm} v(vcmi)=0.3 v(vbn)=0.35 v(vbp)={vdd-0.45}

* signal swing, the P side up and the N side down
vsw swp 0 dc 0
esw swn 0 swp 0 -1
ev1p v1p swp vcm 0 1
ev1n v1n swn vcm 0 1
ev2p v2p swp vcm 0 1
ev2n v2n swn vcm 0 1

* summing nodes on vcmi
esump sump 0 vcmi 0 1
esumn sumn 0 vcmi 0 1

* test current scale and ac drive, one pair per group of plates
vc1p c1p 0 dc 1
vc1n c1n 0 dc 1
vc2p c2p 0 dc 1
vc2n c2n 0 dc 1
vc3p c3p 0 dc 1
vc3n c3n 0 dc 1

* trim code 32: bit 5 on line A, the others on line B
vtrim t5 0 {vdd}

* copy a, phase 1 held
vph1_a ph1_a 0 {vdd}
vph1b_a ph1b_a 0 0
vph1e_a ph1e_a 0 {vdd}
vph2_a ph2_a 0 0
vph2b_a ph2b_a 0 {vdd}
vph2e_a ph2e_a 0 0
vyp_a yp_a 0 0
vypb_a ypb_a 0 {vdd}
vyn_a yn_a 0 0
vynb_a ynb_a 0 {vdd}
vgd_a gd_a 0 0
ebp_a bp_a 0 vcm 0 1
ebn_a bn_a 0 vcm 0 1
xi1a vdd 0 bp_a bn_a vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1_a ph1b_a ph1e_a ph2_a ph2b_a ph2e_a yp_a ypb_a yn_a ynb_a gd_a bgp_a bgn_a bgp_a bgn_a integ1
xi2a vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1_a ph1b_a ph1e_a ph2_a ph2b_a ph2e_a yp_a ypb_a yn_a ynb_a integ2
xtra vdd 0 0 0 0 0 0 t5 vrefp vrefn vcmi sump sumn
+ ph1_a ph1b_a ph1e_a ph2_a ph2b_a ph2e_a trimdac
* The CMFB gates and integ2's summing nodes have no DC path of their own, so
* they are held on VBN and vcmi, where the running loops put them.
ecm1a xi1a.cmctl 0 vbn 0 1
ecm2a xi2a.cmctl 0 vbn 0 1
esp2a xi2a.sump 0 vcmi 0 1
esn2a xi2a.sumn 0 vcmi 0 1

* copy b, phase 2 held with YP
vph1_b ph1_b 0 0
vph1b_b ph1b_b 0 {vdd}
vph1e_b ph1e_b 0 0
vph2_b ph2_b 0 {vdd}
vph2b_b ph2b_b 0 0
vph2e_b ph2e_b 0 {vdd}
vyp_b yp_b 0 {vdd}
vypb_b ypb_b 0 0
vyn_b yn_b 0 0
vynb_b ynb_b 0 {vdd}
vgd_b gd_b 0 {vdd}
* the bootstrapped switches are open here and load the Cs1 bottom plates
vin inmid 0 {vcm}
xswp_b vdd 0 inmid bp_b ph1_b ph1b_b bootswitch
xswn_b vdd 0 inmid bn_b ph1_b ph1b_b bootswitch
xi1b vdd 0 bp_b bn_b vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1_b ph1b_b ph1e_b ph2_b ph2b_b ph2e_b yp_b ypb_b yn_b ynb_b gd_b bgp_b bgn_b bgp_b bgn_b integ1
xi2b vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1_b ph1b_b ph1e_b ph2_b ph2b_b ph2e_b yp_b ypb_b yn_b ynb_b integ2
xtrb vdd 0 0 0 0 0 0 t5 vrefp vrefn vcmi sump sumn
+ ph1_b ph1b_b ph1e_b ph2_b ph2b_b ph2e_b trimdac
ecm1b xi1b.cmctl 0 vbn 0 1
ecm2b xi2b.cmctl 0 vbn 0 1
esp2b xi2b.sump 0 vcmi 0 1
esn2b xi2b.sumn 0 vcmi 0 1
xw_bp_b bp_b 0 cparasitic c=5f
xw_bn_b bn_b 0 cparasitic c=5f

* copy c, phase 2 held with YN, for the other reference gates
vph1_c ph1_c 0 0
vph1b_c ph1b_c 0 {vdd}
vph1e_c ph1e_c 0 0
vph2_c ph2_c 0 {vdd}
vph2b_c ph2b_c 0 0
vph2e_c ph2e_c 0 {vdd}
vyp_c yp_c 0 0
vypb_c ypb_c 0 {vdd}
vyn_c yn_c 0 {vdd}
vynb_c ynb_c 0 0
vgd_c gd_c 0 {vdd}
xswp_c vdd 0 inmid bp_c ph1_c ph1b_c bootswitch
xswn_c vdd 0 inmid bn_c ph1_c ph1b_c bootswitch
xi1c vdd 0 bp_c bn_c vrefp vrefn vcm vcmi vbp vbpc vbnc vbn sump sumn v2p v2n v1p v1n v1p v1n
+ ph1_c ph1b_c ph1e_c ph2_c ph2b_c ph2e_c yp_c ypb_c yn_c ynb_c gd_c bgp_c bgn_c bgp_c bgn_c integ1
xi2c vdd 0 v1p v1n vrefp vrefn vcm vcmi vbp vbpc vbnc vbn v2p v2n v2p v2n
+ ph1_c ph1b_c ph1e_c ph2_c ph2b_c ph2e_c yp_c ypb_c yn_c ynb_c integ2
ecm1c xi1c.cmctl 0 vbn 0 1
ecm2c xi2c.cmctl 0 vbn 0 1
esp2c xi2c.sump 0 vcmi 0 1
esn2c xi2c.sumn 0 vcmi 0 1
xw_bp_c bp_c 0 cparasitic c=5f
xw_bn_c bn_c 0 cparasitic c=5f

* clock generator for the phase windows, loaded as in the modulator
vddg vddg 0 PWL(0 0 5n {vdd})
vres res_en 0 PWL(0 0 5n {vdd})
vclk clk_s 0 PULSE(0 {vdd} 10n 0.1n 0.1n 38.9625n 78.125n)
rclk clk_s clk 50
vq q 0 PULSE(0 {vdd} 90.125n 0.1n 0.1n 78.025n 156.25n)
bqb qb 0 v = v(vddg) - v(q)
xcg vddg 0 clk q qb res_en ph1_k ph1b_k ph1e_k ph2_k ph2b_k ph2e_k yp_k ypb_k yn_k ynb_k gd_k ck_k
+ clockgen
xw_ph1 ph1_k 0 cparasitic c=30f
xw_ph1b ph1b_k 0 cparasitic c=30f
xw_ph1e ph1e_k 0 cparasitic c=30f
xw_ph2 ph2_k 0 cparasitic c=30f
xw_ph2b ph2b_k 0 cparasitic c=30f
xw_ph2e ph2e_k 0 cparasitic c=30f
xw_yp yp_k 0 cparasitic c=15f
xw_ypb ypb_k 0 cparasitic c=15f
xw_yn yn_k 0 cparasitic c=15f
xw_ynb ynb_k 0 cparasitic c=15f
xw_gd gd_k 0 cparasitic c=10f
xw_ck ck_k 0 cparasitic c=8f

* Gate loads of the switches, set in the control block to the line capacitance
* that the held copies present with their switches on.
cg_ph1 ph1_k 0 1f
cg_ph1b ph1b_k 0 1f
cg_ph1e ph1e_k 0 1f
cg_ph2 ph2_k 0 1f
cg_ph2b ph2b_k 0 1f
cg_ph2e ph2e_k 0 1f
cg_yp yp_k 0 1f
cg_ypb ypb_k 0 1f
cg_yn yn_k 0 1f
cg_ynb ynb_k 0 1f
cg_gd gd_k 0 1f

* Test currents are sized for a few millivolts across each switch at ss_cold.

* phase 1, first plates
xt_i2_cs2_sample_p v1p xi2a.bsp c1p swtest i=0.5u
xt_i2_cs2_sample_n v1n xi2a.bsn c1n swtest i=0.5u
xt_i2_cd2_reset_p vcm xi2a.bdp c1p swtest i=0.5u
xt_i2_cd2_reset_n vcm xi2a.bdn c1n swtest i=0.5u
xt_i2_cm_sample_p v2p xi2a.cmap c1p swtest i=0.1u
xt_i2_cm_sample_n v2n xi2a.cman c1n swtest i=0.1u
xt_i1_cm_sample_p v1p xi1a.cmap c1p swtest i=0.05u
xt_i1_cm_sample_n v1n xi1a.cman c1n swtest i=0.05u
xt_i1_cg_sample_p v2p xi1a.gbp c1p swtest i=0.02u
xt_i1_cg_sample_n v2n xi1a.gbn c1n swtest i=0.02u
xt_trim_line_ph1_p vrefp xtra.la c1p swtest i=1u
xt_trim_line_ph1_n vrefn xtra.lb c1n swtest i=1u

* phase 1, second plates
xt_i2_cs2_top_reset_p vcmi xi2a.tp c2p swtest i=1u
xt_i2_cs2_top_reset_n vcmi xi2a.tn c2n swtest i=1u
xt_i2_cd2_top_reset_p vcmi xi2a.tdp c2p swtest i=1u
xt_i2_cd2_top_reset_n vcmi xi2a.tdn c2n swtest i=1u
xt_i2_cm_ctl_p xi2a.cmctl xi2a.cmbp c2p swtest i=0.2u
xt_i2_cm_ctl_n xi2a.cmctl xi2a.cmbn c2n swtest i=0.2u
xt_i1_cm_ctl_p xi1a.cmctl xi1a.cmbp c2p swtest i=0.2u
xt_i1_cm_ctl_n xi1a.cmctl xi1a.cmbn c2n swtest i=0.2u
xt_i1_cg_top_p vcmi xi1a.gtp c2p swtest i=0.1u
xt_i1_cg_top_n vcmi xi1a.gtn c2n swtest i=0.1u
xt_i1_cs1_top_reset_p vcmi xi1a.tp c2p swtest i=5u
xt_i1_cs1_top_reset_n vcmi xi1a.tn c2n swtest i=5u
xt_trim_select_ph1_p xtra.la xtra.bp5 c2p swtest i=0.05u
xt_trim_select_ph1_n xtra.lb xtra.bn5 c2n swtest i=0.05u

* phase 1, trim top plates
xt_trim_top_reset_p vcmi xtra.topp c3p swtest i=0.5u
xt_trim_top_reset_n vcmi xtra.topn c3n swtest i=0.5u

* phase 2, first plates
xt_i2_cs2_reset_p vcm xi2b.bsp c1p swtest i=0.5u
xt_i2_cs2_reset_n vcm xi2b.bsn c1n swtest i=0.5u
xt_i2_cd2_ref_p vrefp xi2b.bdp c1p swtest i=0.2u
xt_i2_cd2_ref_n vrefn xi2b.bdn c1n swtest i=0.2u
xt_i2_cd2_ref_yn_p vrefn xi2c.bdp c1p swtest i=0.2u
xt_i2_cd2_ref_yn_n vrefp xi2c.bdn c1n swtest i=0.2u
xt_i2_cm_reset_p vcm xi2b.cmap c1p swtest i=0.1u
xt_i2_cm_reset_n vcm xi2b.cman c1n swtest i=0.1u
xt_i1_cm_reset_p vcm xi1b.cmap c1p swtest i=0.05u
xt_i1_cm_reset_n vcm xi1b.cman c1n swtest i=0.05u
xt_i1_cg_reset_p vcm xi1b.gbp c1p swtest i=0.02u
xt_i1_cg_reset_n vcm xi1b.gbn c1n swtest i=0.02u
xt_i1_cs1_ref_p vrefp bp_b c1p swtest i=1u
xt_i1_cs1_ref_n vrefn bn_b c1n swtest i=1u
xt_i1_cs1_ref_yn_p vrefn bp_c c1p swtest i=1u
xt_i1_cs1_ref_yn_n vrefp bn_c c1n swtest i=1u
xt_trim_line_ph2_p vrefn xtrb.la c1p swtest i=1u
xt_trim_line_ph2_n vrefp xtrb.lb c1n swtest i=1u

* phase 2, second plates
xt_i2_cs2_top_sum_p xi2b.sump xi2b.tp c2p swtest i=1u
xt_i2_cs2_top_sum_n xi2b.sumn xi2b.tn c2n swtest i=1u
xt_i2_cd2_top_sum_p xi2b.sump xi2b.tdp c2p swtest i=1u
xt_i2_cd2_top_sum_n xi2b.sumn xi2b.tdn c2n swtest i=1u
xt_i2_cm_bias_p vbn xi2b.cmbp c2p swtest i=0.2u
xt_i2_cm_bias_n vbn xi2b.cmbn c2n swtest i=0.2u
xt_i1_cm_bias_p vbn xi1b.cmbp c2p swtest i=0.2u
xt_i1_cm_bias_n vbn xi1b.cmbn c2n swtest i=0.2u
xt_i1_cg_dump_p sumn xi1b.gtp c2p swtest i=0.1u
xt_i1_cg_dump_n sump xi1b.gtn c2n swtest i=0.1u
xt_i1_cs1_top_sum_p sump xi1b.tp c2p swtest i=3u
xt_i1_cs1_top_sum_n sumn xi1b.tn c2n swtest i=3u
xt_trim_select_ph2_p xtrb.la xtrb.bp5 c2p swtest i=0.05u
xt_trim_select_ph2_n xtrb.lb xtrb.bn5 c2n swtest i=0.05u

* phase 2, trim top plates
xt_trim_top_sum_p sump xtrb.topp c3p swtest i=0.5u
xt_trim_top_sum_n sumn xtrb.topn c3n swtest i=0.5u

.control
set num_threads=1
let f = 1e6
let w = 2*pi*f
set order = ( i2_cs2_sample i2_cs2_reset i2_cs2_top_reset i2_cs2_top_sum )
set order = ( $order i2_cd2_reset i2_cd2_ref i2_cd2_ref_yn i2_cd2_top_reset i2_cd2_top_sum )
set order = ( $order i2_cm_sample i2_cm_reset i2_cm_ctl i2_cm_bias )
set order = ( $order i1_cm_sample i1_cm_reset i1_cm_ctl i1_cm_bias )
set order = ( $order i1_cg_sample i1_cg_reset i1_cg_top i1_cg_dump )
set order = ( $order i1_cs1_ref i1_cs1_ref_yn i1_cs1_top_reset i1_cs1_top_sum )
set order = ( $order trim_line_ph1 trim_line_ph2 trim_select_ph1 trim_select_ph2 trim_top_reset trim_top_sum )

* gate load of each phase line, from its held copy with the switches on
foreach src vph1_a vph1e_a vph2_b vph2e_b vyp_b vgd_b vyn_c
  alter @{$src}[acmag] = 1
end
foreach src vph1b_a vph2b_b vypb_b vynb_c
  alter @{$src}[acmag] = 1
  alter @{$src}[acphase] = 180
end
ac lin 1 $&f $&f
foreach line ph1_a ph1b_a ph1e_a ph2_b ph2b_b ph2e_b yp_b ypb_b gd_b yn_c ynb_c
  let cline = real(imag(-i(v{$line})/v({$line})))/w
  if cline le 0
    echo "error: no gate load read on $line"
    quit 1
  end
  let cl_{$line} = cline
end
alter cg_ph1 = cl_ph1_a
alter cg_ph1b = cl_ph1b_a
alter cg_ph1e = cl_ph1e_a
alter cg_ph2 = cl_ph2_b
alter cg_ph2b = cl_ph2b_b
alter cg_ph2e = cl_ph2e_b
alter cg_yp = cl_yp_b
alter cg_ypb = cl_ypb_b
alter cg_gd = cl_gd_b
alter cg_yn = cl_yn_c
alter cg_ynb = cl_ynb_c
foreach src vph1_a vph1b_a vph1e_a vph2_b vph2b_b vph2e_b vyp_b vypb_b vgd_b vyn_c vynb_c
  alter @{$src}[acmag] = 0
end

* phase windows, with YP selected in the second cycle and YN in the third
save v(vddg) v(ph1_k) v(ph1e_k) v(ph2_k) v(ph2e_k) v(yp_k) v(yn_k) v(gd_k)
tran 0.1n 250n
let vh = vecmax(v(vddg))/2
meas tran ph1_rise when v(ph1_k)=$&vh rise=1 td=85n
meas tran ph1e_rise when v(ph1e_k)=$&vh rise=1 td=85n
meas tran ph1e_fall when v(ph1e_k)=$&vh fall=1 td=85n
meas tran ph1_fall when v(ph1_k)=$&vh fall=1 td=85n
meas tran ph2_rise when v(ph2_k)=$&vh rise=1 td=125n
meas tran ph2e_rise when v(ph2e_k)=$&vh rise=1 td=125n
meas tran ph2e_fall when v(ph2e_k)=$&vh fall=1 td=125n
meas tran ph2_fall when v(ph2_k)=$&vh fall=1 td=125n
meas tran yp_rise when v(yp_k)=$&vh rise=1 td=125n
meas tran gd_rise when v(gd_k)=$&vh rise=1 td=125n
meas tran gd_fall when v(gd_k)=$&vh fall=1 td=125n
meas tran ph2e_rise3 when v(ph2e_k)=$&vh rise=1 td=200n
meas tran ph2e_fall3 when v(ph2e_k)=$&vh fall=1 td=200n
meas tran yn_rise when v(yn_k)=$&vh rise=1 td=200n

* A bottom-plate switch tracks from the later of its own and the top plate's
* rising edge until the top plate opens.
foreach k 1b 1 2b 2 2y 2n 2g
  let win_{$k} = 0
end
compose s1b values ph1_rise ph1e_rise
compose s2b values ph2_rise ph2e_rise
compose s2y values yp_rise ph2e_rise
compose s2n values yn_rise ph2e_rise3
compose s2g values gd_rise ph2_rise
let win_1b = 1e9*(ph1e_fall - vecmax(s1b))
let win_1 = 1e9*(ph1_fall - ph1_rise)
let win_2b = 1e9*(ph2e_fall - vecmax(s2b))
let win_2 = 1e9*(ph2_fall - ph2_rise)
let win_2y = 1e9*(ph2e_fall - vecmax(s2y))
let win_2n = 1e9*(ph2e_fall3 - vecmax(s2n))
let win_2g = 1e9*(gd_fall - vecmax(s2g))
let win_2r = win_2y
if win_2n lt win_2r
  let win_2r = win_2n
end
foreach k 1b 1 2b 2 2y 2n 2r 2g
  let win = win_{$k}
  if win le 10
    echo "error: phase window $k not read"
    quit 1
  end
  set w{$k} = "$&win"
end
setplot const
foreach t i2_cs2_sample i2_cs2_top_reset i2_cd2_reset i2_cd2_top_reset i1_cg_sample i1_cg_top i1_cs1_top_reset trim_line_ph1 trim_select_ph1 trim_top_reset
  let win_{$t} = $w1b
end
foreach t i2_cm_sample i2_cm_ctl i1_cm_sample i1_cm_ctl
  let win_{$t} = $w1
end
foreach t i2_cs2_reset i2_cs2_top_sum trim_line_ph2 trim_select_ph2 trim_top_sum
  let win_{$t} = $w2b
end
foreach t i2_cm_reset i2_cm_bias i1_cm_reset i1_cm_bias
  let win_{$t} = $w2
end
foreach t i2_cd2_ref i1_cs1_ref
  let win_{$t} = $w2y
end
foreach t i2_cd2_ref_yn i1_cs1_ref_yn
  let win_{$t} = $w2n
end
foreach t i2_cd2_top_sum i1_cs1_top_sum
  let win_{$t} = $w2r
end
foreach t i1_cg_reset i1_cg_dump
  let win_{$t} = $w2g
end

* on-resistance over the swing, from the drop at two test currents of one sign
delete all
option reltol=1e-7
dc vsw 0.25 -0.25 -0.002
let vcm_error = vecmax(abs(v(vcm) - (v(vrefp) + v(vrefn)) / 2))
if vcm_error gt 5m
  echo "error: vcm is $&vcm_error V off in the first on-resistance sweep"
  quit 1
end
set plus = $curplot
foreach t $order
  let dv_{$t}_p = v(xt_{$t}_p.c) - v(xt_{$t}_p.s)
  let dv_{$t}_n = v(xt_{$t}_n.c) - v(xt_{$t}_n.s)
  let di_{$t}_p = i(v.xt_{$t}_p.vs)
  let di_{$t}_n = i(v.xt_{$t}_n.vs)
end
foreach src vc1p vc1n vc2p vc2n vc3p vc3n
  alter {$src} dc = 2
end
dc vsw 0.25 -0.25 -0.002
let vcm_error = vecmax(abs(v(vcm) - (v(vrefp) + v(vrefn)) / 2))
if vcm_error gt 5m
  echo "error: vcm is $&vcm_error V off in the second on-resistance sweep"
  quit 1
end
let bias_shift = vecmax(abs(v(vcmi) - {$plus}.v(vcmi))) + vecmax(abs(v(vbn) - {$plus}.v(vbn)))
if bias_shift gt 1m
  echo "error: vcmi and vbn moved by $&bias_shift V between the two on-resistance sweeps"
  quit 1
end
set pdc = $curplot
foreach t $order
  let rp = (v(xt_{$t}_p.c) - v(xt_{$t}_p.s) - {$plus}.dv_{$t}_p) / (i(v.xt_{$t}_p.vs) - {$plus}.di_{$t}_p)
  let rn = (v(xt_{$t}_n.c) - v(xt_{$t}_n.s) - {$plus}.dv_{$t}_n) / (i(v.xt_{$t}_n.vs) - {$plus}.di_{$t}_n)
  compose rside values vecmin(rp) vecmin(rn) vecmax(rp) vecmax(rn)
  if vecmin(rside) le 0
    echo "error: $t reads a non-positive on-resistance"
    quit 1
  end
  setplot const
  let ron_{$t} = vecmax({$pdc}.rside)
  setplot $pdc
end
foreach src vc1p vc1n vc2p vc2n vc3p vc3n
  alter {$src} dc = 1
end

* Capacitance behind each switch, one group of plates at a time, with P and N
* driven in antiphase so that vcm and vcmi stay still.
foreach g 1 2 3
  alter @vc{$g}p[acmag] = 1
  alter @vc{$g}n[acmag] = 1
  alter @vc{$g}n[acphase] = 180
  ac lin 1 $&f $&f
  set pac = $curplot
  foreach t $order
    let drive = mag(i(v.xt_{$t}_p.vs))
    if drive gt 0
      let cp = real(imag(i(v.xt_{$t}_p.vs) / (v(xt_{$t}_p.c) - v(xt_{$t}_p.s))))/w
      let cn = real(imag(i(v.xt_{$t}_n.vs) / (v(xt_{$t}_n.c) - v(xt_{$t}_n.s))))/w
      compose cside values cp cn
      if vecmin(cside) le 0
        echo "error: $t reads no capacitance"
        quit 1
      end
      setplot const
      let cap_{$t} = vecmax({$pac}.cside)
      setplot $pac
    end
  end
  alter @vc{$g}p[acmag] = 0
  alter @vc{$g}n[acmag] = 0
end

* figures
setplot const
let tau_ratio_min = 1e9
foreach t $order
  let ron = ron_{$t}
  let cap = 1e15*cap_{$t}
  let win = win_{$t}
  let tau = 1e-6*ron*cap
  let ratio = win/tau
  echo "{$t}_ron_ohm = $&ron"
  echo "{$t}_cap_ff = $&cap"
  echo "{$t}_window_ns = $&win"
  echo "{$t}_tau_ns = $&tau"
  echo "{$t}_ratio = $&ratio"
  if ratio lt tau_ratio_min
    let tau_ratio_min = ratio
  end
end
echo "tau_ratio_min = $&tau_ratio_min"
quit
.endc
.end
