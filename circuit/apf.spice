* vdta allpass core, gm1 and gm2 as degenerated nfet_01v8_lvt pairs with the mim capacitor
.subckt apf vin vcm z xm xp ib vdd vss sel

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

* allpass capacitor, four fixed units with the bottom plate on vin
* the mim generator draws at most 30 x 30 um, so the schematic splits the capacitor as the layout does.
* the model leaves out the 44 ff of edge capacitance that extraction finds on each drawn unit, and
* z carries about 60 ff of wiring. the units are 2.4 % smaller than 3.9 pf as drawn, which pays for what
* the disabled switched units add at z, so c x sqrt(1 + c*/c) at slow_hot keeps its value
xcap1 z vin sky130_fd_pr__cap_mim_m3_1 w=21.04 l=21.04 $ 0.90 pf each in the model
xcap2 z vin sky130_fd_pr__cap_mim_m3_1 w=21.04 l=21.04
xcap3 z vin sky130_fd_pr__cap_mim_m3_1 w=21.04 l=21.04
xcap4 z vin sky130_fd_pr__cap_mim_m3_1 w=21.04 l=21.04

* switched units for 60 degrees, each on a plate node of its own
* a disabled unit is held shorted by its keeper, so only its plate's parasitics load z
xcap5 z plate5 sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05 $ about a fixed unit; seven units give 1.70 c extracted at slow_hot
xcap6 z plate6 sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05
xcap7 z plate7 sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05

* series switches, on with sel high; the n-well rides on vin, so there is no body effect at the vin trough
xswitch5 plate5 gate vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 1 kohm at 0.85 v and slow_cold, 1 ns with its unit
xswitch6 plate6 gate vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xswitch5
xswitch7 plate7 gate vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xswitch5

* keepers from each plate to z, on with sel low
xkeeper5 plate5 gate z vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc only; leakage at the plate is picoamperes, so even weak inversion at 1.62 v holds it
xkeeper6 plate6 gate z vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeeper5
xkeeper7 plate7 gate z vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xkeeper5

* sel buffer, gate high at 90 degrees
* the off gates face z through the switch overlap, so the pull-up and the gate capacitor filter the
* vdd ripple on the gate to about 4 % at 1 mhz. the gate then settles about 20 us after sel falls
xsel_up1 pullup1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, near 2 mohm at slow_hot; the model has no longer pfet
xsel_up2 pullup2 sel pullup1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsel_up1
xsel_up3 pullup3 sel pullup2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsel_up1
xsel_up4 gate sel pullup3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xsel_up1
xgate_filter vss gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ about 2 pf in inversion, a pole near 40 khz at slow_hot with the pull-up
xsel_down gate sel vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gates at vss against the vin swing at 60 degrees

.ends apf
