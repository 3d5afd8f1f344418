squarer input offset, both squarers with the chip's source impedances and loads

vdd vdd 0 {vdd}
vss vss 0 0

* vin through the 1 kOhm pin resistance
vvin vin_src 0 1.0
rvin vin_src vin 1k

* vout through about 1/gm2 of the allpass output
vvout vout_src 0 1.0
rvout vout_src vout 20k

* vcm through 1 kOhm, with the 2 pF decoupling of the analog top
vvcm vcm_src 0 1.0
rvcm vcm_src vcm 1k
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

ven en_src 0 {vdd}
ren en_src en 1k

xsquare_in vin vcm en sq_in vdd vss squarer
xsquare_out vout vcm en sq_out vdd vss squarer
xxor sq_in sq_out duty en vdd vss 0 phase_xor
xfilter duty filt ref vdd vss 0 phase_filter

.control
set num_threads=1
save v(sq_in) v(sq_out) v(vcm) v(vdd)

* the squarer has no latch and no dc feedback, so its operating point is unique and
* each step is decided by op; the output swing 0.5 mV either side of the found
* offset is printed to show that the decision is not marginal
op
let level = v(vcm)
set vcenter = "$&level"
let level = v(vdd)
set vsupply = "$&level"

* both searches at once; the two inputs share only vcm, which carries no dc current
set low_in = -40e-3
set high_in = 40e-3
set low_out = -40e-3
set high_out = 40e-3
repeat 16
  let middle_in = ($low_in + $high_in) / 2
  let middle_out = ($low_out + $high_out) / 2
  set middle_in = "$&middle_in"
  set middle_out = "$&middle_out"
  let level = $vcenter + $middle_in
  alter vvin dc = $&level
  let level = $vcenter + $middle_out
  alter vvout dc = $&level
  op
  let decision_in = v(sq_in) gt $vsupply / 2
  let decision_out = v(sq_out) gt $vsupply / 2
  if decision_in
    set high_in = $middle_in
  else
    set low_in = $middle_in
  end
  if decision_out
    set high_out = $middle_out
  else
    set low_out = $middle_out
  end
end

* a search that ends at a bound found no trip point
let offset_in = ($low_in + $high_in) / 2
let offset_out = ($low_out + $high_out) / 2
let railed = (abs(offset_in) gt 39e-3) | (abs(offset_out) gt 39e-3)
set railed = "$&railed"
if $railed
  echo "squarer_offset: no trip point within 40 mV of vcm, so no offset is printed"
end
set offset_in = "$&offset_in"
set offset_out = "$&offset_out"

* decisiveness
let level = $vcenter + $offset_in - 0.5e-3
alter vvin dc = $&level
let level = $vcenter + $offset_out - 0.5e-3
alter vvout dc = $&level
op
let swing_in = v(sq_in)
let swing_out = v(sq_out)
set below_in = "$&swing_in"
set below_out = "$&swing_out"
let level = $vcenter + $offset_in + 0.5e-3
alter vvin dc = $&level
let level = $vcenter + $offset_out + 0.5e-3
alter vvout dc = $&level
op
let swing_in = v(sq_in) - $below_in
let swing_out = v(sq_out) - $below_out
echo "squarer_in_swing_1mv_v = $&swing_in"
echo "squarer_out_swing_1mv_v = $&swing_out"

let offset_in_mv = 1e3 * $offset_in
let offset_out_mv = 1e3 * $offset_out
if $railed = 0
  echo "squarer_in_offset_mv = $&offset_in_mv"
  echo "squarer_out_offset_mv = $&offset_out_mv"
end
.endc

.end
