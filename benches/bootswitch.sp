* bootswitch: sampling switch on Cs1 with overload inputs, tracking and on-resistance
.option warn=1

* supply ramps from zero so that the operating point of the phase loop is trivial
Vdd vdd 0 PWL(0 0 5n {vdd})
Vclk clk 0 PULSE(0 {vdd} 10n 0.1n 0.1n 38.9625n 78.125n)
Vq q 0 PWL(0 0 5n {vdd})
xcg vdd 0 clk q 0 0 ph1 ph1b ph1e ph2 ph2b ph2e yp ypb yn ynb gd ck clockgen
Cph1 ph1 0 0.5p
Cph1b ph1b 0 0.5p
Cph1e ph1e 0 0.5p
Cph2 ph2 0 0.5p
Cph2b ph2b 0 0.5p
Cph2e ph2e 0 0.5p

* top plate at vcmi in phase 1, at the virtual ground in phase 2
Vcmi vcmi 0 0.3
Vsum vsum 0 0.3

* bottom plate to VREFN and VREFP in alternate phase 2 intervals, through the reference line
Vref vrefs 0 PULSE(0.35 0.75 30n 0.1n 0.1n 78.025n 156.25n)
Rref vrefs vref 50

* full-scale overload on xdut and xlow, mid scale on xmid, each through 1 kohm
Vsrc_xdut src_xdut 0 0.9
Rsrc_xdut src_xdut in_xdut 1k
xdut vdd 0 in_xdut out_xdut ph1 ph1b bootswitch
XCs_xdut top_xdut out_xdut cap_cmim w=40.7u l=40.7u
XMtr_xdut top_xdut ph1e vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMti_xdut top_xdut ph2e vsum 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrn_xdut out_xdut ph2 vref 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrp_xdut out_xdut ph2b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vsrc_xlow src_xlow 0 0.2
Rsrc_xlow src_xlow in_xlow 1k
xlow vdd 0 in_xlow out_xlow ph1 ph1b bootswitch
XCs_xlow top_xlow out_xlow cap_cmim w=40.7u l=40.7u
XMtr_xlow top_xlow ph1e vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMti_xlow top_xlow ph2e vsum 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrn_xlow out_xlow ph2 vref 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrp_xlow out_xlow ph2b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vsrc_xmid src_xmid 0 0.55
Rsrc_xmid src_xmid in_xmid 1k
xmid vdd 0 in_xmid out_xmid ph1 ph1b bootswitch
XCs_xmid top_xmid out_xmid cap_cmim w=40.7u l=40.7u
XMtr_xmid top_xmid ph1e vcmi 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMti_xmid top_xmid ph2e vsum 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMrn_xmid out_xmid ph2 vref 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrp_xmid out_xmid ph2b vref vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* on-resistance at mid input: 0.1 mA drawn through 1 kohm to 0.45 V
Vron ron_in 0 0.55
xron vdd 0 ron_in ron_out ph1 ph1b bootswitch
Rron ron_out ron_ret 1k
Vret ron_ret 0 0.45

.tran 0.05n 610n

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1b) v(ph1e) v(ron_out) v(vcmi) v(src_xmid) v(top_xmid)
foreach inst xdut xlow xmid
  save v(in_$inst) v(out_$inst) v({$inst}.gate) v({$inst}.top) v({$inst}.bot) v({$inst}.pg) v({$inst}.mid)
end
run
let vh = vecmax(v(vdd))/2

* largest voltage across any two terminals of one device
let vmax_v = 0
foreach inst xdut xlow xmid
  let d = vecmax(abs(v(out_$inst) - v({$inst}.gate)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(in_$inst) - v(out_$inst)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(out_$inst) - v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(in_$inst) - v({$inst}.gate)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.bot) - v({$inst}.gate)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(in_$inst) - v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.gate) - v({$inst}.top)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(vdd) - v({$inst}.top)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(vdd) - v({$inst}.gate)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1b) - v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1b)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.gate) - v({$inst}.mid)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(vdd) - v({$inst}.mid)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(vdd) - v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.bot) - v({$inst}.mid)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1b) - v({$inst}.mid)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.mid)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.gate) - v({$inst}.pg)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.pg) - v({$inst}.top)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1) - v({$inst}.pg)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(vdd) - v({$inst}.pg)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1) - v(vdd)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.bot) - v({$inst}.pg)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.pg)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1) - v({$inst}.bot)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v(ph1)))
  if d > vmax_v
    let vmax_v = d
  end
  let d = vecmax(abs(v({$inst}.bot) - v({$inst}.top)))
  if d > vmax_v
    let vmax_v = d
  end
end

* Voltage on Cs1 0.5 ns before the top plate starts to open, after each reference level.
* The early phase edge itself moves the top plate, which belongs to the top-plate switch.
let vopen = vecmax(v(vdd))*0.95
meas tran ta when v(ph1e)=$&vopen fall=1 td=470n
meas tran tb when v(ph1e)=$&vopen fall=1 td=548n
let ta = ta - 0.5e-9
let tb = tb - 0.5e-9
let ideal = v(src_xmid) - v(vcmi)
let held = v(out_xmid) - v(top_xmid)
meas tran sa find held at=$&ta
meas tran sb find held at=$&tb
meas tran ia find ideal at=$&ta
meas tran ib find ideal at=$&tb
let ea = abs(sa - ia)
let eb = abs(sb - ib)
let track_err_mv = 1000*ea
if eb > ea
  let track_err_mv = 1000*eb
end

meas tran vr find v(ron_out) at=$&tb
let ron_ohm = (0.55 - vr)*1000/(vr - 0.45)

echo "vmax_v = $&vmax_v"
echo "track_err_mv = $&track_err_mv"
echo "ron_ohm = $&ron_ohm"
quit
.endc
.end
