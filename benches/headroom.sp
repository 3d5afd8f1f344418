headroom of apf at the signal troughs and crests, at the code that calibration lands on at 150 mV

* one apf closes the allpass for the code search, a second has vin and z forced for the sweep.
* vdsat is read from diode-connected bench replicas of the same size, each fed by a cccs with the
* device's design share of the measured i_b, so the bench reads the same on an extracted netlist.
* the mirrors carry signal current, so their replicas give the quiescent vdsat, an estimate

.param dac_code=0
vcode0 bit0 0 {vdd*(floor(dac_code/1) - 2*floor(dac_code/2))}
vcode1 bit1 0 {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}
vcode2 bit2 0 {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}
vcode3 bit3 0 {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}
vcode4 bit4 0 {vdd*(floor(dac_code/16) - 2*floor(dac_code/32))}
vcode5 bit5 0 {vdd*(floor(dac_code/32) - 2*floor(dac_code/64))}

vsupply vdd 0 {vdd}

* allpass for the search, 150 mV at 2 MHz through 1 kOhm, 50 fF and two squarer inputs on z
vsignal signal_src 0 dc 1.0 sin(1.0 0.15 2e6)
rsignal signal_src vin_search 1k
vcommon vcm_src 0 1.0
rcommon vcm_src vcm_search 1k
ccommon vcm_search 0 2p
biref_search iref_search 0 i = 5u*(temper+273.15)/300.15
riref_search iref_search 0 10meg
ciref_search iref_search 0 1p
xdac_search iref_search ib_search bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
xapf_search vin_search vcm_search z_search z_search xp_search ib_search vdd 0 0 apf
cload_search z_search 0 80f
rxp_search xp_search xp_search_src 10k
vxp_search xp_search_src 0 1.0

* apf with vin and z forced
vcm vcm 0 1.0
vin vin 0 1.0
vz z 0 1.0
vxm xm 0 1.0
rxp xp xpsrc 10k
vxp xpsrc 0 1.0
biref iref 0 i = 5u*(temper+273.15)/300.15
riref iref 0 10meg
xdac iref ibdac bit0 bit1 bit2 bit3 bit4 bit5 vdd 0 cal_dac
vmeas ibdac ib 0
xapf vin vcm z xm xp ib vdd 0 0 apf

* replicas
ftail1 vdd rtail1 vmeas 0.605
xrtail1 rtail1 rtail1 0 0 sky130_fd_pr__nfet_01v8 w=46 l=1 ad=13.34 as=13.34 pd=92.58 ps=92.58
ftail2 vdd rtail2 vmeas 0.55
xrtail2 rtail2 rtail2 0 0 sky130_fd_pr__nfet_01v8 w=41.8 l=1 ad=12.122 as=12.122 pd=84.18 ps=84.18
fsource1 rsource1 0 vmeas 1.272
xrsource1 rsource1 rsource1 vdd vdd sky130_fd_pr__pfet_01v8 w=34.6 l=4 ad=10.034 as=10.034 pd=69.78 ps=69.78
fsource2 rsource2 0 vmeas 1.154
xrsource2 rsource2 rsource2 vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38
fsource2p rsource2p 0 vmeas 1.154
xrsource2p rsource2p rsource2p vdd vdd sky130_fd_pr__pfet_01v8 w=62.8 l=4 ad=18.212 as=18.212 pd=126.18 ps=126.18
fmirror1 vdd rmirror1 vmeas 0.667
xrmirror1 rmirror1 rmirror1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
fmirror2 vdd rmirror2 vmeas 0.604
xrmirror2 rmirror2 rmirror2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
fmirror2p vdd rmirror2p vmeas 0.604
xrmirror2p rmirror2p rmirror2p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the x+ pair's z-gated device drains into its mirror diode, so its own drain-source margin is read too
fpair2p vdd rpair2p vmeas 0.55
xrpair2p rpair2p rpair2p 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78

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
  save v(vin_search) v(z_search) v(vcm_search)
  tran 2n 5u 0 2n
  meas tran in_rise when v(vin_search)=v(vcm_search) rise=1 td=4u
  meas tran in_fall when v(vin_search)=v(vcm_search) fall=1 td=4u
  meas tran out_rise when v(z_search)=v(vcm_search) rise=1 td=$&in_rise
  meas tran out_fall when v(z_search)=v(vcm_search) fall=1 td=$&in_fall
  let edges = 360 - 180*2e6*(out_rise - in_rise + out_fall - in_fall)
  if edges le trip
    let code = trial
  end
  let weight = weight/2
end
echo "code = $&code"

* sweep of vin and z over the signal range at that code
alterparam dac_code = $&code
reset
save all @m.xrtail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrtail2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrsource1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsource2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrsource2p.msky130_fd_pr__pfet_01v8[vdsat] @m.xrmirror2p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrmirror1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmirror2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrpair2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vin 0.85 1.15 0.025 vz 0.85 1.15 0.025

let sat_tail1 = abs(@m.xrtail1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail2 = abs(@m.xrtail2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_source1 = abs(@m.xrsource1.msky130_fd_pr__pfet_01v8[vdsat])
let sat_source2 = abs(@m.xrsource2.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mirror1 = abs(@m.xrmirror1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_mirror2 = abs(@m.xrmirror2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_source2p = abs(@m.xrsource2p.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mirror2p = abs(@m.xrmirror2p.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pair2p = abs(@m.xrpair2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])

* tails
let tail1 = min(vecmin(v(xapf.source1a) - sat_tail1), vecmin(v(xapf.source1b) - sat_tail1))
let tail2 = min(vecmin(v(xapf.source2ma) - sat_tail2), vecmin(v(xapf.source2mb) - sat_tail2))
let tail2 = min(tail2, vecmin(v(xapf.source2pa) - sat_tail2))
let tail2 = min(tail2, vecmin(v(xapf.source2pb) - sat_tail2))

* sources and mirrors
let sources = vecmin(v(vdd) - v(z) - sat_source1)
let sources = min(sources, vecmin(v(vdd) - v(xapf.mirror1) - sat_source1))
let sources = min(sources, vecmin(v(vdd) - v(xm) - sat_source2))
let sources = min(sources, vecmin(v(vdd) - v(xapf.mirror2m) - sat_source2))
let sources = min(sources, vecmin(v(vdd) - v(xp) - sat_source2p))
let sources = min(sources, vecmin(v(vdd) - v(xapf.mirror2p) - sat_source2p))
let sources = min(sources, vecmin(v(z) - sat_mirror1))
let sources = min(sources, vecmin(v(xm) - sat_mirror2))
let sources = min(sources, vecmin(v(xp) - sat_mirror2p))

* x+ pair, z-gated device
let pair = vecmin(v(xapf.mirror2p) - v(xapf.source2pa) - sat_pair2p)

let tail1_margin_mv = 1000 * tail1
let tail2_margin_mv = 1000 * tail2
let source_margin_mv = 1000 * sources
let xp_pair_margin_mv = 1000 * pair
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "xp_pair_margin_mv = $&xp_pair_margin_mv"
.endc
.end
