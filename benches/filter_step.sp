phase filter step response

vdd vdd 0 {vdd}
vss vss 0 0

* full-scale step at x, 1 us into the run
vx x 0 pulse(0 {vdd} 1u 5n 5n 1 2)
xfilter x filt ref vdd vss 0 phase_filter

* idle comparator, so its gates load filt and ref as in the chip
vclk clk 0 {vdd}
ven en 0 {vdd}
xcomparator filt ref clk en cmp vdd vss strongarm

.control
set num_threads=1
save v(filt) v(vdd)
tran 10n 15.5u
meas tran settled find v(filt) at=15.005u
let residue = 100 * (1 - settled / v(vdd)[0])
echo "residue_pct = $&residue"
.endc

.end
