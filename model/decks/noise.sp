* input-referred noise of apf with its dac at one code, and the noise on filt against ref, at one phase target

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}
vsignal signal_src 0 dc 1.0 ac 1
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p
xdac iref ib bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf vin vcm z z xp ib vdd 0 @TARGET@ apf
rxp xp xp_src 10k
vxp xp_src 0 1.0
xsquare_in vin vcm 0 sq_in vdd 0 squarer
xsquare_out z vcm 0 sq_out vdd 0 squarer
cload z 0 50f

* filter and divider with the xor output held at vdd/2
vduty duty 0 dc {vdd/2} ac 1
xfilter duty filt ref vdd 0 @TARGET@ phase_filter
vclock clk 0 {vdd}
venable en 0 {vdd}
xcompare filt ref clk en cmp vdd 0 strongarm

.control
set num_threads=1
alterparam dac_code = @CODE@
option sparse
reset
noise v(z) vsignal dec 40 10k 10meg 1
let vn_in = inoise_total
let vn_out = onoise_total
echo "apf_noise_in_v = $&vn_in"
echo "apf_noise_out_v = $&vn_out"
noise v(filt, ref) vduty dec 20 1k 100meg 1
let vn_filt = onoise_total
echo "filter_noise_v = $&vn_filt"
.endc
