bhira_phase supply rejection at 1 MHz, at the code that gives the target phase in AC

.include circuit/bhira_phase.spice

.param dac_code=0 target_high=0
.param signal_ac=1 supply_ac=0

* supply, with its own AC drive
vdd vdd 0 dc {vdd} ac {supply_ac}

* signal source through 1 kOhm
vsignal signal_src 0 dc 1.0 ac {signal_ac}
rsignal signal_src vin 1k

.include benches/held_code.inc

.control
* made before the first analysis, so they live in the constant plot
let target_deg = 90
let code = 0
let weight = 32
let trial = 0
let phase = 0

* target from the level of target_held: 90 degrees, or 60 with target high
op
if v(target_held) gt v(vdd)/2
  let target_deg = 60
end

* binary search for the last code at or below the target
while weight >= 1
  let trial = code + weight
  alterparam dac_code = $&trial
  reset
  ac lin 1 2e6 2e6
  let phase = ph(v(vout)/v(vin))*180/pi
  if phase le target_deg
    let code = trial
  end
  let weight = weight/2
end

* supply to output at the found code
alterparam dac_code = $&code
alterparam signal_ac = 0
alterparam supply_ac = 1
reset
ac lin 1 1e6 1e6
let psrr_db = -db(v(vout))
echo "code = $&code"
echo "psrr_db = $&psrr_db"
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
.endc

.end
