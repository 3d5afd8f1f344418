* analog top; the leaf cells come from their own files in circuit/, and this file includes none of them

.subckt bhira_phase vdd vss vin vcm vout iout iref clk en done code0 code1 code2 code3 code4 code5 cmp sq_in sq_out track target_held
+ vsense

* allpass and its bias
xapf vin vcm vout vout iout ib vdd vss target_held apf
xdac iref ib code0 code1 code2 code3 code4 code5 vdd vss cal_dac

* phase detector
xenable en done track run vdd vss cal_enable
* the input squarer senses vsense, which a single section ties to vin and a cascaded section to the
* output of the section before it, ahead of the buffer, so that the buffer's lag is inside the loop
xsquare_in vsense vcm run sq_in vdd vss squarer
xsquare_out vout vcm run sq_out vdd vss squarer
xxor sq_in sq_out duty run vdd vss target_held phase_xor
xfilter duty filt ref vdd vss target_held phase_filter
xcompare filt ref clk run cmp vdd vss strongarm

* vcm decoupling, 2 pF, so squarer kickback stays off the pin
xdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends bhira_phase
