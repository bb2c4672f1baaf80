Yards conversion on transistors with the calibration logic in co-simulation
* Calibrate against +40 mV with 32 cycles per bit, step the input by 0.1 V,
* and write the waveforms that model.measure reads for the sinc2 mean.
* The switched-capacitor nodes have no DC path, so the run starts from zero
* (uic) with every outside source ramped in 100 ns, like a power-up.
* Gear at reltol 1e-3, with trtol held at 3 where the XSPICE bridges would cut
* it to 1, keeps the 350-cycle run under an hour. At 7 the run stopped on
* "timestep too small" just after a clock edge, and at 1 it was too slow for CI.
.option warn=1 method=gear reltol=1e-3 xtrtol=3
.include $ROOT/cells/modulator.sp

.param tclk=78.125n
.param tramp=100n
.param tclock={2*tclk}
.param trelease={tclock+32*tclk+40n}
.param tstep={tclock+262*tclk+40n}

* supply, bias current with its pad capacitance, and clock, which starts once the supply is up
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vclock clk_s 0 pulse(0 {vdd} {tclock} 100p 100p 38.9625n {tclk})
rclock clk_s clk 50

* references, 10 ohm per line, the most the pins allow, and 10 nF across them off chip
vrp vrefp_s 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn_s 0 pwl(0 0 {tramp} {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n

* input: +40 mV of DC to cancel, then a 0.1 V step, 1 kohm per side
vinp inp_s 0 pwl(0 0 {tramp} {vcm+0.02} {tstep} {vcm+0.02} {tstep+1n} {vcm+0.07})
vinn inn_s 0 pwl(0 0 {tramp} {vcm-0.02} {tstep} {vcm-0.02} {tstep+1n} {vcm-0.07})
rinp inp_s inp 1k
rinn inn_s inn 1k

* reset held 32 cycles after the clock starts, window of 32 cycles per bit
vreset rst_n 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
vwin1 win1 0 0
vwin0 win0 0 {vdd}

xmod vdd 0 inp inn vrefp vrefn ibias clk t0 t1 t2 t3 t4 t5 res_en bit modulator

* calibration logic
abridge_in [rst_n win1 win0 bit clk] [d_rst_n d_win1 d_win0 d_bit d_clk] to_logic
acal [d_rst_n d_win1 d_win0 d_bit d_clk] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] yards_cal
abridge_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] [t5 t4 t3 t2 t1 t0 res_en bs cal_done] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model yards_cal d_cosim simulation="$ROOT/build/cosim/yards_cal_cosim.so" delay=100p
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
save clk bs cal_done inp_s inn_s vsupply#branch t5 t4 t3 t2 t1 t0 xmod.v1p xmod.v1n xmod.v2p xmod.v2n
tran 1n 27.2u uic
let vin = v(inp_s) - v(inn_s)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata convert.dat clk bs cal_done vin idd t5 t4 t3 t2 t1 t0

* swing of both integrators over the run
let v1 = v(xmod.v1p) - v(xmod.v1n)
let v2 = v(xmod.v2p) - v(xmod.v2n)
let v1_peak = vecmax(abs(v1))
let v2_peak = vecmax(abs(v2))
echo "v1_peak_v = $&v1_peak"
echo "v2_peak_v = $&v2_peak"
quit
.endc
.end
