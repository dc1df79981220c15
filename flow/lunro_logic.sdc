# lunro_logic constraints, ring clocks at overrange

create_clock -name CKA -period 3.3 [get_ports CKA]
create_clock -name CKB -period 3.3 [get_ports CKB]
create_clock -name CLK -period 500 [get_ports CLK]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Gray counts into the CLK domain
# One ring period of datapath delay keeps the bus skew under one count, which clock groups or a false path would leave unbounded.
set_max_delay 3.3 -ignore_clock_latency -from [get_clocks {CKA CKB}] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks {CKA CKB}] -to [get_clocks CLK]

# Asynchronous inputs
# EN and RST_N move at any time and reach only clear pins, and VALID waits for
# the synchroniser after either is released. They keep a bound of one ring
# period and no hold check.
set_max_delay 3.3 -ignore_clock_latency -from [get_ports {EN RST_N}]
set_false_path -hold -from [get_ports {EN RST_N}]

# Outputs
# CODE and VALID change on the CLK fall and are read on the next rise.
set_output_delay -clock CLK -max 125 [get_ports {CODE[*] VALID}]
set_output_delay -clock CLK -min 0 [get_ports {CODE[*] VALID}]
