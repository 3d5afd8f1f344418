* multiphase reference: two cascaded sections and the buffer between them; the sections come from
* their own generated files and the buffer from its own, and this file includes none of them

.subckt bhira_multiphase vdd vss vin vcm vout_a vout_b iout_a iout_b iref_a iref_b clk en track
+ done_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5 cmp_a sq_in_a sq_out_a target_held_a
+ done_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 cmp_b sq_in_b sq_out_b target_held_b

* section a, on the input
xsection_a vdd vss vin vcm vout_a iout_a iref_a clk en done_a code_a0 code_a1 code_a2 code_a3 code_a4 code_a5
+ cmp_a sq_in_a sq_out_a track target_held_a vin bhira_phase_a

* buffer into b's allpass, biased by a copy of a's reference
xbuffer vout_a vin_b iref_a vdd vss phase_buffer

* section b; its input squarer senses a's output ahead of the buffer
xsection_b vdd vss vin_b vcm vout_b iout_b iref_b clk en done_b code_b0 code_b1 code_b2 code_b3 code_b4 code_b5
+ cmp_b sq_in_b sq_out_b track target_held_b vout_a bhira_phase_b

.ends bhira_multiphase
