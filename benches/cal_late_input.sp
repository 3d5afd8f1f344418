bhira_phase calibration at 150 mV, 2.000 MHz, with the input starting 70 us after en

.include circuit/bhira_phase.spice

.param track_high=0 target_high=0

* supply
vdd vdd 0 {vdd}

* signal, 150 mV on 1.0 V through 1 kOhm, starting 70 us after en
vsignal signal_src 0 sin(1.0 0.15 2e6 90u)
rsignal signal_src vin 1k

* reference current drawn out of iref, ptat, 10 MOhm parallel 1 pF
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p

.include benches/calibration.inc

.control
* the co-simulated logic makes ngspice tighten trtol from 7 to 1 for the whole circuit. 2 halves
* the time points and keeps every code; 3 and 7 move filt at the strobes by up to 3 mV. At 1.98 V
* the squarers' edges set the cost in newton iterations, and 2 only adds rejected points there.
* the supply is read from the clock source, whose high level is vdd in every cal bench
if @vclock[pulse][0] lt 1.9
  set xtrtol=2
end
tran 5n 220u 0 5n
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
set wr_singlescale
set wr_vecnames
wrdata cal_late_input_wave.txt v(vin) v(vout) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(clk) v(cmp) v(xdut.filt) v(xdut.ref)
.endc

.end
