headroom of apf at the signal troughs

* vdsat is read from diode-connected bench replicas of the same size, each fed by a cccs with the
* device's design share of the measured i_b; vds comes from the node voltages of apf. the mirrors
* and cascodes carry signal current, so their replicas give the quiescent vdsat, an estimate

* bias at each corner's 90-degree code (tt 20, slow_cold 20, fast_cold 8, slow_hot 53), picked
* from the temperature and supply so that one deck serves every corner
.param code_hot = 53
.param code_fast = 8
.param code_typical = 20
bcode code 0 v = temper > 75 ? code_hot : (temper < 0 && v(vdd) > 1.8 ? code_fast : code_typical)
bbit0 bit0 0 v = v(vdd) * (floor(v(code)) - 2 * floor(v(code) / 2))
bbit1 bit1 0 v = v(vdd) * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
bbit2 bit2 0 v = v(vdd) * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
bbit3 bit3 0 v = v(vdd) * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
bbit4 bit4 0 v = v(vdd) * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
bbit5 bit5 0 v = v(vdd) * (floor(v(code) / 32) - 2 * floor(v(code) / 64))

vsupply vdd 0 {vdd}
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
xapf vin vcm z xm xp ib vdd 0 apf

* replicas
ftail1 vdd rtail1 vmeas 1.21
xrtail1 rtail1 rtail1 0 0 sky130_fd_pr__nfet_01v8 w=45.4 l=1 ad=13.17 as=13.17 pd=91.38 ps=91.38
ftail2 vdd rtail2 vmeas 2.2
xrtail2 rtail2 rtail2 0 0 sky130_fd_pr__nfet_01v8 w=82.5 l=1 ad=23.92 as=23.92 pd=165.58 ps=165.58
fsource1 rsource1 0 vmeas 1.21
xrsource1 rsource1 rsource1 vdd vdd sky130_fd_pr__pfet_01v8 w=60.5 l=1 ad=17.54 as=17.54 pd=121.58 ps=121.58
fsource2 rsource2 0 vmeas 2.2
xrsource2 rsource2 rsource2 vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58
fcascode1 rcascode1 0 vmeas 0.605
xrcascode1 rcascode1 rcascode1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
fcascode2 rcascode2 0 vmeas 0.55
xrcascode2 rcascode2 rcascode2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
fmirror1 vdd rmirror1 vmeas 0.605
xrmirror1 rmirror1 rmirror1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
fmirror2 vdd rmirror2 vmeas 0.55
xrmirror2 rmirror2 rmirror2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save all @m.xrtail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrtail2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrsource1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsource2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrcascode1.msky130_fd_pr__pfet_01v8[vdsat] @m.xrcascode2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrmirror1.msky130_fd_pr__nfet_01v8[vdsat] @m.xrmirror2.msky130_fd_pr__nfet_01v8[vdsat]
dc vin 0.85 1.15 0.025 vz 0.85 1.15 0.025

* vdsat of each replica
let sat_tail1 = abs(@m.xrtail1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_tail2 = abs(@m.xrtail2.msky130_fd_pr__nfet_01v8[vdsat])
let sat_source1 = abs(@m.xrsource1.msky130_fd_pr__pfet_01v8[vdsat])
let sat_source2 = abs(@m.xrsource2.msky130_fd_pr__pfet_01v8[vdsat])
let sat_cascode1 = abs(@m.xrcascode1.msky130_fd_pr__pfet_01v8[vdsat])
let sat_cascode2 = abs(@m.xrcascode2.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mirror1 = abs(@m.xrmirror1.msky130_fd_pr__nfet_01v8[vdsat])
let sat_mirror2 = abs(@m.xrmirror2.msky130_fd_pr__nfet_01v8[vdsat])

* margins over the sweep
let tail1 = v(xapf.tail1) - sat_tail1
let tail2 = v(xapf.tail2) - sat_tail2
let source1a = v(vdd) - v(xapf.fold1a) - sat_source1
let source1b = v(vdd) - v(xapf.fold1b) - sat_source1
let source2a = v(vdd) - v(xapf.fold2a) - sat_source2
let source2b = v(vdd) - v(xapf.fold2b) - sat_source2
let mirror1 = v(z) - sat_mirror1
let mirror2m = v(xm) - sat_mirror2
let mirror2p = v(xp) - sat_mirror2
let cascode1a = v(xapf.fold1a) - v(z) - sat_cascode1
let cascode2am = v(xapf.fold2a) - v(xm) - sat_cascode2
let cascode2bp = v(xapf.fold2b) - v(xp) - sat_cascode2

let tail1_margin_mv = 1000 * vecmin(tail1)
let tail2_margin_mv = 1000 * vecmin(tail2)
let sources = vecmin(source1a)
let sources = min(sources, vecmin(source1b))
let sources = min(sources, vecmin(source2a))
let sources = min(sources, vecmin(source2b))
let sources = min(sources, vecmin(mirror1))
let sources = min(sources, vecmin(mirror2m))
let sources = min(sources, vecmin(mirror2p))
let source_margin_mv = 1000 * sources
let cascodes = min(vecmin(cascode1a), vecmin(cascode2am))
let cascodes = min(cascodes, vecmin(cascode2bp))
let cascode_margin_mv = 1000 * cascodes
echo "tail1_margin_mv = $&tail1_margin_mv"
echo "tail2_margin_mv = $&tail2_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
