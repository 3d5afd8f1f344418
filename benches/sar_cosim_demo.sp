SAR logic in d_cosim against a comparator with a fixed threshold code

.param threshold=37

* supply and stimulus
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 5n 5n 14.995u 16u)
ven en 0 pwl(0 0 20u 0 20.005u {vdd})
vtrack track 0 0

* squarer outputs, 2.000 MHz a quarter cycle apart, off the clock grid
vsquare_in sq_in 0 pulse(0 {vdd} 37n 5n 5n 245n 500n)
vsquare_out sq_out 0 pulse(0 {vdd} 162n 5n 5n 245n 500n)

* comparator: high while the code is above the threshold
bcmp cmp 0 v={vdd}*u(v(code_value)-threshold-0.5)

* levels in units of the supply
bvalue code_value 0 v=(32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/{vdd}
benable en_level 0 v=v(en)/{vdd}
bdone done_level 0 v=v(done)/{vdd}
berror error_level 0 v=v(cal_error)/{vdd}

* logic
aadc [track sq_out sq_in cmp en clk] [track_d sq_out_d sq_in_d cmp_d en_d clk_d] sar_in
asar [track_d sq_out_d sq_in_d cmp_d en_d clk_d] [error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
adac [error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [cal_error done code5 code4 code3 code2 code1 code0] sar_out

.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5n fall_delay=5n
.model sar_logic d_cosim simulation="$ROOT/build/cosim/bhira_sar_cosim.so"
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.save v(code_value) v(en_level) v(done_level) v(error_level)

.control
tran 20n 160u
meas tran reset_value find v(code_value) at=10u
meas tran final_value find v(code_value) at=158u
meas tran final_error find v(error_level) at=158u
meas tran en_time when v(en_level)=0.5 rise=1
meas tran done_time when v(done_level)=0.5 rise=1
let reset_code = floor(reset_value + 0.5)
let code = floor(final_value + 0.5)
let cal_error = floor(final_error + 0.5)
let en_to_done_us = (done_time - en_time) * 1e6
echo "reset_code = $&reset_code"
echo "code = $&code"
echo "cal_error = $&cal_error"
echo "en_to_done_us = $&en_to_done_us"
.endc

.end
