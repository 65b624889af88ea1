# ============================================================================
# constraint.sdc           timing constraints of the amplitude search
# ============================================================================

set period          30517.578                 ;# ns, 32.768 kHz
set setup_margin    0.20                      ;# ns
set hold_margin     0.05                      ;# ns
set driver          sky130_fd_sc_hd__buf_1    ;# as the co-simulation's port buffers
set load            0.010                     ;# pF, analog switch gates and wire
set output_late     2.0                       ;# ns after the mean clock arrival
set output_early    0.0                       ;# ns after the mean clock arrival
set port_bound      10.0                      ;# ns, unclocked inputs

# ----------------------------------------------------------------------------
# Crystal clock
# ----------------------------------------------------------------------------
create_clock -name crystal -period $period [get_ports clock]
set_clock_uncertainty -setup $setup_margin [get_clocks crystal]
set_clock_uncertainty -hold  $hold_margin  [get_clocks crystal]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $load [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Outputs to the analog macro and the system
# ----------------------------------------------------------------------------
# The budgets count from the mean clock arrival at the registers once the tree
# is built, and from the bare clock before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival crystal]

set outputs [get_ports {code[*] detector_enable settled}]
set_output_delay {*}$outside -max $output_late  $outputs
set_output_delay {*}$outside -min $output_early $outputs

# ----------------------------------------------------------------------------
# Inputs with no relation to the crystal clock
# ----------------------------------------------------------------------------
# None of the inputs is launched by the crystal clock, so none gets an input
# delay. Each is bounded by a maximum delay far below the period instead, and
# its hold check is dropped because no clock relation exists to meet.

# amplitude_ok enters the two-flop synchroniser ok_sync, and reset_n clears
# reset_stage at once and is released through it.
set asynchronous [get_ports {amplitude_ok reset_n}]
set_max_delay -ignore_clock_latency $port_bound -from $asynchronous
set_false_path -hold -from $asynchronous

# manual enters the state flops without a synchroniser. A rise forces BLANK
# and code 15 on the next edge while code already follows manual_code, and a
# fall leaves only count[0] in doubt, so a late edge costs at most one period.
set manual [get_ports manual]
set_max_delay -ignore_clock_latency $port_bound -from $manual
set_false_path -hold -from $manual

# manual_code reaches code only through the trim multiplexer, which has no
# register so that a stopped crystal can still be trimmed.
set trim [get_ports {manual_code[*]}]
set_max_delay $port_bound -from $trim -to [get_ports {code[*]}]
set_false_path -hold -from $trim

# wait_select is static while the search runs.
set static [get_ports {wait_select[*]}]
set_max_delay -ignore_clock_latency $port_bound -from $static
set_false_path -hold -from $static
