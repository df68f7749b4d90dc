# ---------------------------------------------------------------------------
# loop.tcl    loop gain and phase margin at one corner
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f_lock 1.00e9
set t_ref  100e-9

# ---------------------------------------------------------------------------
# VCO2 as loaded in the top level
# ---------------------------------------------------------------------------
# Frequency before a 20 mV ramp of vctrl, and the mean current that the ramp
# draws, which gives the varactor capacitance that the filter sees.

proc vco2_point {vctrl} {
    global dir vdd
    set ramp [expr {$vctrl + 0.02}]
    # VCO1 sits at the bottom of its window, about 60 MHz away, so that the
    # tanks do not pull each other while f2 is counted. The ramp runs from 150
    # to 250 ns, after the 40 cycles that give f2.
    set body [tank_fixture 0.25 "pwl(0 $vctrl 150n $vctrl 250n $ramp)"]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 100e-9 250e-9 vctl#branch]"
    append body {
meas tran ibase avg vctl#branch from=100n to=150n
meas tran iramp avg vctl#branch from=170n to=250n
let cvar = -(iramp - ibase) / (0.02 / 100n)
print cvar
.endc
}
    write_deck $dir/vco2.sp "vco2 at the lock point" $body
    set text [ngspice $dir/vco2.sp $dir/vco2.log]
    return [list [value $text f2] [value $text cvar]]
}

lassign [trim vco2_point $f_lock 0.5e6 0.25 [expr {$vdd - 0.25}]] v_lock f_at c_var
if {abs($f_at - $f_lock) > 2e6} {
    error "VCO2 does not reach $f_lock Hz inside the tuning window (ended at $f_at Hz)"
}
lassign [vco2_point [expr {$v_lock + 0.03}]] f_up -
lassign [vco2_point [expr {$v_lock - 0.03}]] f_down -
set kvco [expr {($f_up - $f_down) / 0.06}]

puts "vctrl_lock_v = [format %.4f $v_lock]"
puts "kvco_mhz_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "cvar_pf = [format %.3f [expr {$c_var * 1e12}]]"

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
.endc
}]
    write_deck $dir/pin_$tolerance.sp "vctrl pin current" $body
    return [value [ngspice $dir/pin_$tolerance.sp $dir/pin_$tolerance.log] ipin]
}

set i_pin [pin_current $reltol]
puts "vctrl_pin_na = [format %.2f [expr {$i_pin * 1e9}]]"
puts "vctrl_pin_coarse_na = [format %.2f [expr {[pin_current 1e-4] * 1e9}]]"

# VCO2's pin as drawn: its series resistor, read from the netlist, in front
# of the varactor capacitance
set riso ""
set in_vco 0
foreach line [split [read [open $netlist]] \n] {
    if {[regexp -nocase {^\.subckt\s+vco\s} $line]} { set in_vco 1 }
    if {[regexp -nocase {^\.ends} $line]} { set in_vco 0 }
    if {$in_vco && [regexp -nocase {^x\S*\s+vtune\s+(\S+)\s+\S+\s+rppd\s+(.*)$} $line -> - sizes]} {
        set riso "xriso vctrl vvar 0 rppd $sizes"
    }
}
if {$riso eq ""} { error "no rppd in series with the vtune pin of vco" }

# ---------------------------------------------------------------------------
# Pump currents and the filter seen from vctrl
# ---------------------------------------------------------------------------
# The varactors are added as their measured capacitance behind the pin's
# series resistor. The pump is held idle for the impedance run and steered
# fully for the current runs.

proc filter_deck {acq control {v ""}} {
    global vdd v_lock c_var riso
    set acq_level [expr {$acq ? $vdd : 0}]
    if {$v eq ""} { set v $v_lock }
    return [string map [list @VDD@ $vdd @V@ $v @C@ $c_var @A@ $acq_level @RISO@ $riso @CONTROL@ $control] {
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
.endc
}]
}

# acq is overdriven through 100 ohm, since the gear timer holds it low when
# no slip comes. vctrl is held at the lock point, through 1 ohm for the pump
# currents and through 10 kH for the loop gain, so that the gear switch sits
# at its lock-point resistance and not where leakage would float vctrl.
proc pump_currents {acq v} {
    global dir vdd
    set deck $dir/pump_$acq.sp
    write_deck $deck "pump currents" [string map {@HOLD@ {rhold hold vctrl 1}} [filter_deck $acq [string map [list @VDD@ $vdd] {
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
}] $v]]
    set text [ngspice $deck $dir/pump_$acq.log]
    return [list [value $text iup] [value $text idn]]
}

proc loop_run {acq} {
    global dir vdd kvco t_ref v_lock
    lassign [pump_currents $acq $v_lock] iup idn
    set icp [expr {($iup + $idn) / 2.0}]

    # open loop: pump gain icp / 2pi, filter, VCO 2pi kvco / s, half-period delay
    set deck $dir/gain_$acq.sp
    write_deck $deck "loop gain" [string map {@HOLD@ {lhold hold vctrl 1e4}} [filter_deck $acq [string map [list @I@ $icp @K@ $kvco @T@ $t_ref] {
ac dec 100 1e4 1e8
let w = 2 * pi * frequency
let g = @I@ * @K@ * v(vctrl) / j(w) * (cos(w * @T@ / 2) - j(sin(w * @T@ / 2)))
let gm = mag(g)
let gp = cph(g) * 180 / pi
meas ac fc when gm=1 fall=1
meas ac pc find gp at=fc
let pm = 180 + pc
print fc pm
}]]]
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
    lassign [pump_currents 0 $v] up down
    puts "window${k}_v = [format %.3f $v]"
    puts "window${k}_iup_ua = [format %.3f [expr {$up * 1e6}]]"
    puts "window${k}_idn_ua = [format %.3f [expr {$down * 1e6}]]"
    set worst [expr {max($worst, abs($up - $down) / (0.5 * ($up + $down)))}]
}
puts "pump_mismatch_pct = [format %.2f [expr {100 * $worst}]]"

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
.endc
}]
write_deck $dir/miss.sp "miss window" $body
set text [ngspice $dir/miss.sp $dir/miss.log]
set window [value $text window_ns]
set static [expr {[value $text reset_ns] + 1e9 * abs($i_pin) * $t_ref / $icp}]
puts "miss_window_ns = [format %.3f $window]"
puts "up_static_ns = [format %.3f $static]"
puts "miss_margin_ns = [format %.3f [expr {$window - $static}]]"
