current_design julep_ctrl

# CLOCKS
set ref_period 4000
set io_share 0.2

# FB is fastest at N = 10 with the ring at its top (10.08 GHz at ff, band 15,
# VCTRL 0.55 V), so 1000 ps covers every divider setting with a little margin.
set fb_period 1000

create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# The FB count enters REF as Gray code through two flops. Each bit is bounded
# to one FB period without clock latency, which keeps the bits within one count
# of each other. The only path back is the count's reset, released while the
# ring is held, and it takes the same bound. The clocks have no fixed phase, so
# both hold checks are cut.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# PORTS
# Port delays count from the mean clock arrival at the registers, as sign-off
# counts them. Before the tree that is the clock edge itself, and post_cts.tcl
# reads this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] cmp_out}]
set port_delay [expr {$io_share * $ref_period}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

set_input_delay {*}$outside -max $port_delay $apb_inputs
set_input_delay {*}$outside -min 0 $apb_inputs
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n asserts at any time and its release passes a two-flop synchroniser,
# so it keeps a recovery check like the other inputs and loses its removal check.
set_input_delay {*}$outside $port_delay [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
