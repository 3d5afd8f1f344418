* unity-gain buffer from section a's z to section b's apf input, two stages with miller compensation
.subckt phase_buffer in out bias vdd vss

* bias, a copy of the dac diode of section a
xcopy nbias bias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 mult=9 $ nine of the dac diode's eighteen units give iref/2; mult scales the mismatch as nine units
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit of the tail and the sink, weak inversion at iref/2

* input pair
* gm of the weak-inversion pair follows the ptat current, so the loop bandwidth and the lag hold
* over temperature
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 x the diode, 12 ua at tt; vdsat near 0.06 v at slow_cold, where the tail falls to 0.24 v at the in trough
xinput stage1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/id near 22, 20 um2 for offset; its gate adds under 30 ff at in
xreturn mirror feedback tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinput
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 12 um2 and a third of the pair's gm, which hold the offset near 2 mv sigma
xload stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xload_diode; lvt keeps stage1 high enough for the pair at the in crest, slow_cold

* output stage, both devices driven
* the sink's gate follows stage1 through xcouple above about 0.6 mhz, which adds the sink's gm to
* the driver's for a faster second pole at the same current
xdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the sink's current at stage1's level, l 0.5 for a small gate
xsink out sinkgate vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 9 x the diode, 30 ua at tt for the 14 ua of load current at the crest
xsinkbias nbias sinkgate vss sky130_fd_pr__res_high_po w=0.35 l=500 $ about 500 kohm, carries no dc
xcouple stage1 sinkgate sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pf, ten times the sink's gate; bottom plate on the sink's gate

* compensation
xnull stage1 zero vss sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, the zero moves into the left half plane near the output pole
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.30 pf, loop crossover near 60 mhz for about 2 degrees of lag at 2 mhz

* feedback through a probe, where a bench injects to read the loop gain
vprobe feedback out 0
.ends phase_buffer
