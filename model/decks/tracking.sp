* apf at one dac code and phase target, driven at 150 mv through the 1 kohm pin resistance at each frequency

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}
vsignal signal_src 0 dc 1.0 sin(1.0 0.15 2e6)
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

* squarers parked as after done, and the 50 ff output load
xsquare_in vin vcm 0 sq_in vdd 0 squarer
xsquare_out z vcm 0 sq_out vdd 0 squarer
cload z 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin) v(z)
alterparam dac_code = @CODE@
reset
* 200 time points a period: against 400, the phase of each wave moves by at most 0.004 degree at
* the four corners, and the runs take 43 % less time
foreach frequency @FREQUENCIES@
  alter @vsignal[sin] = [ 1.0 0.15 $frequency ]
  let step = 1 / (200 * $frequency)
  let stop = 10 / $frequency
  tran $&step $&stop 0 $&step
  wrdata tracking_{$frequency}.txt v(vin) v(z)
end
foreach amplitude @AMPLITUDES@
  alter @vsignal[sin] = [ 1.0 $amplitude 2e6 ]
  tran 2.5n 5u 0 2.5n
  wrdata amplitude_{$amplitude}.txt v(vin) v(z)
end
.endc
