* stimulus shared by the calibration testbenches of one section and of the multiphase reference:
* common mode, clock, enable and track; each deck sets the supply, the signal, iref and track_high

* common mode, 1.0 V through 1 kOhm
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* clock, high 15 us and low 1 us, first rising edge at 16 us
vclock clk_src 0 pulse({vdd} 0 15u 5n 5n 0.995u 16u)
rclock clk_src clk 1k

* time points on every strobe
.include benches/strobe_grid.inc

* enable, low across the first clock edge
venable en_src 0 pwl(0 0 20u 0 20.005u {vdd})
renable en_src en 1k

* track through 1 kOhm
vtrack track_src 0 {vdd*track_high}
rtrack track_src track 1k
