# ---------------------------------------------------------------------------
# lockdet.sdc    reference clock, port budgets and derate
# ---------------------------------------------------------------------------

current_design lockdet

set period 100.0

create_clock -name refclk -period $period [get_ports refclk]
set_clock_uncertainty 0.1 [get_clocks refclk]

set_input_delay  [expr {0.2 * $period}] -clock refclk [get_ports {miss preset}]
set_output_delay [expr {0.2 * $period}] -clock refclk [get_ports valid]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {refclk miss preset}]
set_load 0.01 [get_ports valid]

# miss and preset clear at once and are released through release_sync, so
# their timing against refclk is taken up by the synchroniser and not by a
# recovery or removal check.
set_false_path -from [get_ports {miss preset}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
