* the two sections' allpasses and the buffer between them at one code each, driven at 150 mv
* through the 1 kohm pin resistance, with every squarer parked as after done

.param code_a=@CODE_A@ code_b=@CODE_B@
vcode_a0 code_a0 0 {vdd*(floor(code_a/1) - 2*floor(code_a/2))}
vcode_a1 code_a1 0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
vcode_a2 code_a2 0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
vcode_a3 code_a3 0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
vcode_a4 code_a4 0 {vdd*(floor(code_a/16) - 2*floor(code_a/32))}
vcode_a5 code_a5 0 {vdd*(floor(code_a/32) - 2*floor(code_a/64))}
vcode_b0 code_b0 0 {vdd*(floor(code_b/1) - 2*floor(code_b/2))}
vcode_b1 code_b1 0 {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
vcode_b2 code_b2 0 {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
vcode_b3 code_b3 0 {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
vcode_b4 code_b4 0 {vdd*(floor(code_b/16) - 2*floor(code_b/32))}
vcode_b5 code_b5 0 {vdd*(floor(code_b/32) - 2*floor(code_b/64))}

vsupply vdd 0 {vdd}
vsignal signal_src 0 dc 1.0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap_a vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xdecap_b vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* section a, with b's input squarer and the buffer on its z
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
xdac_a iref_a ib_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 vdd 0 cal_dac
xapf_a vin vcm z_a z_a xp_a ib_a vdd 0 @TARGET_A@ apf_a
cload_a z_a 0 50f
xsquare_in_a vin vcm 0 sq_in_a vdd 0 squarer
xsquare_out_a z_a vcm 0 sq_out_a vdd 0 squarer
xsquare_in_b z_a vcm 0 sq_in_b vdd 0 squarer
xbuffer z_a vin_b iref_a vdd 0 phase_buffer

* section b
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p
xdac_b iref_b ib_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 vdd 0 cal_dac
xapf_b vin_b vcm z_b z_b xp_b ib_b vdd 0 @TARGET_B@ apf_b
cload_b z_b 0 50f
xsquare_out_b z_b vcm 0 sq_out_b vdd 0 squarer

rxp_a xp_a xp_src 10k
rxp_b xp_b xp_src 10k
vxp xp_src 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin) v(z_a) v(z_b)
tran 2.5n 8u 0 2.5n
wrdata cascade_wave.txt v(vin) v(z_a) v(z_b)
.endc
