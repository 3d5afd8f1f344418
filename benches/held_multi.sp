bhira_multiphase at the codes that give the target phases in AC, both at 90 degrees: supply rejection at vout_b at 1 MHz and THD at 150 mV

.include circuit/bhira_phase_a.spice
.include circuit/bhira_phase_b.spice
.include circuit/bhira_multiphase.spice

.param code_a=0 code_b=0 target_a_high=0 target_b_high=0
.param signal_ac=1 supply_ac=0

* supply, with its own AC drive
vdd vdd 0 dc {vdd} ac {supply_ac}

* signal source through 1 kOhm; the sine is for the transient alone
vsignal signal_src 0 dc 1.0 ac {signal_ac} sin(1.0 0.15 2e6)
rsignal signal_src vin 1k

* common mode, 1.0 V through 1 kOhm
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k

* one ptat reference current for each section, each 10 MOhm parallel 1 pF
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p

* codes from the bench; detectors held off by en low, done high and track low
vcode_a0 code_a0 0 {vdd*(floor(code_a/1) - 2*floor(code_a/2))}
vcode_a1 code_a1 0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
vcode_a2 code_a2 0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
vcode_a3 code_a3 0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
vcode_a4 code_a4 0 {vdd*(floor(code_a/16) - 2*floor(code_a/32))}
vcode_a5 code_a5 0 {vdd*(floor(code_a/32) - 2*floor(code_a/64))}
vcode_b0 code_b0 0 {vdd*(floor(code_b/1) - 2*floor(code_b/2))}
vcode_b1 code_b1 0 {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
vcode_b2 code_b2 0 {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
vcode_b3 code_b3 0 {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
vcode_b4 code_b4 0 {vdd*(floor(code_b/16) - 2*floor(code_b/32))}
vcode_b5 code_b5 0 {vdd*(floor(code_b/32) - 2*floor(code_b/64))}
venable en 0 0
vdone_a done_a 0 {vdd}
vdone_b done_b 0 {vdd}
vtrack track 0 0
vclock clk 0 {vdd}

* targets as the search logic holds them
vtarget_a target_held_a 0 {vdd*target_a_high}
vtarget_b target_held_b 0 {vdd*target_b_high}

* loads
cload_a vout_a 0 50f
cload_b vout_b 0 50f
riout_a iout_a iout_a_src 10k
viout_a iout_a_src 0 1.0
riout_b iout_b iout_b_src 10k
viout_b iout_b_src 0 1.0

xdut vdd 0 vin vcm vout_a vout_b iout_a iout_b iref_a iref_b clk en track
+ done_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cmp_a sq_in_a sq_out_a target_held_a
+ done_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cmp_b sq_in_b sq_out_b target_held_b
+ bhira_multiphase

.control
* made before the first analysis, so they live in the constant plot
let target_a_deg = 90
let target_b_deg = 90
let code = 0
let weight = 32
let trial = 0
let phase = 0
let found_a = 0
let found_b = 0

* targets from the levels of target_held_a and target_held_b
op
if v(target_held_a) gt v(vdd)/2
  let target_a_deg = 60
end
if v(target_held_b) gt v(vdd)/2
  let target_b_deg = 60
end

* a: the last code whose phase of vout_a against vin is at or below its target
while weight >= 1
  let trial = code + weight
  alterparam code_a = $&trial
  reset
  ac lin 1 2e6 2e6
  let phase = ph(v(vout_a)/v(vin))*180/pi
  if phase le target_a_deg
    let code = trial
  end
  let weight = weight/2
end
let found_a = code
alterparam code_a = $&found_a

* b at a's code: the last code whose phase of vout_b against vout_a is at or below its target
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  alterparam code_b = $&trial
  reset
  ac lin 1 2e6 2e6
  let phase = ph(v(vout_b)/v(vout_a))*180/pi
  if phase le target_b_deg
    let code = trial
  end
  let weight = weight/2
end
let found_b = code

* supply to vout_b at both codes
alterparam code_b = $&found_b
alterparam signal_ac = 0
alterparam supply_ac = 1
reset
ac lin 1 1e6 1e6
let psrr_b_db = -db(v(vout_b))
let psrr_a_db = -db(v(vout_a))
echo "code_a = $&found_a"
echo "code_b = $&found_b"
echo "psrr_b_db = $&psrr_b_db"
echo "psrr_a_db = $&psrr_a_db"

* 150 mV at both codes, for the distortion of each output
alterparam signal_ac = 1
alterparam supply_ac = 0
reset
tran 2n 6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata held_multi_wave.txt v(vin) v(vout_a) v(vout_b)
.endc

.end
