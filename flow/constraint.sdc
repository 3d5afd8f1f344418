current_design bhira_sar

# clocks
create_clock -name clk -period 16000 -waveform {0 15000} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# the squarer outputs clock the activity flags and are asynchronous to clk
create_clock -name sq_in -period 500 -waveform {0 250} [get_ports sq_in]
create_clock -name sq_out -period 500 -waveform {0 250} [get_ports sq_out]
set_clock_uncertainty 0.1 [get_clocks {sq_in sq_out}]
set_clock_groups -asynchronous -group {clk} -group {sq_in} -group {sq_out}

# cmp is launched by the StrongARM latch on the falling edge of clk and is
# settled within half of the 1 us low phase
set_input_delay -clock clk -clock_fall -max 500 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 2 [get_ports cmp]

# en comes from a register of the chip's logic on clk
set_input_delay -clock clk -max 5 [get_ports en]
set_input_delay -clock clk -min 0.5 [get_ports en]

# track and target are static straps; track passes a two-flop synchronizer,
# and target is followed only while the first en flop is low
set_false_path -from [get_ports {track target}]

# code, done and cal_error go to the DAC switches and the chip's logic, and
# target_held to the switched units, the detector sense and the divider tap
set outputs [get_ports {code[*] done cal_error target_held}]
set_output_delay -clock clk -max 5 $outputs
set_output_delay -clock clk -min 0 $outputs

# electrical
set_input_transition 0.3 [get_ports {clk en track target}]
set_input_transition 1.0 [get_ports {cmp sq_in sq_out}]
set_load 0.02 $outputs
