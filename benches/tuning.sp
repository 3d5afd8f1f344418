bhira_phase tuning at 150 mV, landing code and drift at a held code

.include circuit/bhira_phase.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0

vdd vdd 0 {vdd}

* signal and common mode, each through 1 kOhm
vsignal signal_src 0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* reference current, 10 MOhm parallel 1 pF
iref iref 0 5u
riref iref 0 10meg
ciref iref 0 1p

* code from the bench; detector held off by en low and done high
vcode0 code0 0 {vdd*bit0}
vcode1 code1 0 {vdd*bit1}
vcode2 code2 0 {vdd*bit2}
vcode3 code3 0 {vdd*bit3}
vcode4 code4 0 {vdd*bit4}
vcode5 code5 0 {vdd*bit5}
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
  let b0 = floor(trial/1) - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16) - 2*floor(trial/32)
  let b5 = floor(trial/32) - 2*floor(trial/64)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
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
  let b0 = floor($point/1) - 2*floor($point/2)
  let b1 = floor($point/2) - 2*floor($point/4)
  let b2 = floor($point/4) - 2*floor($point/8)
  let b3 = floor($point/8) - 2*floor($point/16)
  let b4 = floor($point/16) - 2*floor($point/32)
  let b5 = floor($point/32) - 2*floor($point/64)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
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
let b0 = floor(code/1) - 2*floor(code/2)
let b1 = floor(code/2) - 2*floor(code/4)
let b2 = floor(code/4) - 2*floor(code/8)
let b3 = floor(code/8) - 2*floor(code/16)
let b4 = floor(code/16) - 2*floor(code/32)
let b5 = floor(code/32) - 2*floor(code/64)
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
alterparam bit4 = $&b4
alterparam bit5 = $&b5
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
