phase_buffer driving the apf input of a second section, at 90 and at 60 degrees

* the buffer copies section a's reference and drives section b's allpass at the code that b lands
* on at each target. b's squarer senses the buffer input, so the code is searched on the phase from
* in to b's z, which carries the buffer's lag as a calibrated section b does

vdd vdd 0 {vdd}
vbuffer_supply vdd_buffer 0 {vdd}

* section a's reference, ptat into a dac diode
biref_a iref_a 0 i = 5u*(temper+273.15)/300.15
riref_a iref_a 0 10meg
ciref_a iref_a 0 1p

* section a's allpass drives the buffer, its input through 1 kOhm as the vin pin, and its z
* loaded with the 50 ff output load and two squarer inputs; it takes b's code and target, near
* where a lands. the buffer's input current goes through an ammeter
vsignal signal_src 0 dc 1.0 ac 1 sin(1.0 0.15 2e6)
rsignal signal_src vin_a 1k
xdac_a iref_a ib_a code0 code1 code2 code3 code4 code5 vdd 0 cal_dac
xapf_a vin_a vcm in in xp_a ib_a vdd 0 sel_b apf_a
cload_a in 0 110f
rxp_a xp_a xp_src 10k
vinput in in_buffer 0
xbuffer in_buffer out iref_a vdd_buffer 0 phase_buffer
vload out vin_b 0
itest 0 out dc 0 ac 0

* section b's allpass on its own reference and code, z loaded as in a section
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
ccommon vcm 0 2p
biref_b iref_b 0 i = 5u*(temper+273.15)/300.15
riref_b iref_b 0 10meg
ciref_b iref_b 0 1p
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vsel sel_b 0 0
xdac_b iref_b ib_b code0 code1 code2 code3 code4 code5 vdd 0 cal_dac
xapf_b vin_b vcm z_b z_b xp_b ib_b vdd 0 sel_b apf_b
cload_b z_b 0 80f
rxp_b xp_b xp_src 10k
vxp xp_src 0 1.0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(in) v(out) i(vbuffer_supply) v(z_b) i(vload) i(vinput) v(xbuffer.feedback) i(v.xbuffer.vprobe)

* figures carried across analyses live in the constant plot, so they are made before the first one.
* the code and the target are set by alter, since a reset re-reads the deck and costs more than
* the analyses
let code = 0
let weight = 0
let trial = 0
let rest = 0
let level = 0
let trip = 0
let cin_worst = 0
let zout = 0
let pm_worst = 180

* dc at a's z, near 1.0 V
op
let offset_mv = 1e3*(v(out) - v(in))
let out_dc_v = v(out)
let iref_ua = 1e6*@biref_a[i]
let level = v(vdd)
set supply = "$&level"
echo "offset_mv = $&offset_mv"
echo "out_dc_v = $&out_dc_v"
echo "iref_ua = $&iref_ua"

foreach target 90 60
  let level = 0
  let trip = 180*0.50311
  if $target eq 60
    let level = $supply
    let trip = 180*(1 - 0.66533)
  end
  alter vsel dc = $&level

  * code search, the last code whose phase from in to b's z is at or below the detector's trip
  * point. a code either way moves the lag by under 0.01 degree
  let code = 0
  let weight = 32
  while weight >= 1
    let trial = code + weight
    let rest = trial
    foreach bit 0 1 2 3 4 5
      let level = $supply*(rest - 2*floor(rest/2))
      alter vcode$bit dc = $&level
      let rest = floor(rest/2)
    end
    ac lin 1 2e6 2e6
    if 180/pi*ph(v(z_b)/v(in)) le trip
      let code = trial
    end
    let weight = weight/2
  end
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = $supply*(rest - 2*floor(rest/2))
    alter vcode$bit dc = $&level
    let rest = floor(rest/2)
  end
  echo "code{$target} = $&code"

  * input capacitance, what the buffer adds at section a's z
  ac lin 1 2e6 2e6
  let cin = 1e15*imag(i(vinput)/v(in))/(2*pi*2e6)
  let cin_worst = cin_worst + (cin - cin_worst)*(cin gt cin_worst)

  * 150 mV at 2 MHz
  tran 2n 3u 0 2n
  wrdata buffer{$target}_wave.txt v(in) v(out) i(vbuffer_supply)

  * output impedance at 2 MHz, with the current into b's input taken off the test current. it is
  * the buffer's own, the same at both targets
  alter vsignal acmag = 0
  alter itest acmag = 1
  if $target eq 90
    ac lin 1 2e6 2e6
    let zout = mag(v(out)/(1 - i(vload)))
  end

  * loop gain by middlebrook's double injection at the probe in the feedback path, a current into
  * out and then a voltage in series with the probe. the return gate loads the probe near the
  * crossover, and a voltage injection alone reads the margin about 2.5 degrees high
  ac dec 20 1e5 1e10
  let current_forward = -i(v.xbuffer.vprobe)
  let ti = (1 - current_forward)/current_forward
  set current_plot = $curplot
  alter itest acmag = 0
  alter @v.xbuffer.vprobe[acmag] = 1
  ac dec 20 1e5 1e10
  let tv = -v(out)/v(xbuffer.feedback)
  let loop = (tv*{$current_plot}.ti - 1)/(tv + {$current_plot}.ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossover when loop_db = 0 fall = 1
  meas ac crossover_deg find loop_deg at = crossover
  let pm = 180 + crossover_deg
  let pm_worst = pm_worst + (pm - pm_worst)*(pm lt pm_worst)
  let crossover_mhz = crossover/1e6
  echo "pm{$target}_deg = $&pm"
  echo "crossover{$target}_mhz = $&crossover_mhz"
  alter @v.xbuffer.vprobe[acmag] = 0
  alter vsignal acmag = 1
end

* the worse target
echo "pm_deg = $&pm_worst"
echo "zout_ohm = $&zout"
echo "cin_ff = $&cin_worst"
.endc

.end
