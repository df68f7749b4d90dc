# ---------------------------------------------------------------------------
# lib.tcl    deck writing, ngspice runs and trims for benches
# ---------------------------------------------------------------------------

set root    [pwd]
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)

# Integration accuracy of the runs with oscillating tanks in benches loop and
# pulling; bench pll sets 1e-4 for its CPU time. At reltol 1e-4 and a 10 ps
# step the varactor channels rectify their own truncation error into about
# 50 nA out of vctrl (typ), which the pump then replaces in one pulse a
# period. At 3e-5 that falls to about 9 nA (bench loop, typ). The physical
# current is a few nA of gate tunnelling.
set reltol [expr {[info exists env(AMATONE_RELTOL)] ? $env(AMATONE_RELTOL) : "3e-5"}]

proc write_deck {path title body} {
    global header netlist root
    set file [open $path w]
    puts $file $title
    puts $file ".include $header"
    puts $file ".include $netlist"
    puts $file ".include $root/cells/coil.sp"
    puts $file ".include $root/cells/amatone.sp"
    puts $file $body
    puts $file ".end"
    close $file
}

proc ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {![file exists $log]} { error "ngspice did not run: $message" }
    }
    return [ngspice_log $deck $log]
}

proc ngspice_log {deck log} {
    set file [open $log]
    set text [read $file]
    close $file
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} $text found]} {
        error "ngspice failed in $deck: $found"
    }
    return $text
}

# A run in the background, so that short block runs can go beside a long
# one. ngspice_wait blocks until it ends and reads its log as ngspice does.
proc ngspice_start {deck log} {
    return [open [list | ngspice -b $deck >& $log] w]
}

proc ngspice_wait {channel deck log} {
    catch {close $channel}
    if {![file exists $log]} { error "ngspice did not run: $deck" }
    return [ngspice_log $deck $log]
}

proc value {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> number]} {
        error "no value of $name"
    }
    return $number
}

# Secant search of a control voltage for a target frequency. measure is a
# command prefix that takes the voltage and returns the frequency first.
# Returns the voltage, the frequency and the rest of the last measurement.
proc trim {measure target tolerance low high {slope 250e6}} {
    set v [expr {0.5 * ($low + $high)}]
    set result [{*}$measure $v]
    set f [lindex $result 0]
    set v_prev $v
    set f_prev $f
    set best [list $v {*}$result]
    set v [expr {$v + ($target - $f) / $slope}]
    for {set step 0} {$step < 7 && abs($f - $target) > $tolerance} {incr step} {
        set v [expr {min($high, max($low, $v))}]
        set result [{*}$measure $v]
        set f [lindex $result 0]
        if {abs($f - $target) < abs([lindex $best 1] - $target)} {
            set best [list $v {*}$result]
        }
        if {abs($f - $f_prev) > 1e3} {
            set next [expr {$v + ($target - $f) * ($v - $v_prev) / ($f - $f_prev)}]
        } else {
            set next [expr {$v + ($target - $f) / $slope}]
        }
        set v_prev $v
        set f_prev $f
        set v $next
    }
    return $best
}

# Secant search of both tanks' controls together, one step of each a run.
# measure is a command prefix that takes both voltages and returns f1 and f2
# first. A slope is updated only where the voltage moved by over 0.1 mV and
# the frequency by over df_min. Returns both voltages and the rest of the
# last measurement, or fails where a tank ends over 1 MHz from its target.
proc trim_pair {measure f1_target f2_target low high slope steps {df_min 1e5}} {
    set v1 [expr {0.5 * ($low + $high)}]
    set v2 $v1
    set slope1 $slope
    set slope2 $slope
    set result [{*}$measure $v1 $v2]
    lassign $result f1 f2
    for {set step 0} {$step < $steps} {incr step} {
        if {abs($f1 - $f1_target) < 0.5e6 && abs($f2 - $f2_target) < 0.5e6} { break }
        set next1 [expr {min($high, max($low, $v1 + ($f1_target - $f1) / $slope1))}]
        set next2 [expr {min($high, max($low, $v2 + ($f2_target - $f2) / $slope2))}]
        set result [{*}$measure $next1 $next2]
        lassign $result g1 g2
        if {abs($next1 - $v1) > 1e-4 && abs($g1 - $f1) > $df_min} { set slope1 [expr {($g1 - $f1) / ($next1 - $v1)}] }
        if {abs($next2 - $v2) > 1e-4 && abs($g2 - $f2) > $df_min} { set slope2 [expr {($g2 - $f2) / ($next2 - $v2)}] }
        lassign [list $next1 $next2 $g1 $g2] v1 v2 f1 f2
    }
    if {abs($f1 - $f1_target) > 1e6 || abs($f2 - $f2_target) > 1e6} {
        error "lock point not found: f1 $f1 Hz, f2 $f2 Hz"
    }
    return [list $v1 $v2 {*}$result]
}

# Bench pins of the top level, driven as the architecture gives them
proc top_pins {vtune1 preset_source} {
    global vdd
    return [string map [list @VDD@ $vdd @VT@ $vtune1 @PRESET@ $preset_source] {
* supply through the package
vsup   vpin 0 @VDD@
lsup   vpin vl 1n
rsup   vl vdd 0.5
vgnd   vss 0 0

* reference, 10 MHz through 50 ohm
vref   refs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rref   refs ref 50

* bias current with its source impedance
iib    vpin ibias 100u
rib    ibias vpin 1meg
cib    ibias vpin 1p

* fixed tone control and preset
vvt    vts 0 @VT@
rvt    vts vtune1 10k
vpre   pres 0 @PRESET@
rpre   pres preset 1k

* load
rload  rfout 0 50
rvalid valid 0 1meg

xdut   vdd vss ibias ref vtune1 preset rfout valid amatone
}]
}

# Both tanks as loaded in the top level, on the top level's 200 pF of supply
# decoupling, without the loop. VCO1 is driven through 10 kohm as at the pin,
# or through rtune1 where a run must settle fast. VCO2's control comes
# straight from a source, or with filtered set, through the idle pump and the
# loop filter, whose C1 is held by the source through 100 kohm.
proc tank_fixture {vtune1 vctrl_source {filtered 0} {rtune1 10k}} {
    global vdd
    if {$filtered} {
        set control [string map [list @VDD@ $vdd @V2@ $vctrl_source] {
vctl  vhold 0 @V2@
rctl  vhold aid 100k
vpre  preset 0 0
vidle idle 0 0
vidlb idleb 0 @VDD@
xcp   vdd 0 ib_pump idle idleb idle idleb idle idle vctrl aid acq gear chargepump
xlf   vdd 0 preset vctrl aid acq gear loopfilter}]
    } else {
        set control "vctl  vctrl 0 $vctrl_source"
    }
    return [string map [list @VDD@ $vdd @V1@ $vtune1 @V2@ $vctrl_source @RT1@ $rtune1 @CONTROL@ $control] {
vsup  vpin 0 @VDD@
lsup  vpin vl 1n
rsup  vl vdd 0.5
xdec1 vdd 0 cap_cmim w=258u l=258u
xdec2 vdd 0 cap_cmim w=258u l=258u
iib   vpin ibias 100u
rib   ibias vpin 1meg
cib   ibias vpin 1p
xbias vdd 0 ibias ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump ib_combiner bias
vt1   vt1s 0 @V1@
rt1   vt1s vt1 @RT1@
xc1   t1p t1n vddt1 coil
xv1   vdd 0 ib_vco1 vt1 t1p t1n vddt1 vco
@CONTROL@
xc2   t2p t2n vddt2 coil
xv2   vdd 0 ib_vco2 vctrl t2p t2n vddt2 vco
xmix  vdd 0 ib_mixer t1p t1n t2p ifp ifn mixer
xlim  vdd 0 ib_limiter ifp ifn fb limiter
cfb   fb 0 10f
xcomb vdd 0 ib_combiner t1p t1n t2p t2n rfout combiner
cwt1p t1p 0 20f
cwt1n t1n 0 20f
cwt2p t2p 0 20f
cwt2n t2n 0 20f
cwout rfout 0 30f
rload rfout 0 50
}]
}

# Frequencies of both tanks over 40 cycles from a start time. VCO1's control
# settles through the 10 kohm pin resistance on about 5 pF of varactors
# (55 ns), so a trim of vtune1 must start well after 300 ns.
proc tank_frequencies {start {stop 0} {saved ""}} {
    global reltol
    set stop [expr {max($stop, $start + 50e-9)}]
    return [string map [list @T@ $start @STOP@ $stop @SAVE@ $saved @RELTOL@ $reltol] {
save t1p t1n t2p t2n @SAVE@
option reltol=@RELTOL@
tran 10p @STOP@ 0 10p
let d1 = v(t1p) - v(t1n)
let d2 = v(t2p) - v(t2n)
meas tran a1 when d1=0 rise=1 td=@T@
meas tran b1 when d1=0 rise=41 td=@T@
meas tran a2 when d2=0 rise=1 td=@T@
meas tran b2 when d2=0 rise=41 td=@T@
let f1 = 40 / (b1 - a1)
let f2 = 40 / (b2 - a2)
print f1 f2
}]
}
