# ovecal_ctrl constraints

# Conversion clock, 80 MHz, with 0.1 ns for jitter
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation, 5 % each way
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

# Drive and load of the neighbouring kit buffers
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# Count port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Comparator decision, clocked at the falling edge and resolved within 4.5 ns
set_input_delay {*}$outside -max 10.75 [get_ports cmp]
set_input_delay {*}$outside -min 6.25 [get_ports cmp]

# Reset and start from the modem logic
set_input_delay {*}$outside 2.0 [get_ports {rst_n start}]

# DAC controls, settled 1.5 ns after the clock edge
set_output_delay {*}$outside 11.0 [get_ports {b[*] dd[*] dd_en}]

# The seq pulse rises from a rising-edge register and falls from a falling-edge
# one, and each edge must settle 1.5 ns after the clock edge that launches it.
# Both are checked against the opposite clock edge, so the delay is 6.25 - 1.5 ns.
set_output_delay {*}$outside 4.75 [get_ports seq]
set_output_delay {*}$outside 4.75 -clock_fall -add_delay [get_ports seq]

# Sampling switches and comparator clock, settled 1.0 ns after the launching
# edge, checked against the opposite edge as for seq (6.25 - 1.0 ns)
set_output_delay {*}$outside 5.25 -clock_fall [get_ports {sample clk_cmp}]
set_output_delay {*}$outside 5.25 -add_delay [get_ports {sample clk_cmp}]

# Results and status to the modem logic
set_output_delay {*}$outside 4.0 [get_ports {raw[*] code[*] done cal_busy cal_fault cal_nominal[*]}]
