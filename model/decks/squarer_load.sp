* admittance of the output squarer at z, parked as after done

vsupply vdd 0 {vdd}
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vforce_load zload 0 dc 1.0 ac 1
xsquare_load zload vcm 0 sq_load vdd 0 squarer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
ac lin 1 2e6 2e6
wrdata squarer_load.txt i(vforce_load)
.endc
