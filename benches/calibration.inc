* one section under calibration; each deck sets the supply, the signal, iref, track_high and
* target_high (0 or 1), and runs the transient
.include benches/stimulus.inc

* target through 1 kOhm
vtarget target_src 0 {vdd*target_high}
rtarget target_src target 1k

* loads
cload vout 0 50f
riout iout iout_src 10k
viout iout_src 0 1.0

xdut vdd 0 vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp sq_in sq_out track
+ target_held vin bhira_phase

* search logic; its outputs stand for the chip's CMOS drivers
aadc [target track sq_out sq_in cmp en clk] [target_d track_d sq_out_d sq_in_d cmp_d en_d clk_d] sar_in
asar [target_d track_d sq_out_d sq_in_d cmp_d en_d clk_d]
+ [held_d error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
adac [held_d error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [target_held cal_error done code5 code4 code3 code2 code1 code0] sar_out
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5n fall_delay=5n
.model sar_logic d_cosim simulation="$ROOT/build/cosim/bhira_sar_cosim.so"
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.save v(vin) v(vout) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(clk) v(cmp) v(xdut.filt) v(xdut.ref)
