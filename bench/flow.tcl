# ---------------------------------------------------------------------------
# flow.tcl    lock detector through the stock ORFS flow
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. flow flow.tcl]

set dir [file normalize $env(SIGNOFF_DIR)/orfs]
flow_run $dir
puts "route_violations = [flow_violations $dir]"
puts "slack_slow_ns = [format %.3f [flow_slack $dir slow]]"
puts "slack_fast_ns = [format %.3f [flow_slack $dir fast]]"
