# ---------------------------------------------------------------------------
# flow.tcl    stock ORFS flow and sign-off timing of the lock detector
# ---------------------------------------------------------------------------

set flow_dir [file normalize [file dirname [info script]]]

# The stock flow's make runs its steps one after another. Under an outer
# make -j its MAKEFLAGS passed the job server down, and the flow started
# the floorplan before the step that writes its constraints (CI at commit
# 6e27566, doc/failures.rst 7.6).
foreach name {MAKEFLAGS MFLAGS} { unset -nocomplain env($name) }

proc flow_cores {} {
    set cores 1
    catch {set cores [exec nproc]}
    return [expr {min($cores, 2)}]
}

# Runs the flow to the final reports in dir and returns its results folder.
proc flow_run {dir} {
    global env flow_dir
    file mkdir $dir
    set dir [file normalize $dir]
    set command [list make -C $dir -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$dir \
        NUM_CORES=[flow_cores] finish]
    if {[catch {exec {*}$command >& $dir/flow.log} message]} {
        error "ORFS flow failed, see $dir/flow.log: $message"
    }
    return $dir/results/ihp-sg13g2/lockdet/base
}

# Synthesis step alone in dir; returns the mapped netlist.
proc flow_synth {dir} {
    global env flow_dir
    file mkdir $dir
    set dir [file normalize $dir]
    set netlist $dir/results/ihp-sg13g2/lockdet/base/1_2_yosys.v
    set command [list make -C $dir -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=$flow_dir/config.mk WORK_HOME=$dir $netlist]
    if {[catch {exec {*}$command >& $dir/synth.log} message]} {
        error "ORFS synthesis failed, see $dir/synth.log: $message"
    }
    return $netlist
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

proc flow_file {path} {
    if {![file exists $path]} { error "missing flow report $path" }
    return $path
}

# Violations left by the detailed router, from its last iteration and its
# report.
proc flow_violations {dir} {
    set log [open [flow_file $dir/logs/ihp-sg13g2/lockdet/base/5_2_route.log]]
    set text [read $log]
    close $log
    set counts [regexp -all -inline {Number of violations = (\d+)} $text]
    if {[llength $counts] == 0} { error "no violation count in 5_2_route.log" }
    set count [lindex $counts end]
    set report $dir/reports/ihp-sg13g2/lockdet/base/5_route_drc.rpt
    if {[file exists $report]} {
        set file [open $report]
        set listed [regexp -all -line {^\s*violation type} [read $file]]
        close $file
        set count [expr {max($count, $listed)}]
    }
    return $count
}

# Worst setup and hold slack in ns at one corner, from OpenSTA on the
# routed netlist and its extracted parasitics with that corner's Liberty
# alone.
proc flow_slack {dir corner} {
    global env
    set results $dir/results/ihp-sg13g2/lockdet/base
    set lib(slow) $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    set lib(fast) $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
    set script $dir/sta_$corner.tcl
    set file [open $script w]
    puts $file "read_liberty [flow_file $lib($corner)]"
    puts $file "read_verilog [flow_file $results/6_final.v]"
    puts $file "link_design lockdet"
    puts $file "read_sdc [flow_file $results/6_final.sdc]"
    puts $file "read_spef [flow_file $results/6_final.spef]"
    puts $file "set_propagated_clock \[all_clocks\]"
    puts $file "report_checks -path_delay max -format full_clock_expanded"
    puts $file "report_checks -path_delay min -format full_clock_expanded"
    puts $file "puts \"setup_ns = \[sta::format_time \[sta::worst_slack_cmd max\] 4\]\""
    puts $file "puts \"hold_ns = \[sta::format_time \[sta::worst_slack_cmd min\] 4\]\""
    puts $file "exit"
    close $file
    if {[catch {exec sta -no_init -no_splash $script >& $dir/sta_$corner.log} message]} {
        error "OpenSTA failed at $corner, see $dir/sta_$corner.log: $message"
    }
    set file [open $dir/sta_$corner.log]
    set text [read $file]
    close $file
    if {![regexp -line {^setup_ns = (\S+)} $text -> setup]
        || ![regexp -line {^hold_ns = (\S+)} $text -> hold]
        || ![string is double -strict $setup] || ![string is double -strict $hold]} {
        error "no worst slack in $dir/sta_$corner.log"
    }
    if {[regexp -line {^(Error|Warning).*} $text found]} {
        error "OpenSTA at $corner: $found"
    }
    return [expr {min($setup, $hold)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { error "usage: tclsh flow/flow.tcl RUN_FOLDER" }
    set dir [file normalize [lindex $argv 0]]
    flow_run $dir
    puts "route_violations = [flow_violations $dir]"
    puts "slack_slow_ns = [format %.3f [flow_slack $dir slow]]"
    puts "slack_fast_ns = [format %.3f [flow_slack $dir fast]]"
}
