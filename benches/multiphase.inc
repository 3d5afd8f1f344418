* the multiphase reference under calibration; each deck sets the signal, track_high and targets
* (a's target and b's in degrees, 9090, 6060, 6090 or 9060), and runs the transient
.include benches/stimulus.inc

* supply
vdd vdd 0 {vdd}

* one ptat reference current for each section, each 10 MOhm parallel 1 pF
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p

* targets through 1 kOhm, high for 60 degrees
vtarget_a target_a_src 0 {vdd*(floor(targets/100) == 60 ? 1 : 0)}
rtarget_a target_a_src target_a 1k
vtarget_b target_b_src 0 {vdd*(targets - 100*floor(targets/100) == 60 ? 1 : 0)}
rtarget_b target_b_src target_b 1k

* loads
cload_a vout_a 0 50f
cload_b vout_b 0 50f
riout_a iout_a iout_a_src 10k
viout_a iout_a_src 0 1.0
riout_b iout_b iout_b_src 10k
viout_b iout_b_src 0 1.0

xdut vdd 0 vin vcm vout_a vout_b iout_a iout_b iref_a iref_b clk en track
+ done_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cmp_a sq_in_a sq_out_a target_held_a
+ done_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cmp_b sq_in_b sq_out_b target_held_b
+ bhira_multiphase

* both searches in one co-simulated wrapper; its outputs stand for the chip's CMOS drivers
aadc [target_b sq_out_b sq_in_b cmp_b target_a sq_out_a sq_in_a cmp_a track en clk]
+ [target_b_d sq_out_b_d sq_in_b_d cmp_b_d target_a_d sq_out_a_d sq_in_a_d cmp_a_d track_d en_d clk_d] sar_in
asar [target_b_d sq_out_b_d sq_in_b_d cmp_b_d target_a_d sq_out_a_d sq_in_a_d cmp_a_d track_d en_d clk_d]
+ [error_d done_d error_b_d done_b_d error_a_d done_a_d held_b_d held_a_d
+ code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+ sar_logic
adac [error_d done_d error_b_d done_b_d error_a_d done_a_d held_b_d held_a_d
+ code_b5_d code_b4_d code_b3_d code_b2_d code_b1_d code_b0_d code_a5_d code_a4_d code_a3_d code_a2_d code_a1_d code_a0_d]
+ [cal_error done cal_error_b done_b cal_error_a done_a target_held_b target_held_a
+ code_b5 code_b4 code_b3 code_b2 code_b1 code_b0 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0] sar_out
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5n fall_delay=5n
.model sar_logic d_cosim simulation="$ROOT/build/cosim/bhira_multi_sar_cosim.so"
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.save v(vin) v(vout_a) v(vout_b) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(done_a) v(done_b)
+ v(cal_error_a) v(cal_error_b) v(clk) v(cmp_a) v(cmp_b)
+ v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5)
+ v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(code_b4) v(code_b5)
+ v(xdut.xsection_a.filt) v(xdut.xsection_a.ref) v(xdut.xsection_b.filt) v(xdut.xsection_b.ref)
