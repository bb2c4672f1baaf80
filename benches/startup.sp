Yards start-up from a supply ramp
* Supply, references, input common mode and bias current ramp from zero in 2 us,
* the clock follows the supply, and the logic is held in reset. The measurement
* counts cycles from VDD = 1.0 V until both OTA output common modes stay within
* 30 mV of vcm. The run starts from zero (uic), since the switched-capacitor
* nodes have no DC path. As in the convert bench, trtol is held at 3 where the
* XSPICE bridges would cut it to 1. With 7, the idle loop stopped on "timestep
* too small" at ss_hot.
* The run ends at 5.4 us, 45 cycles after VDD reaches 1.0 V on the 1.08 V supply
* of the slow corners. That covers the 32 cycles of the row and the 8 settled
* cycles that the measure needs at the end of the run.
.option warn=1 method=gear reltol=1e-3 xtrtol=3
.include $ROOT/cells/modulator.sp

.param tclk=78.125n
.param tramp=2u

* ramped outside world
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbsup bsup 0 pwl(0 0 {tramp} {vdd})
ibias bsup ibias pwl(0 0 {tramp} 10u)
cpad ibias 0 1p
vtick tick 0 pulse(0 1 0 100p 100p 38.9625n {tclk})
bclock clk_s 0 v = v(vdd)*v(tick)
rclock clk_s clk 50
vvcm vcm_ref 0 {vcm}

vrp vrefp_s 0 pwl(0 0 {tramp} {vcm+vref/2})
vrn vrefn_s 0 pwl(0 0 {tramp} {vcm-vref/2})
rrp vrefp_s vrefp 10
rrn vrefn_s vrefn 10
cref vrefp vrefn 10n

vinp inp_s 0 pwl(0 0 {tramp} {vcm})
vinn inn_s 0 pwl(0 0 {tramp} {vcm})
rinp inp_s inp 1k
rinn inn_s inn 1k

vreset rst_n 0 0
vwin1 win1 0 0
vwin0 win0 0 0

xmod vdd 0 inp inn vrefp vrefn ibias clk t0 t1 t2 t3 t4 t5 res_en bit modulator

* calibration logic, held in reset
abridge_in [rst_n win1 win0 bit clk] [d_rst_n d_win1 d_win0 d_bit d_clk] to_logic
acal [d_rst_n d_win1 d_win0 d_bit d_clk] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] yards_cal
abridge_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_res_en d_bs d_cal_done] [t5 t4 t3 t2 t1 t0 res_en bs cal_done] to_analog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model yards_cal d_cosim simulation="$ROOT/build/cosim/yards_cal_cosim.so" delay=100p
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.control
set num_threads=1
save tick vdd vcm_ref xmod.v1p xmod.v1n xmod.v2p xmod.v2n
tran 5n 5.4u uic
let clk = v(tick)
let vcm = v(vcm_ref)
let cm1 = (v(xmod.v1p) + v(xmod.v1n))/2
let cm2 = (v(xmod.v2p) + v(xmod.v2n))/2
set wr_singlescale
set wr_vecnames
wrdata startup.dat clk vdd vcm cm1 cm2
quit
.endc
.end
