* one mismatch draw of the detector and the dac

.param vib=@BIAS@
vsupply vdd 0 {vdd}
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
venable en_src 0 {vdd}
renable en_src en 1k

* squarers with the chip's source impedances: a slow ramp up and down through vcm for the
* offsets, then one 150 mv tone in phase on both, whose first edges after 0.6 us give the delays
vramp ramp 0 pwl(0 0.98 0.2u 0.98 1.7u 1.02 3.2u 0.98 3.4u 1.0)
vtone signal_src ramp sin(0 0.15 2e6 3.5u)
rvin signal_src vin 1k
rvout signal_src vout 20k
xsquare_in vin vcm en sq_in vdd 0 squarer
xsquare_out vout vcm en sq_out vdd 0 squarer
csq_in sq_in 0 5f
csq_out sq_out 0 5f

* divider, the filter's own ladder on a quiet input
vquiet quiet 0 0
vtap tap 0 0
xfilter quiet filt ref vdd 0 tap phase_filter

* dac into the bias node of apf, held at its operating voltage
.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p
xdac iref ib bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
vbias ib 0 {vib}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* squarer trip points on the ramp and delays on the tone, in one transient because a dc sweep
* through a comparator's threshold falls back on gmin stepping at every point
save v(vin) v(vout) v(vcm) v(sq_in) v(sq_out) v(ref) v(vdd)
tran 0.5n 5u 0 0.5n
wrdata mismatch_squarer_tran.txt v(vin) v(vout) v(vcm) v(sq_in) v(sq_out)

* divider at the 1/2 and the 2/3 tap, and the dac's bits one at a time
op
wrdata mismatch_divider90.txt v(ref) v(vdd)
let level = v(vdd)
alter vtap dc = $&level
op
wrdata mismatch_divider60.txt v(ref) v(vdd)
foreach code 0 1 2 4 8 16 32 63
  alterparam dac_code = $code
  reset
  op
  wrdata mismatch_dac_{$code}.txt i(vbias)
end
.endc
