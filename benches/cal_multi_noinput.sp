bhira_multiphase calibration with no signal at vin, both sections at 90 degrees, SAR logic in d_cosim

.include circuit/bhira_phase_a.spice
.include circuit/bhira_phase_b.spice
.include circuit/bhira_multiphase.spice

.param track_high=0 targets=9090

* no signal, vin held at 1.0 V through 1 kOhm
vsignal signal_src 0 1.0
rsignal signal_src vin 1k

.include benches/multiphase.inc

.control
* the same solver settings as the cal runs of one section
if @vclock[pulse][0] lt 1.9
  set xtrtol=2
end
tran 5n 180u 0 5n
let iref_a_ua = 1e6*@biref_a[i]
echo "iref_a_ua = $&iref_a_ua"
set wr_singlescale
set wr_vecnames
wrdata cal_multi_noinput_wave.txt v(vin) v(vout_a) v(vout_b) v(vcm) i(vdd) v(en) v(done) v(cal_error) v(done_a) v(done_b) v(cal_error_a) v(cal_error_b) v(clk) v(cmp_a) v(cmp_b) v(code_a0) v(code_a1) v(code_a2) v(code_a3) v(code_a4) v(code_a5) v(code_b0) v(code_b1) v(code_b2) v(code_b3) v(code_b4) v(code_b5) v(xdut.xsection_a.filt) v(xdut.xsection_a.ref) v(xdut.xsection_b.filt) v(xdut.xsection_b.ref)
.endc

.end
