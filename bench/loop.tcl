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
# Pump currents and the filter seen from vctrl
# ---------------------------------------------------------------------------
# The varactors are added as their measured capacitance. The pump is held
# idle for the impedance run and steered fully for the current runs.

proc filter_deck {acq control} {
    global vdd v_lock c_var
    set acq_level [expr {$acq ? $vdd : 0}]
    return [string map [list @VDD@ $vdd @V@ $v_lock @C@ $c_var @A@ $acq_level @CONTROL@ $control] {
vdd   vdd 0 @VDD@
iib   vdd ib 25u
vup   up  0 0
vupb  upb 0 @VDD@
vdn   dn  0 0
vdnb  dnb 0 @VDD@
vsu   su  0 0
vsd   sd  0 0
vpre  pre 0 0
xcp   vdd 0 ib up upb dn dnb su sd vctrl aid acq chargepump
xlf   vdd 0 pre vctrl aid acq loopfilter
vacq  acqs 0 @A@
racq  acqs acq 100
cvar  vctrl 0 @C@
vhold hold 0 @V@
rhold hold vctrl @R@
iac   0 vctrl dc 0 ac 1
.control
set num_threads=1
@CONTROL@
.endc
}]
}

# acq is overdriven through 100 ohm, since the gear timer holds it low when
# no slip comes. vctrl is held at the lock point for the pump currents.
proc loop_run {acq} {
    global dir vdd kvco t_ref
    set deck $dir/pump_$acq.sp
    write_deck $deck "pump currents" [string map {@R@ 1} [filter_deck $acq [string map [list @VDD@ $vdd] {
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
}]]]
    set text [ngspice $deck $dir/pump_$acq.log]
    set icp [expr {([value $text iup] + [value $text idn]) / 2.0}]

    # open loop: pump gain icp / 2pi, filter, VCO 2pi kvco / s, half-period delay
    set deck $dir/gain_$acq.sp
    write_deck $deck "loop gain" [string map {@R@ 1e12} [filter_deck $acq [string map [list @I@ $icp @K@ $kvco @T@ $t_ref] {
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
    return [list $icp [value $text fc] [value $text pm]]
}

lassign [loop_run 0] icp fc pm
lassign [loop_run 1] icp_acq fc_acq pm_acq
puts "icp_ua = [format %.3f [expr {$icp * 1e6}]]"
puts "fc_mhz = [format %.4f [expr {$fc / 1e6}]]"
puts "phase_margin_deg = [format %.2f $pm]"
puts "acq_icp_ua = [format %.3f [expr {$icp_acq * 1e6}]]"
puts "acq_fc_mhz = [format %.4f [expr {$fc_acq / 1e6}]]"
puts "acq_phase_margin_deg = [format %.2f $pm_acq]"
