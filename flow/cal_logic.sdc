# Calibration logic constraints
current_design cal_logic

# Create the 100 MHz calibration clock
set clk_period 10.0
create_clock -name cal_clk -period $clk_period [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# Drive the inputs and load the outputs as the channel does
set data_inputs [get_ports {cmp_i cmp_q cal_start rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports cal_clk]
set_load 0.01 [all_outputs]

# Budget the comparator decision within the strobe cycle
# The decision follows cmp_clk, which this block launches from cal_clk, so it
# arrives no earlier than one register and the comparator after the edge.
set_input_delay -clock cal_clk -max 4.0 [get_ports {cmp_i cmp_q}]
set_input_delay -clock cal_clk -min 0.5 [get_ports {cmp_i cmp_q}]

# Budget the start request and the reset release
set_input_delay -clock cal_clk -max 2.0 [get_ports {cal_start rst_n}]
set_input_delay -clock cal_clk -min 0.0 [get_ports {cal_start rst_n}]

# Budget the codes, park, strobe and done
set_output_delay -clock cal_clk -max 2.0 [all_outputs]
set_output_delay -clock cal_clk -min 0.0 [all_outputs]

# Derate every cell and net by 5% both ways
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
