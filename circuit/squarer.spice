.subckt squarer inp inn en out vdd vss

* tail bias
* a plain resistor from vdd into an nmos diode sets about 5 uA, with no feedback and
* no start-up state; the current follows vdd - vgs, and the load resistors track it
xrbias vdd nbias vss sky130_fd_pr__res_high_po w=0.5 l=340
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long l for mirror accuracy and output resistance

* preamp, always biased so the load on the inputs never steps
xmtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA
xminp pre_n inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminn pre_p inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt: the pair keeps its tail in saturation at ss, -40 c with inputs near 0.85 v
* small gates keep the load on vout near 13 ff
xrloadn vdd pre_n vss sky130_fd_pr__res_high_po w=0.5 l=103.7
xrloadp vdd pre_p vss sky130_fd_pr__res_high_po w=0.5 l=103.7
* 70k: gain near 7 with a pole above 100 mhz, so the delay barely depends on amplitude

* differential to single-ended
xmtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdiode mirror pre_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout stage pre_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmloado stage mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet lvt: a regular pfet needs about 1.1 v of vsg at ss, -40 c

* common-source gain stage
xmcs comp stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* twice the mirror device against a 10 uA sink, so it balances at the mirror's vsg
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
cwout out vss 5f

.ends squarer
