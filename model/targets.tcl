# ---------------------------------------------------------------------------
# targets.tcl    loop model runs of the make targets at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. bench lib.tcl]
source [file join $root bench model.tcl]

set target  [expr {[info exists env(MODEL_TARGET)] ? $env(MODEL_TARGET) : "lock"}]
set release 0.2e-6
set t_ref   100e-9

# ---------------------------------------------------------------------------
# Trim of vtune1 and parameters
# ---------------------------------------------------------------------------
# The trim is bench pll's: VCO2 held at vdd, vtune1 through 10 ohm, 40
# cycles counted from 100 ns at reltol 1e-4. MODEL_VTUNE1 gives a trimmed
# value instead.

set reltol 1e-4

proc tank1_frequency {vtune1} {
    global dir vdd
    set body [tank_fixture $vtune1 $vdd 0 10]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 100e-9]\n.endc\n"
    write_deck $dir/trim.sp "trim of vtune1" $body
    return [value [ngspice $dir/trim.sp $dir/trim.log] f1]
}

if {[info exists env(MODEL_VTUNE1)]} {
    set vtune1 $env(MODEL_VTUNE1)
} else {
    lassign [trim tank1_frequency 0.99e9 0.5e6 0.25 [expr {$vdd - 0.25}]] vtune1 f1
    if {abs($f1 - 0.99e9) > 1e6} { error "vtune1 trim ended at $f1 Hz, outside 1 MHz of 0.99 GHz" }
}
puts "vtune1_v = [format %.4f $vtune1]"
set params [model_parameters $vtune1 $dir/model.params]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

switch $target {
    lock {
        puts "model_lock_time_us = [model_run $params $release $dir/lock]"
    }
    phases {
        # ten release times across one reference period
        set times {}
        for {set k 0} {$k < 10} {incr k} {
            set at [expr {$release + $k * $t_ref / 10.0}]
            set lock_time [model_run $params $at $dir/phase$k]
            puts "phase${k}_lock_time_us = $lock_time"
            lappend times $lock_time
        }
        set times [lsort -real $times]
        puts "phase_worst_lock_time_us = [lindex $times end]"
        puts "phase_spread_us = [format %.3g [expr {[lindex $times end] - [lindex $times 0]}]]"
    }
    spectrum {
        # 20 us of rfout from the end of bench pll's record window
        set from [expr {$release + 3.5e-6}]
        set stop [expr {$from + 20e-6}]
        model_simulate $params $dir/spectrum +release=$release +stop=$stop \
            +rfout=$dir/spectrum/rfout.txt +rfout_from=$from
        puts [exec python3 $root/meas/spectrum.py $dir/spectrum/rfout.txt --f1 0.99e9 --f2 1.00e9 \
                  --start $from --stop $stop]
        puts [exec python3 $root/model/records.py lines $dir/spectrum/rfout.txt --start $from --stop $stop]
    }
    step {
        # 10 mV step of the vtune1 source 3.5 us after the release
        set at   [expr {$release + 3.5e-6}]
        set stop [expr {$at + 4e-6}]
        model_simulate $params $dir/step +release=$release +stop=$stop +record=$dir/step/tanks.txt \
            +vtune1_step=0.01 +step_at=$at
        puts [exec python3 $root/model/records.py step $dir/step/tanks.txt --step $at --stop $stop]
    }
    default {
        error "MODEL_TARGET $target is not lock, phases, spectrum or step"
    }
}
