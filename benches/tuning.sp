bhira_phase tuning at 150 mV, landing code and drift at a held code

.include circuit/bhira_phase.spice

.param dac_code=0

vdd vdd 0 {vdd}

* signal and common mode, each through 1 kOhm
vsignal signal_src 0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* reference current, ptat, 10 MOhm parallel 1 pF
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p

* code from the bench; detector held off by en low and done high
vcode0 code0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 code1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 code2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 code3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 code4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 code5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}
venable en 0 0
vdone done 0 {vdd}
vclock clk 0 {vdd}

* loads
cload vout 0 50f
riout iout iout_src 10k
viout iout_src 0 1.0

xdut vdd 0 vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp bhira_phase

.save v(vin) v(vout)

.control
let omega = 2*pi*2e6

* the phase is the fundamental of vout over vin, projected on 6 whole cycles after 2 us
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  alterparam dac_code = $&trial
  reset
  tran 2n 5u 0 2n
  linearize v(vin) v(vout)
  let window = time ge 2u
  let zin = mean(window*v(vin)*cos(omega*time)) - j(mean(window*v(vin)*sin(omega*time)))
  let zout = mean(window*v(vout)*cos(omega*time)) - j(mean(window*v(vout)*sin(omega*time)))
  let phase = ph(zout/zin)*180/pi
  if phase le 90
    let code = trial
  end
  let weight = weight/2
end
echo "code = $&code"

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
alterparam dac_code = $&code
* reset reloads the corner temperature, so the option comes after it
foreach held_temp 125 -40
  reset
  option temp = $held_temp
  tran 2n 5u 0 2n
  linearize v(vin) v(vout)
  let window = time ge 2u
  let zin = mean(window*v(vin)*cos(omega*time)) - j(mean(window*v(vin)*sin(omega*time)))
  let zout = mean(window*v(vout)*cos(omega*time)) - j(mean(window*v(vout)*sin(omega*time)))
  let phase = ph(zout/zin)*180/pi
  if $held_temp gt 0
    echo "phase_held_hot_deg = $&phase"
  else
    echo "phase_held_cold_deg = $&phase"
  end
end
.endc

.end
