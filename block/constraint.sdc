# Mufar demo block and its kit-only baseline

set data_period 4.0

# virtual clock for the carry chain and switch box, port to port
create_clock -name data -period $data_period
set data_inputs [get_ports {a[*] b[*] ci x[*]}]
set_input_delay 0 -clock data $data_inputs
set_output_delay 0 -clock data [all_outputs]

# Configuration is written while the fabric is idle, so the latch gates are
# not clocks and no path from the configuration ports is timed.
set_false_path -from [get_ports {cfg_d[*] cfg_we[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
