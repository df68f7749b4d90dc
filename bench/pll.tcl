# ---------------------------------------------------------------------------
# pll.tcl    whole stimulus on transistors at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] lockdet_views.tcl]

# The circuit starts from its operating point with the supply up (dc), or
# from zero with the supply and bias ramped in 20 ns as at power-up (bench
# powerup). In both the preset is released 0.2 us after the start.
if {![info exists start]} { set start dc }
set ramp [expr {$start eq "powerup" ? 20e-9 : 0}]

set f1_target   0.99e9
set release     [expr {[info exists env(AMATONE_RELEASE)] ? $env(AMATONE_RELEASE) : 0.2e-6}]
set stop        [expr {$release + 3.5e-6}]

# With release_after set (bench powerup's argument) the reference's first
# edge moves so that the release falls that long after a rising edge.
if {[info exists release_after]} {
    set ref_delay [expr {fmod($release - $release_after, 100e-9)}]
    puts "release_after_edge_ns = [format %.1f [expr {$release_after * 1e9}]]"
}
set record_from [expr {$release + 2.5e-6}]
set record_to   [expr {$release + 3.5e-6}]

# 10 ps in CI; make targets rerun other steps and release phases
set step [expr {[info exists env(AMATONE_STEP)] ? $env(AMATONE_STEP) : "10p"}]

# lock detector co-simulated in CI; the make target lockdet-cells and bench
# powerup's second argument put the kit's transistor-level cells in its place
if {![info exists lockdet_view]} {
    set lockdet_view [expr {[info exists env(AMATONE_LOCKDET)] ? $env(AMATONE_LOCKDET) : "cosim"}]
}

# The whole circuit runs at reltol 1e-4, at about half the CPU time of 3e-5.
# VCO2's pin then draws an integration artefact of some 50 nA (bench ripple,
# vctrl_pin_coarse_na), which raises tank2's +-10 MHz lines. The spur at
# 2f2-f1 is set as much by +-20 MHz lines on both tanks, which do not move
# between 10 and 5 ps (doc/failures.rst, 1.10); the 5 ps run reads it 1 dB
# higher than this one.
if {![info exists env(AMATONE_RELTOL)]} { set reltol 1e-4 }

# ---------------------------------------------------------------------------
# Trim of vtune1
# ---------------------------------------------------------------------------
# VCO2 held at vdd, as by the preset during acquisition. vtune1 is driven
# through 10 ohm so that the count can start at 100 ns, once the tank has
# started and its amplitude settled (bench vco reads its sweep from 110 ns).
# In the locked record f1 then sits about 1.3 MHz below the trim at typ, from
# the pin's 10 kohm and the pull of VCO2 10 MHz away. Spacing, tones and
# spurs are read about the tones found, so they do not depend on it.

proc tank1_frequency {vtune1} {
    global dir vdd
    set body [tank_fixture $vtune1 $vdd 0 10]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 100e-9]\n.endc\n"
    write_deck $dir/trim.sp "trim of vtune1" $body
    return [value [ngspice $dir/trim.sp $dir/trim.log] f1]
}

lassign [trim tank1_frequency $f1_target 0.5e6 0.25 [expr {$vdd - 0.25}]] vtune1 f1
if {abs($f1 - $f1_target) > 1e6} {
    error "vtune1 trim ended at $f1 Hz, outside 1 MHz of $f1_target Hz"
}
puts "vtune1_v = [format %.4f $vtune1]"
puts "f1_trim_ghz = [format %.6f [expr {$f1 / 1e9}]]"

# ---------------------------------------------------------------------------
# Whole circuit
# ---------------------------------------------------------------------------

# lock detector
file mkdir $dir/lockdet
switch -- $lockdet_view {
    cosim   { set lockdet [lockdet_cosim $dir/lockdet $vdd] }
    cells   { set lockdet [lockdet_cells $dir/lockdet] }
    default { error "unknown lock detector view $lockdet_view" }
}

# The operating point of the whole circuit at slow_cold and fast_cold stopped
# singular at nodes between series rppd segments of the extracted combiner,
# and with it the transient's own operating point. A 10 Gohm shunt at each
# node, 0.1 nA a volt, lets gmin stepping complete at every corner and is far
# below the currents that the loop and the bias carry.
# ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE
# device is present; xtrtol keeps the step control of the runs without one.
set rise [expr {$ramp > 0 ? "0 0 $ramp $vdd" : "0 $vdd"}]
set body [top_pins $vtune1 "pwl($rise $release $vdd [expr {$release + 1e-9}] 0)" $ramp]
append body $lockdet
append body [string map [list @RELTOL@ $reltol @STEP@ $step @VDD@ $vdd @STOP@ $stop @FROM@ $record_from @TO@ $record_to @DIR@ $dir] {
.control
set num_threads=1
set xtrtol=7
save xdut.tank1p xdut.tank1n xdut.tank2p xdut.tank2n rfout xdut.vctrl xdut.aid xdut.acq xdut.miss valid vdd vsup#branch
option reltol=@RELTOL@ rshunt=1e10
tran @STEP@ @STOP@ 0 @STEP@
let d1 = v(xdut.tank1p) - v(xdut.tank1n)
let d2 = v(xdut.tank2p) - v(xdut.tank2n)
wrdata @DIR@/tanks.txt d1 d2
wrdata @DIR@/rfout.txt rfout
wrdata @DIR@/loop.txt xdut.vctrl xdut.aid xdut.acq xdut.miss
wrdata @DIR@/valid.txt valid
wrdata @DIR@/supply.txt vdd
let power = -@VDD@ * i(vsup)
meas tran supply_w avg power from=@FROM@ to=@TO@
print supply_w
rusage everything
.endc
}]
write_deck $dir/pll.sp "whole stimulus" $body

# The model's block runs go beside the whole circuit, which takes far longer.
# The model starts from the operating point, so the power-up run has none.
set run [ngspice_start $dir/pll.sp $dir/pll.log]
if {$start eq "dc" && [catch {model_parameters $vtune1 $dir/model.params} params]} {
    foreach id [pid $run] { catch {exec kill $id} }
    error "model parameters: $params"
}
set text [ngspice_wait $run $dir/pll.sp $dir/pll.log]
puts "supply_mw = [format %.3f [expr {1e3 * [value $text supply_w]}]]"
if {[regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
    puts "sim_cpu_min = [format %.2f [expr {$seconds / 60.0}]]"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set measured [exec python3 $root/meas/spacing.py $dir/tanks.txt --release $release --start $record_from --stop $record_to --valid $dir/valid.txt --vdd $vdd]
puts $measured

# The tones are sought where the tanks run over the record: under mismatch
# the trim's fixture draws its own mismatch, and VCO1 may then run several
# MHz from 0.99 GHz, beyond the search of a quarter of the spacing.
if {![regexp -line {^tank1_mhz = (\S+)} $measured -> f_tank1] ||
    ![regexp -line {^tank2_mhz = (\S+)} $measured -> f_tank2]} {
    error "spacing.py printed no tank frequencies"
}
set f_tank1 [expr {$f_tank1 * 1e6}]
set f_tank2 [expr {$f_tank2 * 1e6}]
puts [exec python3 $root/meas/spectrum.py $dir/rfout.txt --f1 $f_tank1 --f2 $f_tank2 --start $record_from --stop $record_to]
puts [exec python3 $root/meas/lines.py $dir/tanks.txt $dir/loop.txt --f1 $f_tank1 --f2 $f_tank2 --start $record_from --stop $record_to]

# ---------------------------------------------------------------------------
# Model against the transistors
# ---------------------------------------------------------------------------

if {$start eq "dc"} {
    set model_lock [model_run $params $release $dir/model]
    puts "model_lock_time_us = [format %.3f $model_lock]"
    if {[regexp -line {^lock_time_us = (\S+)} $measured -> transistor_lock]} {
        puts "model_lock_error_pct = [format %.2f [expr {100.0 * abs($model_lock - $transistor_lock) / $transistor_lock}]]"
    }
}
