# Constraints of pll_ctrl for the flow and its corner reports
current_design pll_ctrl

set ref_period 40.0
set div_period 10.0

# Leaf pins of the synthesised registers. A pattern that matches nothing stops the flow, because a
# constraint that silently applies to no pin would leave a crossing untimed.
proc leaf_pins {patterns} {
    set pins {}
    foreach pattern $patterns {
        set found [get_pins -quiet $pattern]
        if {[llength $found] == 0} {
            error "pll_ctrl.sdc: no pin matches $pattern"
        }
        lappend pins {*}$found
    }
    return $pins
}

# Clocks
# The fastest ring that the band search can visit, divided by 16, is about 86 MHz at ff and -40 C on
# the present bank, so a 10 ns div covers every band.
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div -period $div_period [get_ports div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set register_inputs [get_ports {address[*] write_data[*] write_enable}]
set analog_codes [get_ports {band[*] trim[*] ratio[*] cal pfd_en pd sel_vco locked lol}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {read_data[*]}]
# the wire across to the analog macro
set_load 0.030 $analog_codes

# Port budgets against the reference
# Before the clock tree these count from the clock's source, and after it from the register nearest
# the mean arrival, so the flow sources this file again once the tree is built.
source /opt/signoff/sdc.tcl
set ref_edge [at_mean_arrival ref_clk]

set_input_delay {*}$ref_edge -max 8.0 $register_inputs
set_input_delay {*}$ref_edge -min 0.5 $register_inputs
set_output_delay {*}$ref_edge -max 8.0 [get_ports {read_data[*]}]
set_output_delay {*}$ref_edge -min 0.0 [get_ports {read_data[*]}]
set_output_delay {*}$ref_edge -max 8.0 $analog_codes
set_output_delay {*}$ref_edge -min 0.0 $analog_codes

# Asynchronous inputs
# rst_n asserts at once and its release is retimed by reset_sync. pherr, vlo and vhi are level flags
# from the analog blocks, each taken through two ref_clk flops before any logic reads it. None of them
# is related to ref_clk: the input delay only gives each port a clock, and a bound of one div period
# keeps the wire to its first flop short.
set async_inputs [get_ports {rst_n pherr vlo vhi}]
set_input_delay 0.0 -clock ref_clk $async_inputs
set_max_delay -ignore_clock_latency $div_period -from $async_inputs
set_false_path -hold -from $async_inputs

# Crossings between ref_clk and div
# Each crossing keeps a bound of one div period, without clock latency, and drops its hold check.
# The count window and the done flag each enter a two-flop synchroniser.
set window_in [leaf_pins {window_div\[0\]*/D}]
set done_in [leaf_pins {done_sync\[0\]*/D}]
set_max_delay -ignore_clock_latency $div_period -to $window_in
set_max_delay -ignore_clock_latency $div_period -to $done_in
set_false_path -hold -to [concat $window_in $done_in]

# The count bus is read without a synchroniser. It stops one div period before done_div rises, and
# done takes two more ref_clk edges to arrive, so a bound of one div period leaves it settled.
set count_out [leaf_pins {div_count\[*\]*/CLK}]
set_max_delay -ignore_clock_latency $div_period -from $count_out -to [get_clocks ref_clk]
set_false_path -hold -from $count_out -to [get_clocks ref_clk]

# The synchronised reset also releases the div flops. While window is low, which it is from reset
# until the search starts, each of them loads its own reset value, so a release near a div edge
# changes nothing. It is bounded like the other crossings.
set reset_out [leaf_pins {reset_sync\[1\]*/CLK}]
set div_resets [leaf_pins {window_div\[*\]*/RESET_B counting*/RESET_B div_count\[*\]*/RESET_B done_div*/RESET_B}]
set_max_delay -ignore_clock_latency $div_period -from $reset_out -to $div_resets
set_false_path -hold -from $reset_out -to $div_resets
