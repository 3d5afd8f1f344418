bhira_phase calibration at 150 mV, 2.000 MHz, with a 50 mV supply step before the last strobe

.include circuit/bhira_phase.spice

.param track_high=0 target_high=0

* supply, 50 mV down in 100 ns, 2 us before the last strobe
* clk rises at 16 us + n x 16 us; en rises at 20 us and passes the two-flop
* synchronizer at the 32 us and 48 us edges, so the six decisions are taken at the
* 64 to 144 us edges and done rises at 144 us (124 us after en). The last decision
* reads the StrongARM strobed by the clk fall at 143 us, so the step starts at 141 us.
vdd vdd 0 pwl(0 {vdd} 141u {vdd} 141.1u {vdd-0.05})

* signal, 150 mV on 1.0 V through 1 kOhm
vsignal signal_src 0 sin(1.0 0.15 2e6)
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
tran 5n 155u 0 5n
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
set wr_singlescale
set wr_vecnames
wrdata cal_supply_step_wave.txt v(vin) v(vout) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(clk) v(cmp) v(xdut.filt) v(xdut.ref)
.endc

.end
