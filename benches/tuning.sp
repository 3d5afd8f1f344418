bhira_phase tuning at 150 mV, landing code and drift at a held code, at either target

.include circuit/bhira_phase.spice

.param dac_code=0 target_high=0

vdd vdd 0 {vdd}

* signal through 1 kOhm
vsignal signal_src 0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k

.include benches/held_code.inc

* die temperature, read back to pick the far end of the range
btemperature die_temp 0 v = temper

.save v(vin) v(vout) v(vcm) v(die_temp) v(vdd) v(target_held)

.control
let omega = 2*pi*2e6

* figures carried across analyses live in the constant plot, so they are made before the first one
let corner_temp = 0
let iref_ua = 0
let edges = 0
let phase_landing = 0
let phase_edges = 0
let lsb = 0
let phase_hot = 0
let iref_hot = 0
let phase_cold = 0
let iref_cold = 0
let far_temp = 125

* the search keeps the last code whose edge phase is at or below the detector's trip point, as the
* calibration does, so the held-code runs hold the code that a cal run lands on. the trip is
* 180 x 0.50311 degrees at 90, the ratio of the phase_filter reference divider, and
* 180 x (1 - 0.66533) at 60, where the xnor's duty falls as the phase rises
let trip = 180*0.50311
let code = 0
let weight = 32
let trial = 0
op
if v(target_held) gt v(vdd)/2
  let trip = 180*(1 - 0.66533)
end
while weight >= 1
  let trial = code + weight
  alterparam dac_code = $&trial
  reset
  tran 2n 5u 0 2n
  let corner_temp = v(die_temp)[0]
  let iref_ua = 1e6*@biref[i]
  meas tran in_rise when v(vin)=v(vcm) rise=1 td=4u
  meas tran in_fall when v(vin)=v(vcm) fall=1 td=4u
  meas tran out_rise when v(vout)=v(vcm) rise=1 td=$&in_rise
  meas tran out_fall when v(vout)=v(vcm) fall=1 td=$&in_fall
  let edges = 360 - 180*2e6*(out_rise - in_rise + out_fall - in_fall)
  if edges le trip
    let code = trial
  end
  let weight = weight/2
end
echo "code = $&code"
echo "iref_corner_ua = $&iref_ua"

* phase step and harmonic bias at the landing code
* the edge phase is what an ideal detector sees, from the crossings of vin and vout through vcm
foreach step 0 1
  let point = code + $step
  if point le 63
    alterparam dac_code = $&point
    reset
    tran 2n 5u 0 2n
    meas tran in_rise when v(vin)=v(vcm) rise=1 td=4u
    meas tran in_fall when v(vin)=v(vcm) fall=1 td=4u
    meas tran out_rise when v(vout)=v(vcm) rise=1 td=$&in_rise
    meas tran out_fall when v(vout)=v(vcm) fall=1 td=$&in_fall
    let edges = 360 - 180*2e6*(out_rise - in_rise + out_fall - in_fall)
    linearize v(vin) v(vout)
    let window = time ge 2u
    let zin = mean(window*v(vin)*cos(omega*time)) - j(mean(window*v(vin)*sin(omega*time)))
    let zout = mean(window*v(vout)*cos(omega*time)) - j(mean(window*v(vout)*sin(omega*time)))
    let phase = ph(zout/zin)*180/pi
    if $step eq 0
      let phase_landing = phase
      let phase_edges = edges
    else
      let lsb = phase - phase_landing
    end
  end
end
let harmonic_bias = phase_edges - phase_landing
echo "phase_landing_deg = $&phase_landing"
echo "phase_edges_deg = $&phase_edges"
echo "harmonic_bias_deg = $&harmonic_bias"
echo "lsb_deg = $&lsb"

* phase at the ends and the middle of the range
foreach point 2 32 61
  alterparam dac_code = $point
  reset
  tran 2n 5u 0 2n
  linearize v(vin) v(vout)
  let window = time ge 2u
  let zin = mean(window*v(vin)*cos(omega*time)) - j(mean(window*v(vin)*sin(omega*time)))
  let zout = mean(window*v(vout)*cos(omega*time)) - j(mean(window*v(vout)*sin(omega*time)))
  let phase = ph(zout/zin)*180/pi
  echo phase_code{$point}_deg = $&phase
end

* code held, temperature moved to the ends of the range
* the far end is the one farther from the corner temperature
alterparam dac_code = $&code
if corner_temp gt 42.5
  let far_temp = -40
end

* reset reloads the corner temperature, so the option comes after it
foreach held_temp 125 -40
  reset
  option temp = $held_temp
  tran 2n 5u 0 2n
  let iref_ua = 1e6*@biref[i]
  linearize v(vin) v(vout)
  let window = time ge 2u
  let zin = mean(window*v(vin)*cos(omega*time)) - j(mean(window*v(vin)*sin(omega*time)))
  let zout = mean(window*v(vout)*cos(omega*time)) - j(mean(window*v(vout)*sin(omega*time)))
  let phase = ph(zout/zin)*180/pi
  if $held_temp gt 0
    let phase_hot = phase
    let iref_hot = iref_ua
  else
    let phase_cold = phase
    let iref_cold = iref_ua
  end
end

let phase_far = phase_hot
let iref_far = iref_hot
if far_temp lt 0
  let phase_far = phase_cold
  let iref_far = iref_cold
end
echo "phase_held_hot_deg = $&phase_hot"
echo "iref_held_hot_ua = $&iref_hot"
echo "phase_held_cold_deg = $&phase_cold"
echo "iref_held_cold_ua = $&iref_cold"
echo "held_far_temp = $&far_temp"
echo "phase_held_far_deg = $&phase_far"
echo "iref_held_far_ua = $&iref_far"
.endc

.end
