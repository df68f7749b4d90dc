# ---------------------------------------------------------------------------
# lockdet.tcl    lock detector around the loop model, and reset test
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lockdet_views.tcl]

set root [pwd]
set dir  [file normalize $env(SIGNOFF_DIR)]
set rtl  $root/rtl

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[lindex $args 0] failed, see $log: $message"
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -line {^(VVP ERROR|ERROR).*$|^\S+: error: .*$} $text found]} {
        error "[lindex $args 0] reported an error in $log: $found"
    }
    return $text
}

proc count {text name log} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> number]} {
        error "no $name in $log"
    }
    return $number
}

# ---------------------------------------------------------------------------
# Reset test on the RTL and on the mapped netlist
# ---------------------------------------------------------------------------

set unknown 0
run $dir/reset_rtl.compile.log iverilog -g2012 -o $dir/reset_rtl.vvp \
    $rtl/lockdet_reset_tb.sv $rtl/lockdet.sv
set text [run $dir/reset_rtl.log vvp -n $dir/reset_rtl.vvp]
incr unknown [count $text unknown_outputs $dir/reset_rtl.log]

set netlist [lockdet_mapped $dir/synth]
set vvp [lockdet_compile $netlist $dir reset_netlist \
    [list -s lockdet_reset_tb $rtl/lockdet_reset_tb.sv]]
set text [run $dir/reset_netlist.log vvp -n $vvp]
incr unknown [count $text unknown_outputs $dir/reset_netlist.log]
puts "unknown_outputs = $unknown"

# ---------------------------------------------------------------------------
# Bench around the loop model
# ---------------------------------------------------------------------------
# The beat at 9 MHz and the dead beat hold the loop out of lock, so valid
# must never rise in them.

set params $root/model/typ.params
foreach needed [list $root/model/amatone_model.sv $params] {
    if {![file exists $needed]} { error "missing $needed" }
}
run $dir/lockdet_tb.compile.log iverilog -g2012 -o $dir/lockdet_tb.vvp \
    $rtl/lockdet_tb.sv $rtl/lockdet.sv $root/model/amatone_model.sv

set failures 0
foreach beat {loop fixed dead} {
    set log $dir/lockdet_$beat.log
    set text [run $log vvp -n $dir/lockdet_tb.vvp +params=$params \
        +case=$beat +beat=$beat +beat_hz=9e6]
    set found [count $text case_failures $log]
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|case |     )} $line]} { puts "# $line" }
    }
    incr failures $found
}
puts "failures = $failures"
