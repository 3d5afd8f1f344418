.subckt phase_filter x filt ref vdd vss tap

* filt ladder
xr1 x mid vss sky130_fd_pr__res_high_po w=1 l=613.6
* r1 200k, c1 7.5p: first section 1.5 us
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09
xr2 mid filt vss sky130_fd_pr__res_high_po w=0.35 l=2006.1
* r2 2m (10 x r1, so it barely loads c1), c2 0.72p plus 30f of wire and idle comparator gate: 1.5 us
xc2 filt vss sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82

* tap select
xmtapinvn tapbar tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtapinvp tapbar tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the tap is chosen by switches at the rail ends of each divider, where they have full gate
* drive and carry only its dc; they add about 130 ohm to the thevenin 200k, less than the
* xor driver ahead of r1, so neither ladder has a switch in it. The divider left off floats
* on half without current.

* divider for 90 degrees
* 397.5k over 402.5k: thevenin 200k equals r1, 2.25 uA at 1.8 v
* ratio 0.50311 trips 0.56 deg above 90, the mean over corners of half an lsb plus the harmonic bias, so the landing is centred
* w=1 keeps the divider output within about 0.4 mv sigma under mismatch
xmtop90 top90 tap vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* near 265 ohm on, equal to the nmos at tt and within 110 ohm of it at every corner (0.012 deg)
xrtop top90 half vss sky130_fd_pr__res_high_po w=1 l=1220.77
xrbot half bottom90 vss sky130_fd_pr__res_high_po w=1 l=1236.07
xmbottom90 bottom90 tapbar vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l=0.5 keeps the off leakage under 50 pA at slow_hot, 10 uV on the 200k

* divider for 60 degrees
* 300.6k over 597.6k with the switches: thevenin 200k, 2 uA at 1.8 v
* ratio 0.66533 is the xnor duty at 60.24 deg. 0.66394 (60.49 deg, the 90 degree tap's 0.56 deg
* scaled by 0.50/0.57) landed 0.2 deg above 60 at tt and the slow corners and left the model's
* held code at fast_cold warmed to 125 c at 65.2 deg, so the tap is centred on the landings
* w=1.41, the drawable width with at least the 90 degree divider's matching
xmtop60 top60 tapbar vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrtop60 top60 half vss sky130_fd_pr__res_high_po w=1.41 l=1301.01
xrbot60 half bottom60 vss sky130_fd_pr__res_high_po w=1.41 l=2588.66
xmbottom60 bottom60 tap vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lengths less the switches' 265 ohm at tt

* ref ladder
xc1ref half vss sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09
xr2ref half ref vss sky130_fd_pr__res_high_po w=0.35 l=2006.1
xc2ref ref vss sky130_fd_pr__cap_mim_m3_1 w=18.82 l=18.82

* wire estimates
cwmid mid vss 10f
cwfilt filt vss 10f
cwhalf half vss 10f
cwref ref vss 10f

.ends phase_filter
