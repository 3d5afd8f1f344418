bhira_phase supply rejection at 1 MHz in a transient with the 150 mV signal present

.include circuit/bhira_phase.spice

.param dac_code=0
.param ripple=0

* supply, 50 mV of 1 MHz ripple in the transient
vdd vdd 0 dc {vdd} ac 0 sin({vdd} {ripple} 1e6)

* signal source and common mode, each through 1 kOhm
vsignal signal_src 0 dc 1.0 ac 1 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* reference current, ptat, 10 MOhm parallel 1 pF
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p

* code from the bench; detector held off by en low, done high and track low
vcode0 code0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 code1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 code2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 code3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 code4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 code5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}
venable en 0 0
vdone done 0 {vdd}
vtrack track 0 0
vclock clk 0 {vdd}

* loads
cload vout 0 50f
riout iout iout_src 10k
viout iout_src 0 1.0

.save v(vin) v(vout) v(vdd)

xdut vdd 0 vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp sq_in sq_out track bhira_phase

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
