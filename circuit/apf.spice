* vdta allpass core, gm1 and gm2 as degenerated nfet_01v8_lvt pairs with the mim capacitor
.subckt apf vin vcm z xm xp ib vdd vss

* bias from ib
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=76 l=1 ad=22.04 as=22.04 pd=152.58 ps=152.58 $ i_b reference, wide so ib sits low for the dac
xbias_source_sink pbias ib vss vss sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 0.25 i_b into the source bias diode
xbias_source_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6.8 l=4 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ sources at 5.09x and 4.62x its width
xbias2_sink pbias2 ib vss vss sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 0.25 i_b into the x+ source bias diode
xbias2_diode pbias2 pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=4 ad=3.944 as=3.944 pd=27.78 ps=27.78 $ twice the width of xbias_source_diode at the same current

* gm1 stage, xin1 drains into z and xref1 into a mirror to z
* the fold source feeds the mirror diode directly, with no cascode, so both pmos sources see vdd
* against a node near 1 v and their supply ripple currents cancel at z
* each source node has its own tail and the resistor joins them, so it carries no dc. it widens
* the calibrating current spread by about 1.4, which the ptat reference leaves room for
xtail1a source1a ib vss vss sky130_fd_pr__nfet_01v8 w=46 l=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 0.605 i_b, wide for 0.1 v above saturation at the vin trough
xtail1b source1b ib vss vss sky130_fd_pr__nfet_01v8 w=46 l=1 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ matches xtail1a
xin1 z vin source1a vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w/l 2.5 for gm1/gm2 near 1.1 and tt near code 21
xref1 mirror1 vcm source1b vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xin1
xdegen1 source1a source1b vss sky130_fd_pr__res_high_po w=0.69 l=21.76 $ 10.8 kohm, a width the kit draws; gm r/2 near 0.4 for thd near 2 % at fast_cold
xsource1z z pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34.6 l=4 ad=10.034 as=10.034 pd=69.78 ps=69.78 $ 1.27 i_b, 1.05 x the tail; long for low gm and flicker noise
xsource1f mirror1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34.6 l=4 ad=10.034 as=10.034 pd=69.78 ps=69.78 $ matches xsource1z, so z balances near vcm
xmirror1_diode mirror1 mirror1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l 4 and w/l 1, the mirrors set most of the noise at z
xmirror1_out z mirror1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode

* gm2 stage to x-, the same cell with z as its input
xtail2ma source2ma ib vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=1 ad=12.122 as=12.122 pd=84.18 ps=84.18 $ 0.55 i_b
xtail2mb source2mb ib vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=1 ad=12.122 as=12.122 pd=84.18 ps=84.18 $ matches xtail2ma
xin2m xm z source2ma vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ w/l 2.3
xref2m mirror2m vcm source2mb vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ matches xin2m
xdegen2m source2ma source2mb vss sky130_fd_pr__res_high_po w=0.69 l=23.83 $ 11.7 kohm, the same gm r/2 as gm1
xsource2mz xm pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38 $ 1.155 i_b, 1.05 x the tail
xsource2mf mirror2m pbias vdd vdd sky130_fd_pr__pfet_01v8 w=31.4 l=4 ad=9.106 as=9.106 pd=63.38 ps=63.38 $ matches xsource2mz
xmirror2m_diode mirror2m mirror2m vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmirror1_diode
xmirror2m_out xm mirror2m vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the diode

* gm2 stage to x+, a pair of its own with the mirror on the other side
* it keeps the iout load and the noise of this copy off z
xtail2pa source2pa ib vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=1 ad=12.122 as=12.122 pd=84.18 ps=84.18 $ 0.55 i_b
xtail2pb source2pb ib vss vss sky130_fd_pr__nfet_01v8 w=41.8 l=1 ad=12.122 as=12.122 pd=84.18 ps=84.18 $ matches xtail2pa
xin2p mirror2p z source2pa vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ matches xin2m
xref2p xp vcm source2pb vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ matches xin2m
xdegen2p source2pa source2pb vss sky130_fd_pr__res_high_po w=0.69 l=23.83 $ as xdegen2m
xsource2pz xp pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=62.8 l=4 ad=18.212 as=18.212 pd=126.18 ps=126.18 $ the current of xsource2mz at 0.7 x its overdrive, which leaves room for the taller x+ mirror at slow_hot
xsource2pf mirror2p pbias2 vdd vdd sky130_fd_pr__pfet_01v8 w=62.8 l=4 ad=18.212 as=18.212 pd=126.18 ps=126.18 $ matches xsource2pz
xmirror2p_diode mirror2p mirror2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ w/l 1/2 lifts mirror2p, so xin2p stays saturated at the z crest at ff, 1.62 v and 125 c
xmirror2p_out xp mirror2p vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the diode

* allpass capacitor, four equal units with the bottom plate on vin
* the mim generator draws at most 30 x 30 um, so the schematic splits the capacitor as the layout does.
* the model leaves out the 44 ff of edge capacitance that extraction finds on each drawn unit, and
* z carries about 60 ff of wiring, so the units are sized for 3.9 pf in all as drawn
xcap1 z vin sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 $ 0.92 pf each in the model, 0.97 pf extracted
xcap2 z vin sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcap3 z vin sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3
xcap4 z vin sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3

.ends apf
