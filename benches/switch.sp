apf series switch of the 60-degree units, on resistance and overdrive at the vin trough

* the switches are measured through the ports: the admittance from vin to z with sel high less
* that with sel low is the three switched branches, each a series R_on and C, so R_on C is its
* real part over its imaginary part over w. The threshold comes from R_on at two levels of vin,
* by the linear extrapolation of the conductance.

.param vin_dc=0.85 sel_level=1
.param frequency=20e6

vsupply vdd 0 {vdd}
vcommon vcm_src 0 1.0
rcommon vcm_src vcm 1k
ccommon vcm 0 2p
vsel sel 0 {sel_level*vdd}

* bias near the calibrated current
iib 0 ib 6u

* vin forced at the trough, z forced at its dc
vforce_in vin 0 dc {vin_dc} ac 1
vforce_z zforced 0 1.0
vsense zforced z 0
rxp xp xp_src 10k
vxp xp_src 0 1.0
xapf vin vcm z z xp ib vdd 0 sel apf

.control
let w = 2*pi*2e7
set index = 0
foreach level 0.85 0.95
  alterparam vin_dc = $level
  alterparam sel_level = 1
  reset
  ac lin 1 20e6 20e6
  let on_real = real(i(vsense))
  let on_imag = imag(i(vsense))
  set on_real = "$&on_real"
  set on_imag = "$&on_imag"
  alterparam sel_level = 0
  reset
  ac lin 1 20e6 20e6
  let w = 2*pi*2e7
  let delta_real = $on_real - real(i(vsense))
  let delta_imag = $on_imag - imag(i(vsense))
  let tau = delta_real/(w*delta_imag)
  let capacitance = -delta_imag*(1 + (w*tau)^2)/(3*w)
  let resistance = tau/capacitance
  set tau_$index = "$&tau"
  set capacitance_$index = "$&capacitance"
  set resistance_$index = "$&resistance"
  let next = $index + 1
  set index = "$&next"
end

let switch_rc_ns = 1e9*$tau_0
let c_switched_pf = 1e12*$capacitance_0
let switch_ron_ohm = $resistance_0
let conductance_low = 1/$resistance_0
let conductance_high = 1/$resistance_1
let switch_overdrive_mv = 1e3*0.1*conductance_low/(conductance_high - conductance_low)
echo "switch_rc_ns = $&switch_rc_ns"
echo "switch_overdrive_mv = $&switch_overdrive_mv"
echo "switch_ron_ohm = $&switch_ron_ohm"
echo "c_switched_pf = $&c_switched_pf"
.endc

.end
