* the z-node loop of an allpass cell alone; each deck wraps its cell as apf_under_test and sets
* replica_unit, the side of a mim unit that extracts as one of the cell's fixed units

* two copies of the cell, each biased from its own bench current with 10 MOhm parallel 1 pF.
* xclosed is the allpass with x- tied to z, and sets the bias: a search on the current for
* 90 degrees from vin to z at 2.000 MHz. xopen is broken at x-, z is driven by the test source
* at its operating point and x- feeds a replica of the load that z sees in the closed allpass
* (four mim units of replica_unit to vin, vin's 1 kohm source and the 50 ff output load), closed
* at dc through a large inductor. loop gain = -v(x-)/v(z). the replica leaves out the device and
* wiring capacitance of z itself, which is small beside the 4 pf

.param ib_bias = 10u

vsupply vdd 0 {vdd}

* allpass closed, for the bias search
vsignal sig 0 dc 1.0 ac 1
rsignal sig vin 1k
vcommon cmsrc 0 1.0
rcommon cmsrc vcm 1k
cload z 0 50f
rxp xp xpsrc 10k
vxp xpsrc 0 1.0
iib 0 ib {ib_bias}
rib ib 0 10meg
cib ib 0 1p
xclosed vin vcm z z xp ib vdd 0 0 apf_under_test

* loop broken at x-
vsignal_open sig_open 0 1.0
rsignal_open sig_open vin_open 1k
vcommon_open cmsrc_open 0 1.0
rcommon_open cmsrc_open vcm_open 1k
rxp_open xp_open xpsrc_open 10k
vxp_open xpsrc_open 0 1.0
iib_open 0 ib_open {ib_bias}
rib_open ib_open 0 10meg
cib_open ib_open 0 1p
xopen vin_open vcm_open z_open xm_open xp_open ib_open vdd 0 0 apf_under_test

* test source at z, its dc taken from the replica node so that the operating point is the closed loop's
etest zdc 0 zr 0 1
vtest z_open zdc dc 0 ac 1

* replica load on x-, closed at dc
xcap_replica1 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w={replica_unit} l={replica_unit}
xcap_replica2 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w={replica_unit} l={replica_unit}
xcap_replica3 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w={replica_unit} l={replica_unit}
xcap_replica4 xm_open vin_replica sky130_fd_pr__cap_mim_m3_1 w={replica_unit} l={replica_unit}
rin_replica vin_replica 0 1k
cload_replica xm_open 0 50f
lclose xm_open zr 1e3
czr zr 0 1

.control
set num_threads=1

* bisection on log(ib) for 90 degrees at 2.000 MHz, where the phase rises with the current
let low = 1e-6
let high = 100e-6
let step = 0
while step < 24
  let trial = sqrt(low * high)
  alterparam ib_bias = $&trial
  reset
  save v(vin) v(z)
  ac lin 1 2e6 2e6
  let phase = 180 / pi * ph(v(z) / v(vin))
  if phase lt 90
    let low = trial
  else
    let high = trial
  end
  let step = step + 1
end

* the vectors of an analysis go with its plot, so the current is kept as a variable
let ib_found = sqrt(low * high)
let ib_ua = 1e6 * ib_found
set ib_text = "$&ib_ua"
alterparam ib_bias = $&ib_found
reset
save v(vin) v(z) v(xm_open) v(z_open)
ac lin 1 2e6 2e6
let search_phase_deg = 180 / pi * ph(v(z) / v(vin))
echo "ib_ua = $ib_text"
echo "search_phase_deg = $&search_phase_deg"

* a search pinned at either end of its range prints no margin
if abs(search_phase_deg - 90) lt 0.5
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
else
  echo "bias search did not bracket 90 degrees between 1 and 100 uA"
end
.endc
