.subckt phase_filter x filt ref vdd vss

* filt ladder
xr1 x mid vss sky130_fd_pr__res_high_po w=1 l=613.6
* r1 200k, c1 7.5p: first section 1.5 us
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09
xr2 mid filt vss sky130_fd_pr__res_high_po w=0.35 l=2006.1
* r2 2m (10 x r1, so it barely loads c1), c2 0.72p plus 30f of wire and idle comparator gate: 1.5 us
xc2 filt vss sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82

* ref divider and ladder
* 397.5k over 402.5k: thevenin 200k equals r1, 2.25 uA at 1.8 v
* ratio 0.50311 trips 0.56 deg above 90, the mean over corners of half an lsb plus the harmonic bias, so the landing is centred
* w=1 keeps the divider output within about 0.4 mv sigma under mismatch
xrtop vdd half vss sky130_fd_pr__res_high_po w=1 l=1220.77
xrbot half vss vss sky130_fd_pr__res_high_po w=1 l=1236.07
xc1ref half vss sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09
xr2ref half ref vss sky130_fd_pr__res_high_po w=0.35 l=2006.1
xc2ref ref vss sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82

* wire estimates
cwmid mid vss 10f
cwfilt filt vss 10f
cwhalf half vss 10f
cwref ref vss 10f

.ends phase_filter
