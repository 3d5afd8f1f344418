.subckt squarer inp inn en out vdd vss

* tail bias
* a plain resistor from vdd into an nmos diode sets about 5 uA, with no feedback and
* no start-up state; the current follows vdd - vgs, and the load resistors track it
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.5 l=340
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long l for mirror accuracy and output resistance

* preamp, always biased so the load on the inputs never steps
xmtail1 tail1 nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA
xrisolate nbias nbias_pre vss sky130_fd_pr__res_high_po w=0.5 l=148
xmbypass vss nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 100k and 0.8 pf of gate filter the preamp tail's gate: the output stages kick nbias by
* 25 mv at each edge, and the tail would pass it through the pair onto vcm
xminp cas_n inp tail1 vss sky130_fd_pr__nfet_01v8 w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xminn cas_p inn tail1 vss sky130_fd_pr__nfet_01v8 w=7 l=1.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 10.5 um2 regular nfet: 1.6 mv offset sigma, where lvt would need 2.6 times the area
* bulk on vss, not on the sources, so the vcm gate does not follow the tail through its
* gate-bulk capacitance
xmcasn pre_n vdd cas_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcasp pre_p vdd cas_p vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascodes keep the pair's gate-drain capacitance out of the miller multiplication
xcnp inp pre_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnn inn pre_n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
* each gate to the opposite preamp output cancels most of the charge that the gate draws
* as the tail follows the signal; top plates on the gates. inn takes 2.4 um, the least
* ripple on vcm of the units tried (2.8 um on both gates gave 0.24 mv at slow_cold). inp
* stays smaller, because the preamp output carries the supply ripple onto vout through it
xrloadn vdd pre_n vss sky130_fd_pr__res_high_po w=0.5 l=103.7
xrloadp vdd pre_p vss sky130_fd_pr__res_high_po w=0.5 l=103.7
* 70k: gain near 6, and the 5 uA per side keeps the cascodes in saturation at 1.62 v

* differential to single-ended
xmtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdiode mirror pre_n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout stage pre_p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um2 regular nfet, so this stage adds under 0.5 mv at the input through the preamp gain
xmloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmloado stage mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet lvt: a regular pfet needs about 1.1 v of vsg at ss, -40 c; 8 um2 for matching

* common-source gain stage
xmcs comp stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the mirror's w/l against a 10 uA sink, so it balances at the mirror's vsg
xmsink comp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output gating
xmnand1 compb comp gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand2 gate en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand3 compb comp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnand4 compb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutn out compb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutp out compb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwpren pre_n vss 3f
cwprep pre_p vss 3f
cwcasn cas_n vss 2f
cwcasp cas_p vss 2f
cwout out vss 5f

.ends squarer
