bhira_phase calibration at 150 mV, 2.000 MHz, with a 50 mV supply step before the last strobe

.include circuit/bhira_phase.spice

* supply, 50 mV down in 100 ns, 2 us before the last strobe
* clk rises at 16 us + n x 16 us; en rises at 20 us and passes the two-flop
* synchronizer at the 32 us and 48 us edges, so the six decisions are taken at the
* 64 to 144 us edges and done rises at 144 us (124 us after en). The last decision
* reads the StrongARM strobed by the clk fall at 143 us, so the step starts at 141 us.
vdd vdd 0 pwl(0 {vdd} 141u {vdd} 141.1u {vdd-0.05})

* signal, 150 mV on 1.0 V through 1 kOhm
vsignal signal_src 0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k

* common mode, 1.0 V through 1 kOhm
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* reference current drawn out of iref, ptat, 10 MOhm parallel 1 pF
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p

* clock, high 15 us and low 1 us, first rising edge at 16 us
vclock clk_src 0 pulse({vdd} 0 15u 5n 5n 0.995u 16u)
rclock clk_src clk 1k

* enable, low across the first clock edge
venable en_src 0 pwl(0 0 20u 0 20.005u {vdd})
renable en_src en 1k

* code held after done
vtrack track_src 0 0
rtrack track_src track 1k

* loads
cload vout 0 50f
riout iout iout_src 10k
viout iout_src 0 1.0

xdut vdd 0 vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp sq_in sq_out track bhira_phase

* search logic; its outputs stand for the chip's CMOS drivers
aadc [track sq_out sq_in cmp en clk] [track_d sq_out_d sq_in_d cmp_d en_d clk_d] sar_in
asar [track_d sq_out_d sq_in_d cmp_d en_d clk_d] [error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
adac [error_d done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [cal_error done code5 code4 code3 code2 code1 code0] sar_out
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5n fall_delay=5n
.model sar_logic d_cosim simulation="$ROOT/build/cosim/bhira_sar_cosim.so"
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.save v(vin) v(vout) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
tran 5n 155u 0 5n
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
set wr_singlescale
set wr_vecnames
wrdata cal_supply_step_wave.txt v(vin) v(vout) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc

.end
