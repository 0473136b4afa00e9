current_design pll_ctrl

# times in ps, capacitances in fF
set ref_period 2000

# fastest band at the middle tap (8.42 GHz at the fast corner and -40 C) over 32 is 263 MHz, taken as 270 MHz
set cnt_period 3700

# a crossing must settle within a fifth of the reference period, well inside the half period between the
# falling-edge launch and the cnt_clk edges that coincide with the rising edges of ref_clk in lock
set crossing_delay 400

set io_delay 400

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_input_delay -clock ref_clk -max $io_delay $inputs
set_input_delay -clock ref_clk -min 0 $inputs
set_output_delay -clock ref_clk -max $io_delay [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
set_load 2 [all_outputs]

# The two clocks are asynchronous. Every path between them enters a two-stage synchroniser (the Gray count and
# the missing flag into gray_meta and missing_meta, the presence toggle and missing_taken into toggle_meta and
# acknowledge_meta), or is the release of rst_n at the cnt_clk registers, or missing on its way to the status
# outputs, so each keeps a data-path bound and no hold check. The bound also keeps the skew between the Gray
# bits far below a cnt_clk period.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks cnt_clk] $crossing_delay
set_max_delay -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks ref_clk] $crossing_delay
# rst_n is timed against ref_clk, so its release at the cnt_clk registers gets the port budget on top
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks cnt_clk] [expr {$io_delay + $crossing_delay}]
# missing drives preset, lock, lol and the status read without ref_clk. The outputs are timed against ref_clk,
# so this path gets the port budget on top as well
set_max_delay -ignore_clock_latency -from [get_clocks cnt_clk] -to [all_outputs] [expr {$io_delay + $crossing_delay}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks ref_clk]
