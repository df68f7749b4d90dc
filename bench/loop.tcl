# ---------------------------------------------------------------------------
# loop.tcl    loop gain and phase margin at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f_lock 1.00e9
set t_ref  100e-9

# ---------------------------------------------------------------------------
# VCO2 as loaded in the top level
# ---------------------------------------------------------------------------

lassign [vco2_lock $f_lock] v_lock kvco c_var v_guess

puts "vctrl_staircase_v = [format %.4f $v_guess]"
puts "vctrl_lock_v = [format %.4f $v_lock]"
puts "kvco_mhz_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "cvar_pf = [format %.3f [expr {$c_var * 1e12}]]"

# ---------------------------------------------------------------------------
# Pump currents and the filter seen from vctrl
# ---------------------------------------------------------------------------
# The pump is held idle for the impedance run and steered fully for the
# current runs. vctrl is held at the lock point through 1 ohm for the pump
# currents and through 10 kH for the loop gain, so that the gear switch sits
# at its lock-point resistance and not where leakage would float vctrl.

proc loop_run {acq} {
    global dir kvco t_ref v_lock c_var
    lassign [pump_currents $acq $v_lock $c_var] iup idn
    set icp [expr {($iup + $idn) / 2.0}]

    # open loop: pump gain icp / 2pi, filter, VCO 2pi kvco / s, half-period
    # delay; the VCO tunes on vvar, so the gain is taken there, behind the
    # pin's resistor and the varactor node's capacitance
    set deck $dir/gain_$acq.sp
    write_deck $deck "loop gain" [filter_deck $acq $v_lock $c_var {lhold hold vctrl 1e4} \
        [string map [list @I@ $icp @K@ $kvco @T@ $t_ref] {
ac dec 100 1e4 1e8
let w = 2 * pi * frequency
let g = @I@ * @K@ * v(vvar) / j(w) * (cos(w * @T@ / 2) - j(sin(w * @T@ / 2)))
let gm = mag(g)
let gp = cph(g) * 180 / pi
meas ac fc when gm=1 fall=1
meas ac pc find gp at=fc
let pm = 180 + pc
print fc pm
}]]
    set text [ngspice $deck $dir/gain_$acq.log]
    return [list $icp [value $text fc] [value $text pm] $iup $idn]
}

lassign [loop_run 0] icp fc pm iup idn
lassign [loop_run 1] icp_acq fc_acq pm_acq
puts "iup_ua = [format %.3f [expr {$iup * 1e6}]]"
puts "idn_ua = [format %.3f [expr {$idn * 1e6}]]"
puts "icp_ua = [format %.3f [expr {$icp * 1e6}]]"
puts "fc_mhz = [format %.4f [expr {$fc / 1e6}]]"
puts "phase_margin_deg = [format %.2f $pm]"
puts "acq_icp_ua = [format %.3f [expr {$icp_acq * 1e6}]]"
puts "acq_fc_mhz = [format %.4f [expr {$fc_acq / 1e6}]]"
puts "acq_phase_margin_deg = [format %.2f $pm_acq]"

# ---------------------------------------------------------------------------
# Pump currents across the tuning window, quiet gear
# ---------------------------------------------------------------------------

set worst 0.0
for {set k 0} {$k < 5} {incr k} {
    set v [expr {0.25 + $k * ($vdd - 0.5) / 4.0}]
    lassign [pump_currents 0 $v $c_var] up down
    puts "window${k}_v = [format %.3f $v]"
    puts "window${k}_iup_ua = [format %.3f [expr {$up * 1e6}]]"
    puts "window${k}_idn_ua = [format %.3f [expr {$down * 1e6}]]"
    set worst [expr {max($worst, abs($up - $down) / (0.5 * ($up + $down)))}]
}
puts "pump_mismatch_pct = [format %.2f [expr {100 * $worst}]]"

puts "sim_cpu_min = [format %.2f [expr {$analysis_seconds / 60.0}]]"
