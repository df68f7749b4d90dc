# ---------------------------------------------------------------------------
# lib.tcl    deck writing, ngspice runs and trims for benches
# ---------------------------------------------------------------------------

set root    [pwd]
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)

# Integration accuracy of the runs with oscillating tanks in benches ripple
# and pulling; bench pll sets 1e-4 for its CPU time, and so does the lock
# point below. At reltol 1e-4 and a 10 ps step the varactor channels rectify
# their own truncation error into about 50 nA out of vctrl (typ), which the
# pump then replaces in one pulse a period. At 3e-5 that falls to about 9 nA
# (bench ripple, typ). The physical current is a few nA of gate tunnelling.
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

# ngspice prints its notes on stderr, unbuffered, where they can land inside
# a buffered line of stdout ("r_v0 = 3.21Note: Starting dynamic gmin
# stepping" at slow_cold), so the two go to separate files: LOG and LOG.err.
proc ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2> $log.err} message]} {
        if {![file exists $log]} { error "ngspice did not run: $message" }
    }
    return [ngspice_log $deck $log]
}

# Each log's analysis time, where the deck prints it, adds to analysis_seconds
set analysis_seconds 0.0

proc ngspice_log {deck log} {
    global analysis_seconds
    set file [open $log]
    set text [read $file]
    close $file
    set errors ""
    if {[file exists $log.err]} {
        set file [open $log.err]
        set errors [read $file]
        close $file
    }
    if {[regexp -line {^(Error|ERROR).*$|simulation\(s\) aborted|Timestep too small} "$text\n$errors" found]} {
        error "ngspice failed in $deck: $found"
    }
    foreach {- seconds} [regexp -all -inline {Total analysis time \(seconds\) = (\S+)} $text] {
        set analysis_seconds [expr {$analysis_seconds + $seconds}]
    }
    return $text
}

# A run in the background, so that short block runs can go beside a long
# one. ngspice_wait blocks until it ends and reads its log as ngspice does.
proc ngspice_start {deck log} {
    return [open [list | ngspice -b $deck > $log 2> $log.err] w]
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

# Bench pins of the top level, driven as the architecture gives them.
# The reference's first rising edge falls at ref_delay (0.3 ns unless a
# bench sets it), and one every 100 ns after it.
# With ramp above zero the supply and the bias current rise from zero over
# ramp seconds, as at power-up, and each tank is kicked by 1 uA for 1 ns at
# the end of the ramp in place of device noise; the preset source must then
# follow the supply.
proc top_pins {vtune1 preset_source {ramp 0}} {
    global vdd
    set delay [expr {[info exists ::ref_delay] ? $::ref_delay : 0.3e-9}]
    if {$ramp > 0} {
        set supply "pwl(0 0 $ramp $vdd)"
        set bias   "pwl(0 0 $ramp 100u)"
        set kick   "ikick1 0 xdut.tank1p pulse(0 1u $ramp 10p 10p 1n 1)\nikick2 0 xdut.tank2p pulse(0 1u $ramp 10p 10p 1n 1)"
    } else {
        set supply $vdd
        set bias   100u
        set kick   ""
    }
    return [string map [list @VDD@ $vdd @DELAY@ $delay @VT@ $vtune1 @PRESET@ $preset_source @SUPPLY@ $supply @BIAS@ $bias @KICK@ $kick] {
* supply through the package
vsup   vpin 0 @SUPPLY@
lsup   vpin vl 1n
rsup   vl vdd 0.5
vgnd   vss 0 0

* reference, 10 MHz through 50 ohm
vref   refs 0 pulse(0 @VDD@ @DELAY@ 1n 1n 49n 100n)
rref   refs ref 50

* bias current with its source impedance
iib    vpin ibias @BIAS@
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
@KICK@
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

# ---------------------------------------------------------------------------
# VCO2 at its lock point
# ---------------------------------------------------------------------------
# Both tanks in the tank fixture with VCO1 at the bottom of its window, about
# 60 MHz below VCO2's lock point, so that the tanks do not pull each other
# while f2 is counted. The bank bias taps dip as the tanks start and settle
# over some 0.4 us, so f2 drifts down by about 0.5 MHz after 100 ns. Every
# figure is therefore read at the same time after the start, f2 over 40
# cycles from 100 ns. The runs take reltol 1e-4, as bench pll does; against
# 3e-5 they read f2 0.4 MHz lower, Kvco 0.3% lower and cvar 0.6% higher
# (typ).

set lock_reltol 1e-4

# A 1 fF coupling of a 1 V edge onto each tank, some ten times the tank's
# thermal noise. Without it the tanks start from numerical noise, some
# 25 to 32 ns into the run, and that start moved cvar by 3% between two runs
# that differed only in the nodes they saved (slow_cold).
proc tank_kick {at} {
    return "\nvkick kick 0 pulse(0 1 $at 1n 1n 5n 1)\nckick1 kick t1p 1f\nckick2 kick t2p 1f\n"
}

# f2 on a staircase of vctrl in one run: a quarter of the window while the
# tanks start from a kick, then the middle, three quarters and the top of
# the window, 35 ns each. vvar lags a step by some 25 mV when it is counted,
# so each level is read at its mean vvar. The bank bias taps also follow vvar
# by about 4% and settle over 0.4 us (doc/failures.rst 8.1), so the levels
# read f2 off the curve of the runs from rest, the more the further they lie
# from the first. The staircase therefore only places the runs of vco2_lock.
# Returns the mean vvar and f2 of each level over its last 12 cycles.
proc vco2_staircase {} {
    global dir vdd lock_reltol
    set levels {}
    foreach fraction {0.25 0.5 0.75 1.0} {
        lappend levels [expr {0.25 + $fraction * ($vdd - 0.5)}]
    }
    set points "0 [lindex $levels 0]"
    set counts {40e-9}
    set t 55e-9
    foreach v [lrange $levels 1 end] {
        append points [format " %.4e %s %.4e %s" $t [lindex $points end] [expr {$t + 1e-9}] $v]
        lappend counts [expr {$t + 20e-9}]
        set t [expr {$t + 35e-9}]
    }
    set body [tank_fixture 0.25 "pwl($points)"]
    append body [tank_kick 1n]
    append body [string map [list @RELTOL@ $lock_reltol @STOP@ $t] {
.control
set num_threads=1
save t2p t2n xv2.vvar
option reltol=@RELTOL@
tran 10p @STOP@ 0 10p
let d2 = v(t2p) - v(t2n)
}]
    set k 0
    foreach start $counts {
        append body [string map [list @K@ $k @T@ $start] {
meas tran a@K@ when d2=0 rise=1 td=@T@
meas tran b@K@ when d2=0 rise=13 td=@T@
meas tran vvar@K@ avg xv2.vvar from=a@K@ to=b@K@
let f@K@ = 12 / (b@K@ - a@K@)
print f@K@ vvar@K@
}]
        incr k
    }
    append body "rusage time\n.endc\n"
    write_deck $dir/vco2_steps.sp "vco2 on a staircase of vctrl" $body
    set text [ngspice $dir/vco2_steps.sp $dir/vco2_steps.log]
    set result {}
    for {set k 0} {$k < [llength $counts]} {incr k} {
        lappend result [value $text vvar$k] [value $text f$k]
    }
    return $result
}

# Quadratic through the three points nearest a target frequency. Returns the
# voltage at the target and the slope there.
proc quadratic_root {points target} {
    set sorted [lsort -real -index 1 [lmap {v f} $points { list $v [expr {abs($f - $target)}] $f }]]
    lassign [lmap point [lrange $sorted 0 2] { lindex $point 0 }] x0 x1 x2
    lassign [lmap point [lrange $sorted 0 2] { lindex $point 2 }] y0 y1 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $a * ($x0 + $x1)}]
    set c [expr {$y0 - $a * $x0 * $x0 - $b * $x0}]
    if {abs($a) < 1e-9 * abs($b)} {
        set root [expr {($target - $c) / $b}]
    } else {
        set discriminant [expr {$b * $b - 4 * $a * ($c - $target)}]
        if {$discriminant < 0} { error "no crossing of [expr {$target / 1e6}] MHz near $x0 V" }
        set root1 [expr {(-$b + sqrt($discriminant)) / (2 * $a)}]
        set root2 [expr {(-$b - sqrt($discriminant)) / (2 * $a)}]
        set root [expr {abs($root1 - $x0) < abs($root2 - $x0) ? $root1 : $root2}]
    }
    return [list $root [expr {2 * $a * $root + $b}]]
}

# f2 over 40 cycles from 100 ns after the operating point, the tanks kicked
# at 10 ns, and with ramp set the charge of a 20 mV ramp of vctrl from 300 to
# 400 ns, taken until 550 ns, which gives the capacitance that the filter
# sees. The varactor node settles through the pin resistor with about 36 ns,
# so the mean current over the ramp alone read 23% low. The ramp waits for
# the charge that the channels release as the tank starts, 0.47 uA through
# the pin at 125 ns, to die away; the taps' slower settling, some 15 nA, is
# taken out with the mean before the ramp.
proc vco2_point_deck {name vctrl {ramp 0}} {
    global dir lock_reltol
    if {$ramp} {
        set source "pwl(0 $vctrl 300n $vctrl 400n [expr {$vctrl + 0.02}])"
        set stop 550n
        set capacitance {
meas tran ibase avg vctl#branch from=250n to=300n
meas tran qramp integ vctl#branch from=300n to=550n
let cvar = -(qramp - ibase * 250n) / 0.02
print cvar}
    } else {
        set source $vctrl
        set stop 150n
        set capacitance ""
    }
    set body [tank_fixture 0.25 $source]
    append body [tank_kick 10n]
    append body [string map [list @RELTOL@ $lock_reltol @STOP@ $stop @C@ $capacitance] {
.control
set num_threads=1
save t2p t2n vctl#branch
option reltol=@RELTOL@
tran 10p @STOP@ 0 10p
let d2 = v(t2p) - v(t2n)
meas tran a2 when d2=0 rise=1 td=100n
meas tran b2 when d2=0 rise=41 td=100n
let f2 = 40 / (b2 - a2)
print f2
@C@
rusage time
.endc
}]
    write_deck $dir/$name.sp "vco2 from rest at $vctrl V" $body
    return $dir/$name.sp
}

# Lock point, Kvco and varactor capacitance of VCO2 for a frequency, from
# runs from rest. Two 30 mV either side of the staircase's estimate, side by
# side, place the lock point, and a third there carries the ramp, since cvar
# varies by up to 10 pF/V. The lock point and Kvco come from the quadratic
# through the three, whose slope at the lock point is the slope over +-30 mV
# about it. A step of vctrl in a running tank would read Kvco some 4% low
# while the taps follow it.
proc vco2_lock {f_lock} {
    global dir vdd
    lassign [quadratic_root [vco2_staircase] $f_lock] v_guess
    set v_guess [expr {min($vdd - 0.28, max(0.28, $v_guess))}]

    set runs {}
    foreach {name offset} {vco2_down -0.03 vco2_up 0.03} {
        set v [expr {$v_guess + $offset}]
        set deck [vco2_point_deck $name $v]
        lappend runs $v $deck $name [ngspice_start $deck $dir/$name.log]
    }
    set points {}
    foreach {v deck name channel} $runs {
        lappend points $v [value [ngspice_wait $channel $deck $dir/$name.log] f2]
    }
    lassign $points v_down f_down v_up f_up
    set v_centre [expr {$v_down + ($f_lock - $f_down) * ($v_up - $v_down) / ($f_up - $f_down)}]
    set v_centre [expr {min($vdd - 0.25, max(0.25, $v_centre))}]

    set text [ngspice [vco2_point_deck vco2_lock $v_centre 1] $dir/vco2_lock.log]
    lappend points $v_centre [value $text f2]
    set c_var [value $text cvar]

    lassign [quadratic_root $points $f_lock] v_lock kvco
    if {$v_lock < 0.25 || $v_lock > $vdd - 0.25} {
        error "VCO2 does not reach $f_lock Hz inside the tuning window (f2 from rest: $points)"
    }
    return [list $v_lock $kvco $c_var $v_guess]
}

# ---------------------------------------------------------------------------
# Pump and filter seen from vctrl
# ---------------------------------------------------------------------------

# VCO2's pin as drawn: its series resistor, read from the netlist, between
# vctrl and vvar
proc vtune_resistor {} {
    global netlist
    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    set in_vco 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+vco\s} $line]} { set in_vco 1 }
        if {[regexp -nocase {^\.ends} $line]} { set in_vco 0 }
        if {$in_vco && [regexp -nocase {^x\S*\s+vtune\s+(\S+)\s+\S+\s+rppd\s+(.*)$} $line -> - sizes]} {
            return "xriso vctrl vvar 0 rppd $sizes"
        }
    }
    error "no rppd in series with the vtune pin of vco"
}

# Pump and filter with the varactors as their capacitance behind the pin's
# series resistor. acq is overdriven through 100 ohm, since the gear timer
# holds it low when no slip comes. hold ties vctrl to the source vhold.
proc filter_deck {acq v c_var hold control} {
    global vdd
    set acq_level [expr {$acq ? $vdd : 0}]
    return [string map [list @VDD@ $vdd @V@ $v @C@ $c_var @A@ $acq_level @RISO@ [vtune_resistor] \
        @HOLD@ $hold @CONTROL@ $control] {
vdd   vdd 0 @VDD@
iib   vdd ib 25u
vup   up  0 0
vupb  upb 0 @VDD@
vdn   dn  0 0
vdnb  dnb 0 @VDD@
vsu   su  0 0
vsd   sd  0 0
vpre  pre 0 0
xcp   vdd 0 ib up upb dn dnb su sd vctrl aid acq gear chargepump
xlf   vdd 0 pre vctrl aid acq gear loopfilter
vacq  acqs 0 @A@
racq  acqs acq 100
@RISO@
cvar  vvar  0 @C@
vhold hold 0 @V@
@HOLD@
iac   0 vctrl dc 0 ac 1
.control
set num_threads=1
@CONTROL@
rusage time
.endc
}]
}

# Up and down currents of the pump steered fully, vctrl held at v through
# 1 ohm
proc pump_currents {acq v c_var} {
    global dir vdd
    set deck $dir/pump_$acq.sp
    write_deck $deck "pump currents" [filter_deck $acq $v $c_var {rhold hold vctrl 1} [string map [list @VDD@ $vdd] {
alter vup dc=@VDD@
alter vupb dc=0
op
let iup = i(vhold)
print iup
alter vup dc=0
alter vupb dc=@VDD@
alter vdn dc=@VDD@
alter vdnb dc=0
op
let idn = -i(vhold)
print idn
}]]
    set text [ngspice $deck $dir/pump_$acq.log]
    return [list [value $text iup] [value $text idn]]
}

