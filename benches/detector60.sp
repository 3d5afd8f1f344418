phase detector chain at the 60 degree target, from the sines to the strobed decision

.param lag=58 target_high=1

.include benches/detector.inc

.control
set num_threads=1
* tight truncation control, with the strobe grid of detector.inc, so the strobe's regeneration
* is resolved in every run
option trtol=1
save v(filt) v(ref) v(cmp) v(vdd) i(vdd)

tran 0.5n 16.3u
let difference = v(filt) - v(ref)
meas tran offset_low avg difference from=12u to=15u
meas tran filt_max max v(filt) from=14u to=15u
meas tran filt_min min v(filt) from=14u to=15u
meas tran idd avg i(vdd) from=2u to=15u
meas tran decision_low find v(cmp) at=16.2u
set idd = "$&idd"
set offset_low = "$&offset_low"
let ripple = 1e3 * (filt_max - filt_min)
set ripple = "$&ripple"
let cmp_low = decision_low gt v(vdd)[0] / 2
set cmp_low = "$&cmp_low"

alterparam lag=62
reset
tran 0.5n 16.3u
let difference = v(filt) - v(ref)
meas tran offset_high avg difference from=12u to=15u
meas tran decision_high find v(cmp) at=16.2u
let cmp_high = decision_high gt v(vdd)[0] / 2

let zero = 58 + 4 * $offset_low / ($offset_low - offset_high)
let idd_ua = -1e6 * $idd
echo "cmp_58deg = $cmp_low"
echo "cmp_62deg = $&cmp_high"
echo "detector_zero60_deg = $&zero"
echo "ripple60_mv = $ripple"
echo "idd_detector60_ua = $&idd_ua"
.endc

.end
