noise input-referred noise of the first integrator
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
+ outpo2 outno2 outp2 outn2 ph12 ph1b2 ph1e2 ph22 ph2b2 ph2e2 yp2 ypb2 yn2 ynb2 gd2 integ1
vv22 v22 0 {vcm}
rv2p2 v22 v2p2 100
rv2n2 v22 v2n2 100
* trim array top plates on the summing nodes
xtrp2 sump2 vcm2 cap_cmim w=11.5u l=11.5u
xtrn2 sumn2 vcm2 cap_cmim w=11.5u l=11.5u
xwp2 outp2 0 cap_cmim w=4.4u l=4.4u
xwn2 outn2 0 cap_cmim w=4.4u l=4.4u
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

* replica of Cs1 to read its value at this corner
vcsr csr 0 dc 0 ac 1
xcsr csr 0 cap_cmim w=40.7u l=40.7u
* corner temperature for the kT/C term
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
noise v(outpo2,outno2) vrp2 dec 20 10 100k 1
* Gate tunnelling current noise is left out of the OTA figure: on the virtual ground it is
* a charge noise that the switched integrator samples once a cycle, far below the band floor.
let chan = sqrt(onoise_total_n.xdut2.xmin1.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmin2.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmsinkp.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut2.xmsinkn.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut2.xmncp.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut2.xmncn.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut2.xmpcp.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmpcn.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmpsp.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmpsn.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmtail.nsg13_lv_pmos_idid^2 + onoise_total_n.xdut2.xmtsp.nsg13_lv_nmos_idid^2 + onoise_total_n.xdut2.xmtsn.nsg13_lv_nmos_idid^2)
let gate = sqrt(onoise_total_n.xdut2.xmin1.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmin1.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmin2.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmin2.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmsinkp.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmsinkp.nsg13_lv_nmos_igd^2 + onoise_total_n.xdut2.xmsinkn.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmsinkn.nsg13_lv_nmos_igd^2 + onoise_total_n.xdut2.xmncp.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmncp.nsg13_lv_nmos_igd^2 + onoise_total_n.xdut2.xmncn.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmncn.nsg13_lv_nmos_igd^2 + onoise_total_n.xdut2.xmpcp.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmpcp.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmpcn.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmpcn.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmpsp.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmpsp.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmpsn.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmpsn.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmtail.nsg13_lv_pmos_igs^2 + onoise_total_n.xdut2.xmtail.nsg13_lv_pmos_igd^2 + onoise_total_n.xdut2.xmtsp.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmtsp.nsg13_lv_nmos_igd^2 + onoise_total_n.xdut2.xmtsn.nsg13_lv_nmos_igs^2 + onoise_total_n.xdut2.xmtsn.nsg13_lv_nmos_igd^2)
set chan = $&chan
set gate = $&gate
* OTA noise referred to its own input: divide by the closed-loop noise gain A/(1+A*beta)
alter vrp2 ac = 0
alter @vtp2[acmag] = 1
alter @vtn2[acmag] = 1
alter @vtn2[acphase] = 180
ac dec 20 10 100k
let vsum = v(sump2) - v(sumn2)
let gain = (v(outpo2) - v(outno2)) / vsum
let beta = -vsum / (v(outp2) - v(outn2))
let ngain = gain / (1 + gain*beta)
let nmid = mag(ngain[60])
let ota_uvrms = $chan / nmid * 1e6
let gate_ct_uvrms = $gate / nmid * 1e6
echo gate_ct_uvrms = $&gate_ct_uvrms
set ota_uvrms = $&ota_uvrms
let nb = nmid
echo noise_gain = $&nb
ac lin 1 1meg 1meg
let cs1 = mag(i(vcsr)) / (2*pi*1e6)
let ktc_uvrms = sqrt(4 * 1.380649e-23 * $tkel / (cs1 * 64)) * 1e6
let ota_uvrms = $ota_uvrms
let input_uvrms = sqrt(ota_uvrms^2 + ktc_uvrms^2)
let cs1_pf = cs1 * 1e12
echo note: estimate from .noise and kT/C, ngspice has no periodic noise analysis
echo input_uvrms = $&input_uvrms
echo ota_uvrms = $&ota_uvrms
echo ktc_uvrms = $&ktc_uvrms
echo cs1_pf = $&cs1_pf
.endc
.end
