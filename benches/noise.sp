bhira_phase input-referred noise, 10 kHz to 10 MHz, at the code that gives 90 degrees in AC

.include circuit/bhira_phase.spice

.param dac_code=0 target_high=0

vdd vdd 0 {vdd}

* signal source through 1 kOhm
vsignal signal_src 0 dc 1.0 ac 1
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

* noise with the sparse solver, which KLU breaks
alterparam dac_code = $&code
option sparse
reset
noise v(vout) vsignal dec 40 10k 10meg 1
* the integrated noise plot is the current one after the analysis, with each device's share
print all > noise_totals.txt
let vn_in_uvrms = inoise_total*1e6
let vn_out_uvrms = onoise_total*1e6
echo "code = $&code"
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "vn_out_uvrms = $&vn_out_uvrms"
let iref_ua = 1e6*@biref[i]
echo "iref_ua = $&iref_ua"
.endc

.end
