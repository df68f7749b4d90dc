# ---------------------------------------------------------------------------
# ripple.tcl    vctrl pin current and miss window at the lock point
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f_lock 1.00e9
set t_ref  100e-9

# ---------------------------------------------------------------------------
# Lock point and pump current
# ---------------------------------------------------------------------------

lassign [vco2_lock $f_lock] v_lock kvco c_var
lassign [pump_currents 0 $v_lock $c_var] iup idn
set icp [expr {($iup + $idn) / 2.0}]
puts "vctrl_lock_v = [format %.4f $v_lock]"
puts "icp_ua = [format %.3f [expr {$icp * 1e6}]]"

# ---------------------------------------------------------------------------
# DC current of the vctrl pin while VCO2 oscillates
# ---------------------------------------------------------------------------
# Mean over 650 whole cycles after 300 ns, positive into the pin. The run at
# reltol 1e-4 shows the integration artefact that the whole-circuit run
# would carry at that accuracy.

proc pin_current {tolerance} {
    global dir v_lock
    set body [tank_fixture 0.25 $v_lock]
    append body [string map [list @RELTOL@ $tolerance] {
.control
set num_threads=1
save t2p t2n vctl#branch
option reltol=@RELTOL@
tran 10p 1u 0 10p
let d2 = v(t2p) - v(t2n)
meas tran ta when d2=0 rise=1 td=300n
meas tran tb when d2=0 rise=651 td=300n
meas tran charge integ vctl#branch from=ta to=tb
let ipin = -charge / (tb - ta)
print ipin
rusage time
.endc
}]
    write_deck $dir/pin_$tolerance.sp "vctrl pin current" $body
    return [value [ngspice $dir/pin_$tolerance.sp $dir/pin_$tolerance.log] ipin]
}

set i_pin [pin_current $reltol]
puts "vctrl_pin_na = [format %.2f [expr {$i_pin * 1e9}]]"
puts "vctrl_pin_coarse_na = [format %.2f [expr {[pin_current 1e-4] * 1e9}]]"

# ---------------------------------------------------------------------------
# Miss window against the static up pulse
# ---------------------------------------------------------------------------
# fb lags ref by 0.25 ns more each period, from zero. The window is the
# width of the first up pulse that raises miss. In lock the pump replaces
# the pin current with one pulse a period, on top of the reset pulse that
# up and dn both carry at zero phase error.

set body [string map [list @VDD@ $vdd] {
vdd   vdd  0 @VDD@
vrefs refs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rref  refs ref 50
vfbs  fbs  0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100.25n)
rfb   fbs  fb 500
xpfd  vdd 0 ref fb up upb dn dnb su sd miss pfd
cwm   miss 0 5f
.control
set num_threads=1
tran 10p 4.2u 0 10p
let half = @VDD@ / 2
meas tran tmiss when v(miss)=half rise=1
let cycle = floor((tmiss - 50.3n) / 100n)
let tcycle = 50.3n + cycle * 100n - 2n
meas tran tur when v(up)=half rise=1 td=$&tcycle
meas tran tuf when v(up)=half fall=1 td=$&tcycle
meas tran t0r when v(up)=half rise=1 td=48n
meas tran t0f when v(up)=half fall=1 td=48n
let window_ns = (tuf - tur) * 1e9
let reset_ns = (t0f - t0r) * 1e9
print window_ns reset_ns
rusage time
.endc
}]
write_deck $dir/miss.sp "miss window" $body
set text [ngspice $dir/miss.sp $dir/miss.log]
set window [value $text window_ns]
set static [expr {[value $text reset_ns] + 1e9 * abs($i_pin) * $t_ref / $icp}]
puts "miss_window_ns = [format %.3f $window]"
puts "up_static_ns = [format %.3f $static]"
puts "miss_margin_ns = [format %.3f [expr {$window - $static}]]"
puts "sim_cpu_min = [format %.2f [expr {$analysis_seconds / 60.0}]]"
