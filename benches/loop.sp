z-node loop gain of apf at the code that calibration lands on at 150 mV

* two copies of apf, each with its own cal_dac on the same code. xclosed is the allpass with x-
* tied to z and sets the code by the search that the cal run makes, the last code whose edge phase
* at 150 mV is at or below the detector's trip point. xopen is broken at x-: z is driven by the test source at its
* operating point, and x- feeds a replica of the load that z sees in the top (four 22.2 um mim
* units to vin, 4.0 pf as the drawn capacitor extracts, vin's 1 kohm source, the 50 ff output load
* and 30 ff for the squarer input and wiring), closed at dc through a large inductor.
* loop gain = -v(x-)/v(z)

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}

* allpass closed, for the code search
vsignal signal_src 0 dc 1.0 sin(1.0 0.15 2e6)
rsignal signal_src vin 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
ccommon vcm 0 2p
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
ciref iref 0 1p
xdac_closed iref ib bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xclosed vin vcm z z xp ib vdd 0 0 apf
cload z 0 80f
rxp xp xp_src 10k
vxp xp_src 0 1.0

* loop broken at x-
vsignal_open signal_open 0 1.0
rsignal_open signal_open vin_open 1k
vcommon_open vcm_open_src 0 1.0
rcommon_open vcm_open_src vcm_open 1k
ccommon_open vcm_open 0 2p
biref_open iref_open 0 i = 5u*(temper+273.15)/300.15
riref_open iref_open 0 10meg
ciref_open iref_open 0 1p
xdac_open iref_open ib_open bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xopen vin_open vcm_open z_open xm_open xp_open ib_open vdd 0 0 apf
rxp_open xp_open xp_open_src 10k
vxp_open xp_open_src 0 1.0

* test source at z, its dc taken from the replica node so that the operating point is the closed loop's
etest zdc 0 zr 0 1
vtest z_open zdc dc 0 ac 1

* replica load on x-, closed at dc
xcap_replica1 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_replica2 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_replica3 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcap_replica4 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rin_replica vin_replica 0 1k
cload_replica xm_open 0 80f
lclose xm_open zr 1e3
czr zr 0 1

.control
set num_threads=1
* last code whose edge phase at 150 mV is at or below the detector's trip point, as the calibration
* lands; the trip is 180 x 0.50311 degrees, the ratio of the phase_filter reference divider
let trip = 180*0.50311
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  alterparam dac_code = $&trial
  reset
  save v(vin) v(z) v(vcm)
  tran 2n 5u 0 2n
  meas tran in_rise when v(vin)=v(vcm) rise=1 td=4u
  meas tran in_fall when v(vin)=v(vcm) fall=1 td=4u
  meas tran out_rise when v(z)=v(vcm) rise=1 td=$&in_rise
  meas tran out_fall when v(z)=v(vcm) fall=1 td=$&in_fall
  let edges = 360 - 180*2e6*(out_rise - in_rise + out_fall - in_fall)
  if edges le trip
    let code = trial
  end
  let weight = weight/2
end
set code_found = "$&code"

* loop gain at that code
alterparam dac_code = $&code
reset
save v(xm_open) v(z_open)
ac dec 50 1e4 1e9
let loop = -v(xm_open) / v(z_open)
let mag_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
meas ac crossover when mag_db = 0 fall = 1
meas ac phase_at_crossover find phase_deg at = crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover / 1e6
let dc_gain_db = mag_db[0]
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "code = $code_found"
.endc
.end
