# ---------------------------------------------------------------------------
# pulling.tcl    open-loop tanks 10 MHz apart, pulling sidebands
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f1_target 0.99e9
set f2_target 1.00e9
set settle    0.3e-6
set stop      1.3e-6

# Both tanks from one short run
proc tanks {v1 v2} {
    global dir
    set body [tank_fixture $v1 $v2 1]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 400e-9]\n.endc\n"
    write_deck $dir/trim.sp "pulling trim" $body
    set text [ngspice $dir/trim.sp $dir/trim.log]
    return [list [value $text f1] [value $text f2]]
}

# ---------------------------------------------------------------------------
# Trim both tanks, one secant step each per run
# ---------------------------------------------------------------------------

lassign [trim_pair tanks $f1_target $f2_target 0.1 [expr {$vdd - 0.1}] 250e6 7 1e3] v1 v2 f1 f2
puts "f1_ghz = [format %.6f [expr {$f1 / 1e9}]]"
puts "f2_ghz = [format %.6f [expr {$f2 / 1e9}]]"

# ---------------------------------------------------------------------------
# Spectrum of rfout
# ---------------------------------------------------------------------------

set body [tank_fixture $v1 $v2 1]
append body [string map [list @DIR@ $dir @STOP@ $stop @RELTOL@ $reltol] {
.control
set num_threads=1
save rfout
option reltol=@RELTOL@
tran 5p @STOP@ 0 5p
wrdata @DIR@/rfout.txt rfout
.endc
}]
write_deck $dir/pulling.sp "pulling" $body
ngspice $dir/pulling.sp $dir/pulling.log

set text [exec python3 $root/meas/spectrum.py $dir/rfout.txt --f1 $f1 --f2 $f2 --start $settle --stop $stop]
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)} $line -> key number]} { puts "pull_$key = $number" }
}
