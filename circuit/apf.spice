* vdta allpass core, gm1 and gm2 folded pairs with the 4 pf mim capacitor
.subckt apf vin vcm z xm xp ib vdd vss

* bias from ib
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=37.5 l=1 ad=10.88 as=10.88 pd=75.58 ps=75.58 $ i_b reference, wide so ib sits low for the dac
xbias_pmos_sink pbias ib vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=1 ad=2.73 as=2.73 pd=19.38 ps=19.38 $ 0.25 i_b into the pmos bias diode
xbias_pmos_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ sources at 4.84x and 8.8x its width
xbias_cascode_sink pcas ib vss vss sky130_fd_pr__nfet_01v8 w=9.4 l=1 ad=2.73 as=2.73 pd=19.38 ps=19.38 $ 0.25 i_b into the cascode bias diode
xbias_cascode_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow and long, leaves 0.2 to 0.3 v across the sources

* gm1 stage
* the pairs carry no res_high_po degeneration. the resistor goes high with the capacitor at slow_hot
* and has a positive tempco, so any degeneration that helped thd at fast_cold widened the calibrating
* current spread beyond the dac's range
xtail1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=45.4 l=1 ad=13.17 as=13.17 pd=91.38 ps=91.38 $ 1.21 i_b, wide for low vdsat at slow_hot
xin1 fold1a vin tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ w/l 1.1 of gm2's half, gm1/gm2 near 1.1; w/l near 1 trades thd at fast_cold for headroom at slow_hot
xref1 fold1b vcm tail1 vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ matches xin1
xsource1a fold1a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.5 l=1 ad=17.54 as=17.54 pd=121.58 ps=121.58 $ 1.21 i_b, one tail per leg so the fold never starves
xsource1b fold1b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=60.5 l=1 ad=17.54 as=17.54 pd=121.58 ps=121.58 $ matches xsource1a
xcascode1a z pcas fold1a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for low vdsat at the z crest
xcascode1b mirror1 pcas fold1b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcascode1a
xmirror1_diode mirror1 mirror1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance and matching
xmirror1_out z mirror1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode

* gm2 stage
xtail2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=82.5 l=1 ad=23.92 as=23.92 pd=165.58 ps=165.58 $ 2.2 i_b, twice gm1's density share for the two outputs
xin2 fold2a z tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the w/l of one output's share, the folds split in two
xref2 fold2b vcm tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xin2
xsource2a fold2a pbias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58 $ 2.2 i_b per leg
xsource2b fold2b pbias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=1 ad=31.9 as=31.9 pd=220.58 ps=220.58 $ matches xsource2a
xcascode2am xm pcas fold2a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of leg a to x-
xcascode2ap mirror2p pcas fold2a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of leg a to the x+ mirror
xcascode2bm mirror2m pcas fold2b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of leg b to the x- mirror
xcascode2bp xp pcas fold2b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of leg b to x+
xmirror2m_diode mirror2m mirror2m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance and matching
xmirror2m_out xm mirror2m vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode
xmirror2p_diode mirror2p mirror2p vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance and matching
xmirror2p_out xp mirror2p vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode

* allpass capacitor, bottom plate on vin
xcap z vin sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4.00 pf at 2 ff/um2

* wire estimate on z
cz_wire z vss 20f

.ends apf
