# Blarik sequencer timing

# clock, 50 MHz from the clock gate
create_clock -name clk -period 20 [get_ports clk]

# derate, 5 % both ways on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_and2_1 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {ret we re a[*] d[*]}]
set_load 0.01 [all_outputs]

# The SoC registers we, re, a and d on the rising edge, so they settle within a fifth of the period and may
# change as soon as the edge reaches clk. ret (ISO) is timed the same way to bound its recovery and removal.
set_input_delay -max 4 -clock clk [get_ports {ret we re a[*] d[*]}]
set_input_delay -min 0 -clock clk [get_ports {ret we re a[*] d[*]}]

# The row decoder needs aq for the whole clock-high phase: aq, dq and rdy settle within 6 ns of the rising
# edge, which leaves 4 ns of the high phase for the buffers and the predecode.
set_output_delay -max 14 -clock clk [get_ports {aq[*] dq[*] rdy}]
set_output_delay -min 0 -clock clk [get_ports {aq[*] dq[*] rdy}]

# pre_n, rwlen, wwlen, wen and len are gated by ~clk and switch on the falling edge: the access state
# must settle 2 ns ahead of that edge, and the clock's own edge must reach the port after it.
set_output_delay -max 2 -clock clk -clock_fall [get_ports {pre_n rwlen wwlen wen len}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {pre_n rwlen wwlen wen len}]
