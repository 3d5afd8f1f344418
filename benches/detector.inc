* stimulus shared by the detector testbenches; each deck sets lag (degrees) and target_high (0 or 1)

vdd vdd 0 {vdd}
vss vss 0 0

* sources through 1 kohm, as the chip's pins see them
vvin vinsrc 0 sin(1.0 0.15 2meg 0 0 0)
rvin vinsrc vin 1k
vvout voutsrc 0 sin(1.0 0.15 2meg 0 0 {-lag})
rvout voutsrc vout 1k
vvcm vcmsrc 0 1.0
rvcm vcmsrc vcm 1k
* clk low for the last 1 us of each 16 us period
vclk clksrc 0 pulse({vdd} 0 15u 5n 5n 1u 16u)
rclk clksrc clk 1k
ven ensrc 0 pulse(0 {vdd} 20n 5n 5n 1 2)
ren ensrc en 1k
* target: xor and the 1/2 tap, or xnor and the 2/3 tap
vtarget target 0 {vdd*target_high}

xsquarera vin vcm en a vdd vss squarer
xsquarerb vout vcm en b vdd vss squarer
xxor a b x en vdd vss target phase_xor
xfilter x filt ref vdd vss target phase_filter
xcomparator filt ref clk en cmp vdd vss strongarm

* time points on the strobe: at fast_cold, trtol=1 alone let the solver step 1.45 ns across the
* regeneration, and the 60-degree run latched 1 with filt 19 mV under ref
.include benches/strobe_grid.inc

* start the ladder near its final level to keep the run short
.ic v(xfilter.mid)={vdd*(0.5 + target_high/6)} v(filt)={vdd*(0.5 + target_high/6)}
