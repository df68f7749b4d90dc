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

set v1 [expr {0.5 * $vdd}]
set v2 [expr {0.5 * $vdd}]
lassign [tanks $v1 $v2] f1 f2
set slope1 250e6
set slope2 250e6
for {set step 0} {$step < 7 && (abs($f1 - $f1_target) > 0.5e6 || abs($f2 - $f2_target) > 0.5e6)} {incr step} {
    set n1 [expr {min($vdd - 0.1, max(0.1, $v1 + ($f1_target - $f1) / $slope1))}]
    set n2 [expr {min($vdd - 0.1, max(0.1, $v2 + ($f2_target - $f2) / $slope2))}]
    lassign [tanks $n1 $n2] g1 g2
    if {abs($n1 - $v1) > 1e-4 && abs($g1 - $f1) > 1e3} { set slope1 [expr {($g1 - $f1) / ($n1 - $v1)}] }
    if {abs($n2 - $v2) > 1e-4 && abs($g2 - $f2) > 1e3} { set slope2 [expr {($g2 - $f2) / ($n2 - $v2)}] }
    lassign [list $n1 $n2 $g1 $g2] v1 v2 f1 f2
}
if {abs($f1 - $f1_target) > 1e6 || abs($f2 - $f2_target) > 1e6} {
    error "tank trim ended at $f1 and $f2 Hz"
}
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
