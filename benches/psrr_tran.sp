bhira_phase supply rejection at 1 MHz in a transient with the 150 mV signal present

.include circuit/bhira_phase.spice

.param dac_code=0 target_high=0
.param ripple=0

* supply, 50 mV of 1 MHz ripple in the transient
vdd vdd 0 dc {vdd} ac 0 sin({vdd} {ripple} 1e6)

* signal source through 1 kOhm
vsignal signal_src 0 dc 1.0 ac 1 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k

.include benches/held_code.inc

.control
* binary search for the last code at or below 90 degrees
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  alterparam dac_code = $&trial
  reset
  ac lin 1 2e6 2e6
  let phase = ph(v(vout)/v(vin))*180/pi
  if phase le 90
    let code = trial
  end
  let weight = weight/2
end

* transient at the found code
alterparam dac_code = $&code
alterparam ripple = 0.05
reset
tran 2n 12u 0 2n
set wr_singlescale
set wr_vecnames
wrdata psrr_tran_wave.txt v(vin) v(vout) v(vdd)
echo "code = $&code"
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
.endc

.end
