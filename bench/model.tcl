# ---------------------------------------------------------------------------
# model.tcl    loop model parameters from block runs, and model runs
# ---------------------------------------------------------------------------
# Sourced after lib.tcl. model_parameters writes the parameter file of the
# corner from short block runs, model_run runs the loop model in Icarus.

set model_dir [file join $root model]

# ---------------------------------------------------------------------------
# Both tanks
# ---------------------------------------------------------------------------
# The runs at the tanks keep reltol 1e-4, as bench pll does, so that the pin
# current that they read carries the same integration artefact as the whole
# circuit (doc/failures.rst, 1.5).

# One run of both tanks as loaded in the top level, with the beat path
# running. vctrl is held at vdd while the tanks start, falls to 0.15 V below
# the lock point within 120 ns, stays there for 40 ns and rises back to it
# within 20 ns, much as in acquisition, and is then held for 860 ns, over
# which VCO2 drifts as its bank bias taps settle. The tuning table is read on
# the varactor node, which lags vctrl by about 36 ns through the pin
# resistor: without the 40 ns at the bottom it never fell below the lock
# point at the slow corners, and a swing of 0.3 V disturbed the taps so far
# that the table's fit grew tenfold worse (typ). The lock point is guessed
# as 40 mV above vtune1, VCO1's trim, since the two VCOs are alike and
# 10 MHz apart.
# After the hold vctrl ramps by 20 mV, whose charge gives the capacitance
# at the pin, and vtune1 steps by 10 mV, which gives VCO1's slope. Both are
# read 150 ns after the ramp and the step, since each VCO's varactor node
# settles through its pin resistor with about 36 ns.
proc model_tank_run {vtune1} {
    global dir vdd
    set v_guess [expr {$vtune1 + 0.04}]
    set v_low   [expr {$v_guess - 0.15}]
    set ramp    [expr {$v_guess + 0.02}]
    set step    [expr {$vtune1 + 0.01}]
    set body [tank_fixture "pwl(0 $vtune1 1100n $vtune1 1101n $step)" \
        "pwl(0 $vdd 60n $vdd 180n $v_low 220n $v_low 240n $v_guess 1100n $v_guess 1180n $ramp)" 0 10]
    append body [string map [list @DIR@ $dir] {
.control
set num_threads=1
save t1p t1n t2p t2n xv2.vvar ifp ifn fb rfout vctl#branch vdd
option reltol=1e-4
tran 10p 1330n 0 10p
let d1 = v(t1p) - v(t1n)
let d2 = v(t2p) - v(t2n)
let vif = v(ifp) - v(ifn)
meas tran c1 when d1=0 rise=1 td=1250n
meas tran e1 when d1=0 rise=51 td=1250n
let f1_step = 50 / (e1 - c1)
meas tran ibase avg vctl#branch from=1050n to=1100n
meas tran qramp integ vctl#branch from=1100n to=1330n
let cvar = -(qramp - ibase * 230n) / 0.02
meas tran vdd_chip avg v(vdd) from=290n to=1100n
print f1_step cvar vdd_chip
wrdata @DIR@/model_tanks.txt d1 d2 xv2.vvar vif fb vctl#branch
wrdata @DIR@/model_rfout.txt d1 d2 rfout
.endc
}]
    write_deck $dir/model_tanks.sp "model: both tanks through a swing of vctrl" $body
    return [ngspice $dir/model_tanks.sp $dir/model_tanks.log]
}

# ---------------------------------------------------------------------------
# Pump, aid pump, filter and xriso at the lock point
# ---------------------------------------------------------------------------
# Operating points with vctrl held at v_lock and acq overdriven through
# 100 ohm, as in bench loop. The filter's own R, C1 and C2 come from its
# admittance at 1 MHz, driven from vctrl and from aid in turn, in both
# gears. xriso is copied from the netlist onto a source of its own. A third
# filter with preset high gives the on-resistance of both preset switches,
# 20 mV below vdd.

proc model_riso_line {} {
    global netlist
    set in_vco 0
    set file [open $netlist]
    set lines [split [read $file] \n]
    close $file
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+vco\s} $line]} { set in_vco 1 }
        if {[regexp -nocase {^\.ends} $line]} { set in_vco 0 }
        if {$in_vco && [regexp -nocase {^x\S*\s+vtune\s+(\S+)\s+\S+\s+rppd\s+(.*)$} $line -> - sizes]} {
            return "xriso rna 0 0 rppd $sizes"
        }
    }
    error "no rppd in series with the vtune pin of vco"
}

proc model_pump_run {v_lock} {
    global dir vdd
    set body [string map [list @VDD@ $vdd @V@ $v_lock @VP@ [expr {$vdd - 0.02}] @RISO@ [model_riso_line]] {
vdd   vdd  0 @VDD@
iib   vdd  ib 25u
vup   up   0 0
vupb  upb  0 @VDD@
vdn   dn   0 0
vdnb  dnb  0 @VDD@
vsu   su   0 0
vsd   sd   0 0
vpre  pre  0 0
vacq  acqs 0 0
racq  acqs acq 100
xcp   vdd 0 ib up upb dn dnb su sd vctrl aid acq gear chargepump
vhold vctrl 0 @V@
vaidh aid 0 @V@
vgear gear 0 0
xlf   vdd 0 pre fv fa acq2 gear2 loopfilter
vacq2 acq2 0 0
vfv   fv 0 dc @V@ ac 0
vfa   fa 0 dc @V@ ac 0
vriso rna 0 0.01
@RISO@
xlfp  vdd 0 vdd pc pa acqp gearp loopfilter
vacqp acqp 0 0
vpc   pc 0 @VP@
vpa   pa 0 @VP@
.control
set num_threads=1
op
let riso = 0.01 / -i(vriso)
let idle = i(vhold)
let r_preset_ctrl = 0.02 / i(vpc)
let r_preset_aid = 0.02 / i(vpa)
print riso idle r_preset_ctrl r_preset_aid
@OPS@
alter vsu dc=@VDD@
op
let iaid_up = i(vaidh)
print iaid_up
alter vsu dc=0
alter vsd dc=@VDD@
op
let iaid_dn = -i(vaidh)
print iaid_dn
alter vsd dc=0
@AC@
.endc
}]
    set ops ""
    set ac ""
    foreach gear {0 1} {
        set level [expr {$gear ? $vdd : 0}]
        append ops [string map [list @G@ $gear @L@ $level @VDD@ $vdd] {
alter vacq dc=@L@
alter vgear dc=@L@
alter vup dc=@VDD@
alter vupb dc=0
op
let iup@G@ = i(vhold)
print iup@G@
alter vup dc=0
alter vupb dc=@VDD@
alter vdn dc=@VDD@
alter vdnb dc=0
op
let idn@G@ = -i(vhold)
print idn@G@
alter vdn dc=0
alter vdnb dc=@VDD@
}]
        append ac [string map [list @G@ $gear @L@ $level] {
alter vacq2 dc=@L@
alter vfv acmag=1
alter vfa acmag=0
ac lin 1 1meg 1meg
let yv = -i(vfv)
let r_v@G@ = 1 / real(yv)
let c2_@G@ = imag(yv) / (2 * pi * 1e6)
print r_v@G@ c2_@G@
alter vfv acmag=0
alter vfa acmag=1
ac lin 1 1meg 1meg
let ya = -i(vfa)
let r_a@G@ = 1 / real(ya)
let c1_@G@ = imag(ya) / (2 * pi * 1e6)
print r_a@G@ c1_@G@
}]
    }
    set body [string map [list @OPS@ $ops @AC@ $ac] $body]
    write_deck $dir/model_pump.sp "model: pump, aid pump and filter at the lock point" $body
    return [ngspice $dir/model_pump.sp $dir/model_pump.log]
}

# ---------------------------------------------------------------------------
# PFD, pump, filter and gear timer around one slip
# ---------------------------------------------------------------------------
# The PFD drives the pump and the filter, with VCO2's pin as xriso and its
# measured capacitance, and aid held at v_lock through 10 Mohm only. fb
# follows ref with no lag, except a lag of 10 ns in the third period, which
# raises miss, and two falling edges in the fourth, which give one slip.
# Each fb edge comes through 500 ohm like a gate's. The operating point is
# pinned with the PFD idle, the timer discharged and the filter at v_lock,
# since its latches and the timer can settle either way. The timer's hold is read
# from the slip flag to the fall of acq. The charge that the filter gains
# over the comparisons at zero lag, two in the quiet gear before the slip and
# ten in the gear after it, is the pump's ripple charge of a comparison.

proc model_pfd_run {v_lock c_var} {
    global dir vdd
    # the slip at 0.33 us and the longest hold, 1.72 us at slow_cold in this deck
    set stop 2.6e-6
    set edges {}
    for {set k 0} {$k * 100e-9 + 50.3e-9 < $stop} {incr k} {
        set t [expr {$k * 100e-9 + 50.3e-9}]
        switch $k {
            2 { lappend edges [expr {$t + 10e-9}] 20e-9 }
            3 { lappend edges [expr {$t - 30e-9}] 10e-9 [expr {$t - 10e-9}] 20e-9 }
            default { lappend edges $t 40e-9 }
        }
    }
    set points "0 $vdd"
    foreach {fall high_after} $edges {
        append points [format " %.4e $vdd %.4e 0 %.4e 0 %.4e $vdd" $fall [expr {$fall + 1e-9}] \
            [expr {$fall + $high_after}] [expr {$fall + $high_after + 1e-9}]]
    }
    set riso [string map {"rna 0 0" "vctrl vvar 0"} [model_riso_line]]
    set body [string map [list @VDD@ $vdd @V@ $v_lock @C@ $c_var @RISO@ $riso @FB@ $points @STOP@ $stop] {
vdd   vdd  0 @VDD@
iib   vdd  ib 25u
vrefs refs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rref  refs ref 50
vfbs  fbs  0 pwl(@FB@)
rfb   fbs  fb 500
vpre  pre  0 0
xpfd  vdd 0 ref fb up upb dn dnb su sd miss pfd
cwm   miss 0 5f
xcp   vdd 0 ib up upb dn dnb su sd vctrl aidp acq gear chargepump
vaidm aidp aid 0
xlf   vdd 0 pre vctrl aid acq gear loopfilter
@RISO@
cvar  vvar 0 @C@
vhold hold 0 @V@
rhold hold aid 10meg
.ic v(vctrl)=@V@ v(aid)=@V@ v(vvar)=@V@ v(xpfd.xfup.y)=0 v(xpfd.xfdn.y)=0 v(xpfd.xfsu.y)=0 v(xpfd.xfsd.y)=0 v(xcp.hold)=0
.control
set num_threads=1
save up dn sd miss acq gear vctrl aid vaidm#branch
option reltol=1e-4
tran 20p @STOP@ 0 100p
let half = @VDD@ / 2
meas tran tur when v(up)=half rise=1 td=148n
meas tran tuf when v(up)=half fall=1 td=148n
meas tran tdr when v(dn)=half rise=1 td=148n
meas tran tdf when v(dn)=half fall=1 td=148n
let reset_up = tuf - tur
let reset_dn = tdf - tdr
meas tran tlag when v(up)=half rise=1 td=248n
meas tran tmiss when v(miss)=half rise=1 td=248n
let miss_delay = tmiss - tlag
meas tran tsr when v(sd)=half rise=1 td=330n
meas tran tsf when v(sd)=half fall=1 td=330n
let slip_width = tsf - tsr
meas tran qaid integ vaidm#branch from=330n to=380n
meas tran v_before find v(vctrl) at=339n
meas tran v_flag find v(vctrl) at=$&tsf
meas tran a_before find v(aid) at=339n
meas tran a_flag find v(aid) at=$&tsf
meas tran tacq when v(acq)=half fall=1 td=400n
meas tran tgear when v(gear)=half fall=1 td=400n
let hold = tacq - tsr
let gear_delay = tgear - tacq
meas tran vq0 find v(vctrl) at=30n
meas tran aq0 find v(aid) at=30n
meas tran vq1 find v(vctrl) at=230n
meas tran aq1 find v(aid) at=230n
meas tran vg0 find v(vctrl) at=500n
meas tran ag0 find v(aid) at=500n
meas tran vg1 find v(vctrl) at=1500n
meas tran ag1 find v(aid) at=1500n
print reset_up reset_dn miss_delay slip_width qaid v_before v_flag a_before a_flag hold gear_delay
print vq0 aq0 vq1 aq1 vg0 ag0 vg1 ag1
wrdata @DIR@/model_pfd.txt v(vctrl) v(aid) v(acq) v(gear)
.endc
}]
    set body [string map [list @DIR@ $dir] $body]
    write_deck $dir/model_pfd.sp "model: pfd, pump, filter and gear timer around a slip" $body
    return [ngspice $dir/model_pfd.sp $dir/model_pfd.log]
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

proc model_fit {args} {
    global root
    set text [exec python3 [file join $root model fit.py] {*}$args]
    set result {}
    foreach line [split $text \n] {
        if {[llength $line] == 2} { lappend result {*}$line }
    }
    return $result
}

# VCO2's control voltage for a frequency, from the tuning table
proc model_curve_voltage {table target} {
    set count [dict get $table vco2_points]
    for {set k 1} {$k < $count} {incr k} {
        set v0 [dict get $table [format vco2_v%02d [expr {$k - 1}]]]
        set f0 [dict get $table [format vco2_f%02d [expr {$k - 1}]]]
        set v1 [dict get $table [format vco2_v%02d $k]]
        set f1 [dict get $table [format vco2_f%02d $k]]
        if {($f0 - $target) * ($f1 - $target) <= 0} {
            return [expr {$v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        }
    }
    error "VCO2 does not reach [expr {$target / 1e6}] MHz on its tuning curve"
}

# Charge gained per comparison between two instants of the PFD run, less
# what the 10 Mohm hold on aid carried
proc model_ripple {c1 c_ctrl v_hold span count v0 a0 v1 a1} {
    set gained [expr {$c1 * ($a1 - $a0) + $c_ctrl * ($v1 - $v0)}]
    set held [expr {($v_hold - 0.5 * ($a0 + $a1)) / 10e6 * $span}]
    return [expr {($gained - $held) / $count}]
}

# VCO1's frequency at a time, with its start-up tail
proc model_vco1_at {curve at} {
    return [expr {[dict get $curve vco1_f] + [dict get $curve vco1_drift] * exp(-$at / [dict get $curve vco1_drift_time])}]
}

proc model_parameters {vtune1 file} {
    global dir vdd env root
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]

    # tanks
    set text [model_tank_run $vtune1]
    foreach name {f1_step cvar vdd_chip} { set lock($name) [value $text $name] }
    set curve [model_fit tanks $dir/model_tanks.txt --vdd $vdd --ramp 45e-9 250e-9 --hold 290e-9 1100e-9 --cvar $lock(cvar)]
    set v_lock [model_curve_voltage $curve [expr {[dict get $curve vco1_f] + 10e6}]]
    set combiner [model_fit combiner $dir/model_rfout.txt --start 1000e-9 --stop 1100e-9]

    # pump, filter and PFD
    set text [model_pump_run $v_lock]
    foreach name {riso r_preset_ctrl r_preset_aid iup0 idn0 iup1 idn1 iaid_up iaid_dn r_v0 c2_0 r_a0 c1_0 r_v1 c2_1 r_a1 c1_1} {
        set pump($name) [value $text $name]
    }
    set text [model_pfd_run $v_lock $lock(cvar)]
    foreach name {reset_up reset_dn miss_delay slip_width qaid v_before v_flag a_before a_flag hold gear_delay
                  vq0 aq0 vq1 aq1 vg0 ag0 vg1 ag1} {
        set pfd($name) [value $text $name]
    }
    set c1 [expr {0.5 * ($pump(c1_0) + $pump(c1_1))}]
    set c2 [expr {0.5 * ($pump(c2_0) + $pump(c2_1))}]
    set ripple_quiet [model_ripple $c1 [expr {$c2 + $lock(cvar)}] $v_lock 200e-9 2 \
        $pfd(vq0) $pfd(aq0) $pfd(vq1) $pfd(aq1)]
    set ripple_gear [model_ripple $c1 [expr {$c2 + $lock(cvar)}] $v_lock 1000e-9 10 \
        $pfd(vg0) $pfd(ag0) $pfd(vg1) $pfd(ag1)]

    set rows [list \
        vdd            $vdd \
        f_ref          10e6 \
        vtune1         $vtune1 \
        vtune1_r       10e3 \
        vdd_chip       $lock(vdd_chip) \
        r_preset_ctrl  $pump(r_preset_ctrl) \
        r_preset_aid   $pump(r_preset_aid) \
        vco1_kvco      [expr {($lock(f1_step) - [model_vco1_at $curve 1275e-9]) / 0.01}] \
        v_lock         $v_lock \
        riso           $pump(riso) \
        cvar           $lock(cvar) \
        iup_quiet      $pump(iup0) \
        idn_quiet      $pump(idn0) \
        iup_gear       $pump(iup1) \
        idn_gear       $pump(idn1) \
        r_quiet        [expr {0.5 * ($pump(r_v0) + $pump(r_a0))}] \
        r_gear         [expr {0.5 * ($pump(r_v1) + $pump(r_a1))}] \
        c1             $c1 \
        c2             $c2 \
        ripple_quiet   $ripple_quiet \
        ripple_gear    $ripple_gear \
        aid_current    [expr {-$pfd(qaid) / $pfd(slip_width)}] \
        aid_up_ratio   [expr {$pump(iaid_up) / $pump(iaid_dn)}] \
        aid_charge     [expr {-$pfd(qaid)}] \
        aid_share      [expr {($pfd(v_before) - $pfd(v_flag)) / ($pfd(a_before) - $pfd(a_flag))}] \
        slip_width     $pfd(slip_width) \
        reset_delay    [expr {0.5 * ($pfd(reset_up) + $pfd(reset_dn))}] \
        miss_delay     $pfd(miss_delay) \
        hold           $pfd(hold) \
        gear_delay     $pfd(gear_delay)]
    foreach name {vco1_f vco1_drift vco1_drift_time vco2_lag vco2_slow_k1 vco2_slow_t1 vco2_slow_k2
                  vco2_slow_t2 vco2_fit_khz vco2_drift_fit_khz vco2_hold_v vco2_kvco_hold
                  pin_current pin_relax_c pin_current_end beat_amplitude limiter_fall_v limiter_rise_v} {
        lappend rows $name [dict get $curve $name]
    }
    foreach {name value} $combiner { lappend rows $name $value }
    lappend rows vco2_points [dict get $curve vco2_points]
    for {set k 0} {$k < [dict get $curve vco2_points]} {incr k} {
        foreach prefix {vco2_v vco2_f} {
            set name [format $prefix%02d $k]
            lappend rows $name [dict get $curve $name]
        }
    }

    set run $dir
    if {[string first "$root/" $dir] == 0} { set run [string range $dir [string length "$root/"] end] }
    set out [open $file w]
    puts $out "# generated by bench/model.tcl (model_parameters) at $corner in run $run"
    foreach {name value} $rows {
        puts $out [format "%-16s %.9g" $name $value]
    }
    close $out
    return $file
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

# Compiles the model and its lock testbench into out and runs it with the
# plusargs given. Returns the log.
proc model_simulate {params out args} {
    global model_dir
    file mkdir $out
    set image [file join $out lock_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $model_dir amatone_model.sv] \
                    [file join $model_dir lock_tb.sv]} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +params=$params {*}$args > [file join $out model.log] 2>@1} message]} {
        error "vvp failed, see [file join $out model.log]: $message"
    }
    set file [open [file join $out model.log]]
    set text [read $file]
    close $file
    return $text
}

# The model's lock time from a release of the preset, read from its tank
# record as bench pll reads the transistors'
proc model_run {params release out} {
    global root
    set stop [expr {$release + 3.5e-6}]
    set record [file join $out tanks.txt]
    model_simulate $params $out +release=$release +stop=$stop +record=$record
    set text [exec python3 [file join $root meas spacing.py] $record --release $release \
                  --start [expr {$release + 2.5e-6}] --stop $stop]
    if {![regexp -line {^locked = 1$} $text]} { error "the model does not lock: $text" }
    return [value $text lock_time_us]
}
