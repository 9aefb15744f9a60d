# ==============================================================================
# constraint.sdc  timing constraints of the March C- controller
# ==============================================================================

current_design lcm_bist

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Macro side
# ------------------------------------------------------------------------------
# Outputs are held to the macro's setup and hold at CLK rising. Q is launched
# by the macro at CLK falling.
set macro_inputs [get_ports {mem_ce mem_we mem_a[*] mem_d[*] mem_tm mem_mc[*] mem_mpol}]

set_output_delay -clock clk -max  1.00 $macro_inputs
set_output_delay -clock clk -min -0.35 $macro_inputs

set_input_delay -clock clk -clock_fall -max 0.50 [get_ports {mem_q[*]}]
set_input_delay -clock clk -clock_fall -min 0.10 [get_ports {mem_q[*]}]

# ------------------------------------------------------------------------------
# System side
# ------------------------------------------------------------------------------
set_input_delay  -clock clk 2.00 [get_ports {start rst map_addr[*]}]
set_output_delay -clock clk 2.00 [get_ports {done fail map_fail map_code[*]}]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
