# ---------------------------------------------------------------------------
# combiner_sweep.tcl    combiner IM3 against output level, and OIP3
# ---------------------------------------------------------------------------

set root    [pwd]
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)

set levels {-40 -37.5 -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15}
set f1     0.99e9
set f2     1.00e9

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The drive and load of bench combiner. The drives are trimmed once to
# -30 dBm a tone at the output, as there, and every level scales both drives
# from that trim, so the output level of each run is read, not assumed.

set runs ""
set index 0
foreach level $levels {
    set scale [expr {pow(10.0, ($level + 30.0) / 20.0)}]
    append runs [string map [list @SCALE@ $scale @INDEX@ $index @DIR@ $dir] {
let drive1_now = $drive1_v * @SCALE@
let drive2_now = $drive2_v * @SCALE@
set drive1_now = "$&drive1_now"
set drive2_now = "$&drive2_now"
alterparam drive1 = $drive1_now
alterparam drive2 = $drive2_now
reset
tran 10p 430n 30n 10p
wrdata @DIR@/combiner_out_@INDEX@.txt v(out)
destroy all
}]
    incr index
}

set file [open $dir/sweep.sp w]
puts $file "combiner alone, two tones through 50 ohm at several levels"
puts $file ".include $header"
puts $file ".include $netlist"
puts $file [string map [list @RUNS@ $runs] {
.param f1=0.99e9 f2=1.00e9
.param drive1=0.4 drive2=0.4

* supply and bias
vsup    vsupply 0      {vdd}
rsup    vsupply vddl   0.5
lsup    vddl    vdd    1n
vref    vrefsup 0      {vdd}
iref    vrefsup ibias  25u
rref    vrefsup ibias  1meg
cref    vrefsup ibias  1p

* tanks, each side a sine about vdd behind 50 ohm
vin1p   src1p   0  dc {vdd} sin({vdd} {drive1}  {f1})
vin1n   src1n   0  dc {vdd} sin({vdd} {-drive1} {f1})
vin2p   src2p   0  dc {vdd} sin({vdd} {drive2}  {f2})
vin2n   src2n   0  dc {vdd} sin({vdd} {-drive2} {f2})
rs1p    src1p   in1p   50
rs1n    src1n   in1n   50
rs2p    src2p   in2p   50
rs2n    src2n   in2n   50

* combiner into the 50 ohm load, with the lines of bench combiner
xdut    vdd 0 ibias in1p in1n in2p in2n out combiner
rload   out     0      50
cwin1p  in1p    0      20f
cwin1n  in1n    0      20f
cwin2p  in2p    0      20f
cwin2n  in2n    0      20f
cwout   out     0      30f

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-7

* level trim
set f1 = 0.99e9
set f2 = 1.00e9
tran 10p 130n 30n 10p
linearize v(out)
let a1 = 2 * sqrt(mean(v(out) * cos(2*pi*$f1*time))^2 + mean(v(out) * sin(2*pi*$f1*time))^2)
let a2 = 2 * sqrt(mean(v(out) * cos(2*pi*$f2*time))^2 + mean(v(out) * sin(2*pi*$f2*time))^2)
let drive1_v = 0.4 * 0.01 / a1
let drive2_v = 0.4 * 0.01 / a2
print drive1_v drive2_v
set drive1_v = "$&drive1_v"
set drive2_v = "$&drive2_v"
destroy all
@RUNS@
rusage everything
.endc
.end
}]
close $file

if {[catch {exec ngspice -b $dir/sweep.sp >& $dir/sweep.log}]} {
    if {![file exists $dir/sweep.log]} { error "ngspice did not run" }
}
set file [open $dir/sweep.log]
set log [read $file]
close $file
if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} $log found]} {
    error "ngspice failed in sweep.sp: $found"
}

# ---------------------------------------------------------------------------
# Spectra
# ---------------------------------------------------------------------------
# IM3 power is the worse spur against the weaker tone, added to that tone.

set table {}
set index 0
foreach level $levels {
    set text [exec python3 $root/meas/spectrum.py $dir/combiner_out_$index.txt \
        --f1 $f1 --f2 $f2 --start 30e-9 --stop 430e-9]
    foreach name {tone1_dbm tone2_dbm im3_dbc} {
        if {![regexp -line "^$name = (\\S+)" $text -> value($name)]} {
            error "spectrum.py printed no $name for level $level"
        }
    }
    set tone [expr {min($value(tone1_dbm), $value(tone2_dbm))}]
    set im3  [expr {$tone + $value(im3_dbc)}]
    set tag  [string map {- m . p} $level]
    puts "tone_dbm_$tag = [format %.3f $tone]"
    puts "im3_dbc_$tag = [format %.2f $value(im3_dbc)]"
    lappend table [list $level $tone $im3 $value(im3_dbc)]
    incr index
}

# ---------------------------------------------------------------------------
# OIP3
# ---------------------------------------------------------------------------
# Slope of IM3 power against tone power between neighbouring levels. OIP3 is
# the intercept of a line of slope 3 through the points where both slopes
# beside a point lie within 3 +- 0.3; at least three such points are needed.

set count [llength $table]
set slopes {}
for {set k 1} {$k < $count} {incr k} {
    lassign [lindex $table [expr {$k - 1}]] - tone_a im3_a
    lassign [lindex $table $k] - tone_b im3_b
    lappend slopes [expr {($im3_b - $im3_a) / ($tone_b - $tone_a)}]
}
set fit {}
for {set k 0} {$k < $count} {incr k} {
    set beside {}
    if {$k > 0} { lappend beside [lindex $slopes [expr {$k - 1}]] }
    if {$k < $count - 1} { lappend beside [lindex $slopes $k] }
    set good 1
    foreach slope $beside {
        if {abs($slope - 3.0) > 0.3} { set good 0 }
    }
    if {$good} { lappend fit [lindex $table $k] }
}
if {[llength $fit] < 3} {
    error "only [llength $fit] levels lie on the 3:1 slope, and OIP3 needs three"
}
set sum 0.0
set low [lindex $fit 0 0]
set high [lindex $fit end 0]
foreach point $fit {
    lassign $point - tone im3
    set sum [expr {$sum + (3.0 * $tone - $im3) / 2.0}]
}
set oip3 [expr {$sum / [llength $fit]}]
set mean_slope [expr {([lindex $fit end 2] - [lindex $fit 0 2]) / ([lindex $fit end 1] - [lindex $fit 0 1])}]

puts "oip3_dbm = [format %.2f $oip3]"
puts "fit_slope = [format %.3f $mean_slope]"
puts "fit_points = [llength $fit]"
puts "fit_low_dbm = $low"
puts "fit_high_dbm = $high"
# reset clears ngspice's analysis time, so the whole run is read as elapsed
if {[regexp {Total elapsed time \(seconds\) = (\S+)} $log -> seconds]} {
    puts "sim_elapsed_min = [format %.2f [expr {$seconds / 60.0}]]"
}
