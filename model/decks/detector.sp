* detector chain at two phase leads about one target, and the filter's step residue

vsupply vdd 0 {vdd}

* vin through the 1 kohm pin resistance, vout through about 1/gm2 of the allpass
vvin vin_src 0 sin(1.0 0.15 2e6 0 0 0)
rvin vin_src vin 1k
vvout vout_src 0 sin(1.0 0.15 2e6 0 0 @LEAD_LOW@)
rvout vout_src vout 20k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
venable en_src 0 {vdd}
renable en_src en 1k

xsquare_in vin vcm en sq_in vdd 0 squarer
xsquare_out vout vcm en sq_out vdd 0 squarer
xxor sq_in sq_out duty en vdd 0 @TARGET@ phase_xor
xfilter duty filt ref vdd 0 @TARGET@ phase_filter
vclock clk 0 {vdd}
xcompare filt ref clk en cmp vdd 0 strongarm

* the filter alone, stepped full scale at 1 us
vstep step 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xfilter_step step filt_step ref_step vdd 0 0 phase_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(filt) v(ref) v(filt_step) v(vdd)
tran 2n 26u 0 2n
wrdata detector_lead@LEAD_LOW@.txt v(filt) v(ref) v(filt_step)
alter @vvout[sin] = [ 1.0 0.15 2e6 0 0 @LEAD_HIGH@ ]
tran 2n 26u 0 2n
wrdata detector_lead@LEAD_HIGH@.txt v(filt) v(ref) v(filt_step)
.endc
