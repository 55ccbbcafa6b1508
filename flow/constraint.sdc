# at_mean_arrival, for budgets that count from the tree's mean arrival
source /opt/signoff/sdc.tcl

current_design omel_ctrl

# CLOCKS
# ref_clk and fb_clk are unrelated in phase. The RTL synchronises every crossing.
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name fb_clk -period 7.0 [get_ports fb_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set host_outputs [get_ports {reg_rdata[*]}]
set ref_controls [get_ports {bias_en preset band[*] pfd_rst pump_en gate_en}]
set monitor_controls [get_ports {pfd_rst pump_en gate_en}]
set divider_controls [get_ports {div_p[*] div_ext[*]}]

# fb_clk leaves the divider through an inverter of 4 and 2 um, and ref_clk leaves the
# reference buffer through one of 2.2 and 1 um.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports fb_clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports ref_clk]
set_load 0.01 [all_outputs]

# REGISTER INTERFACE
# The host is clocked by ref_clk as it reaches our registers, so its budgets count from the
# tree's mean arrival.
set at_registers [at_mean_arrival ref_clk]
set_input_delay {*}$at_registers -max 5.0 $host_inputs
set_input_delay {*}$at_registers -min 0.0 $host_inputs
set_output_delay {*}$at_registers -max 5.0 $host_outputs
set_output_delay {*}$at_registers -min 0.0 $host_outputs

# rst_n reaches only the asynchronous clears of the two reset synchronisers, which retime
# its release in each domain.
set_false_path -from [get_ports rst_n]

# ANALOG CONTROLS
# The analog blocks see the clocks at our ports, so these budgets run from the clock port and
# include the tree, as delays to ports without an output delay. Controls settle within half a
# period of the clock that launched them. The divider samples div_p and div_ext 2.6 ns after
# fb_clk at its fastest, which leaves 2.0 ns at the slow corner.
set_max_delay 5.0 -from [get_clocks ref_clk] -to $ref_controls
set_max_delay 3.5 -from [get_clocks fb_clk] -to $monitor_controls
set_max_delay 2.0 -from [get_clocks fb_clk] -to $divider_controls

# lock is a status level, one gate of a flop in each domain, and the host synchronises it.
set_max_delay 5.0 -from [get_clocks {ref_clk fb_clk}] -to [get_ports lock]

# CROSSINGS
# Each crossing is a two-flop synchroniser, a Gray count or a word held still by its handshake,
# so the bound is one period of the faster clock without the tree.
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay 7.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
