# rx16_logic at 1 GHz on ASAP7 (times in ps, loads in fF).
current_design rx16_logic

# clk1g from clkgen; the tree is the flow's.
create_clock -name clk1g -period 1000 [get_ports clk1g]
set_clock_uncertainty 20 [get_clocks clk1g]          ;# clkgen's jitter and the flow's estimate

# On-chip variation: 5% on every cell and net delay, late paths slower and early ones faster.
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# rstn asserts at once and is released through seq's two-flop synchroniser.
set_input_delay 0 -clock clk1g [get_ports rstn]
set_false_path -from [get_ports rstn]

# The demuxes' half-words change between clk1g edges and hold at least 119 ps about each edge
# (timing bench, capture_q_to_logic rows); both edges take them (retimer).
set q_ports [get_ports {qd[*] qe[*]}]
set_input_delay -max 381 -clock clk1g $q_ports
set_input_delay -min 119 -clock clk1g $q_ports
set_input_delay -max 381 -clock clk1g -clock_fall -add_delay $q_ports
set_input_delay -min 119 -clock clk1g -clock_fall -add_delay $q_ports

# APB3 in the clk1g domain: the master launches on clk1g, 20% of the period each way.
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 200 -clock clk1g $apb_in
set_input_delay -min 50  -clock clk1g $apb_in
set_output_delay -max 200 -clock clk1g [get_ports {prdata[*] pready pslverr}]
set_output_delay -min 0   -clock clk1g [get_ports {prdata[*] pready pslverr}]

# To the slice: pc is taken by the interpolator's register on ckr (clk1g buffered); the codes,
# pk, cal, frc, fval and the status pins are static between training steps, timed alike.
set slice_out [get_ports {pc[*] c_*[*] pk[*] cal frc fval locked flag}]
set_output_delay -max 200 -clock clk1g $slice_out
set_output_delay -min 0   -clock clk1g $slice_out

set_input_transition 20 [all_inputs]
set_load 4 [all_outputs]                              ;# demux to the logic 20 um, 0.2 fF/um
