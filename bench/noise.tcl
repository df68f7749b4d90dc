# ---------------------------------------------------------------------------
# noise.tcl    phase-noise estimate of both tones from .noise
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f1_target 0.99e9
set f2_target 1.00e9
set boltzmann 1.380649e-23
set kelvin    [expr {$env(SIGNOFF_TEMP) + 273.15}]

# coil of cells/coil.sp, pump current and sampling delay of the design
set coil_h    8e-9
set coil_q    10.0
set pump_a    5e-6
set delay_s   50e-9

# ---------------------------------------------------------------------------
# Lock point and Kvco
# ---------------------------------------------------------------------------
# Both controls searched together in the tank fixture, VCO1 through 10 ohm
# and VCO2 through the idle pump and the loop filter. The run also gives each
# tank's differential amplitude.

proc tanks_at {vtune1 vctrl} {
    global dir
    set body [tank_fixture $vtune1 $vctrl 1 10]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 100e-9]"
    append body {
meas tran top1 max d1 from=100n to=150n
meas tran bottom1 min d1 from=100n to=150n
meas tran top2 max d2 from=100n to=150n
meas tran bottom2 min d2 from=100n to=150n
let swing1 = (top1 - bottom1) / 2
let swing2 = (top2 - bottom2) / 2
print swing1 swing2
.endc
}
    write_deck $dir/point.sp "lock point of both tanks" $body
    set text [ngspice $dir/point.sp $dir/point.log]
    return [list [value $text f1] [value $text f2] [value $text swing1] [value $text swing2]]
}

lassign [trim_pair tanks_at $f1_target $f2_target 0.25 [expr {$vdd - 0.25}] 225e6 6] v1 v2 f1 f2 swing1 swing2

# Kvco of VCO2 at 20 mV either side, VCO1 taken as equal
lassign [tanks_at $v1 [expr {$v2 + 0.02}]] - f_up
lassign [tanks_at $v1 [expr {$v2 - 0.02}]] - f_down
set kvco [expr {($f_up - $f_down) / 0.04}]

puts "vtune1_v = [format %.4f $v1]"
puts "vctrl_v = [format %.4f $v2]"
puts "f2_ghz = [format %.6f [expr {$f2 / 1e9}]]"
puts "kvco_mhz_v = [format %.2f [expr {$kvco / 1e6}]]"
puts "swing1_vpk = [format %.4f $swing1]"
puts "swing2_vpk = [format %.4f $swing2]"

# ---------------------------------------------------------------------------
# Small-signal runs at the lock point
# ---------------------------------------------------------------------------
# The fixture's circuit at its operating point, with the pump idle and C1
# held through a noiseless 100 kohm, so that only the circuit's own sources
# reach vctrl. ivc gives the filter's impedance at vctrl, and itank1 and
# itank2 refer each tank's noise to a differential current across it.

set band1 [list [expr {$f1 - 1e6}] [expr {$f1 + 1e6}]]
set band2 [list [expr {$f2 - 1e6}] [expr {$f2 + 1e6}]]
set body [string map [list @VDD@ $vdd @V1@ $v1 @V2@ $v2 @BAND1@ $band1 @BAND2@ $band2 @DIR@ $dir] {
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
rt1   vt1s vt1 10k
xc1   t1p t1n vddt1 coil
xv1   vdd 0 ib_vco1 vt1 t1p t1n vddt1 vco
xc2   t2p t2n vddt2 coil
xv2   vdd 0 ib_vco2 vctrl t2p t2n vddt2 vco

vctl  vhold 0 @V2@
rctl  vhold aid 100k noisy=0
vpre  preset 0 0
vidle idle 0 0
vidlb idleb 0 @VDD@
xcp   vdd 0 ib_pump idle idleb idle idleb idle idle vctrl aid acq gear chargepump
xlf   vdd 0 preset vctrl aid acq gear loopfilter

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

ivc    0 vctrl dc 0 ac 1
itank1 t1n t1p dc 0 ac 1
itank2 t2n t2p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
option rshunt=1e10

ac dec 10 1e3 1e8
wrdata @DIR@/impedance.txt real(v(vctrl)) imag(v(vctrl))

noise v(xv2.vvar) ivc dec 10 1e3 1e8
setplot noise1
wrdata @DIR@/control2.txt onoise_spectrum
noise v(xv1.vvar) ivc dec 10 1e3 1e8
setplot noise3
wrdata @DIR@/control1.txt onoise_spectrum

noise v(t2p,t2n) itank2 lin 3 @BAND2@
setplot noise5
let tank2_a = inoise_spectrum[1]
print tank2_a
noise v(t1p,t1n) itank1 lin 3 @BAND1@
setplot noise7
let tank1_a = inoise_spectrum[1]
print tank1_a
rusage everything
.endc
}]
write_deck $dir/noise.sp "small-signal noise at the lock point" $body
set text [ngspice $dir/noise.sp $dir/noise.log]
set tank1_a [value $text tank1_a]
set tank2_a [value $text tank2_a]

proc columns {path} {
    set file [open $path]
    set rows {}
    foreach line [split [read $file] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} {
            lappend rows $line
        }
    }
    close $file
    if {[llength $rows] < 10} { error "$path holds [llength $rows] rows" }
    return $rows
}

set impedance [columns $dir/impedance.txt]
set control2  [columns $dir/control2.txt]
set control1  [columns $dir/control1.txt]

# ---------------------------------------------------------------------------
# Leeson-style estimate
# ---------------------------------------------------------------------------
# A tank's white noise current i (A^2/Hz) across its differential capacitance
# C = 1/(w0^2 L) gives L(f) = i / (4 C^2 V^2 (2 pi f)^2) at amplitude V.
# Control-node noise v (V^2/Hz) gives L(f) = (Kvco v)^2 / (2 f^2). VCO1 is
# free-running. VCO2's own noise is high-passed by the loop, and VCO1's is
# passed to tone2 by it: G = Icp/(2 pi) Z Kvco 2 pi/(j w) exp(-j w T/2).

set tau 6.283185307179586
proc tank_level {current frequency offset amplitude} {
    global coil_h tau
    set capacitance [expr {1.0 / (pow($tau * $frequency, 2) * $coil_h)}]
    return [expr {pow($current, 2) / (4.0 * pow($capacitance * $amplitude * $tau * $offset, 2))}]
}

set rp [expr {$coil_q * $tau * $f2 * $coil_h}]
set factor [expr {pow($tank2_a, 2) / (4.0 * $boltzmann * $kelvin / $rp)}]
puts "tank2_noise_pa = [format %.3f [expr {$tank2_a * 1e12}]]"
puts "tank1_noise_pa = [format %.3f [expr {$tank1_a * 1e12}]]"
puts "tank2_noise_factor = [format %.2f $factor]"

set table [open $dir/phase_noise.txt w]
puts $table "# offset_hz tone1_dbc tone2_dbc vco2_tank_dbc vco2_control_dbc vco1_tank_dbc loop_gain_db"
set crossover 0
foreach z $impedance n2 $control2 n1 $control1 {
    lassign $z offset zr zi
    set w [expr {$tau * $offset}]
    set vn2 [lindex $n2 1]
    set vn1 [lindex $n1 1]

    set tank2   [tank_level $tank2_a $f2 $offset $swing2]
    set tank1   [tank_level $tank1_a $f1 $offset $swing1]
    set ctrl2   [expr {pow($kvco * $vn2, 2) / (2.0 * $offset * $offset)}]
    set ctrl1   [expr {pow($kvco * $vn1, 2) / (2.0 * $offset * $offset)}]
    set free1   [expr {$tank1 + $ctrl1}]
    set free2   [expr {$tank2 + $ctrl2}]

    # G = k Z / (j w) exp(-j w T/2), k = Icp Kvco in A/s/V
    set k   [expr {$pump_a * $kvco}]
    set ar  [expr {$k * $zi / $w}]
    set ai  [expr {-$k * $zr / $w}]
    set c   [expr {cos($w * $delay_s)}]
    set s   [expr {-sin($w * $delay_s)}]
    set gr  [expr {$ar * $c - $ai * $s}]
    set gi  [expr {$ar * $s + $ai * $c}]
    set den [expr {pow(1.0 + $gr, 2) + $gi * $gi}]
    set high_pass [expr {1.0 / $den}]
    set low_pass  [expr {($gr * $gr + $gi * $gi) / $den}]
    if {$crossover == 0 && $gr * $gr + $gi * $gi < 1.0} { set crossover $offset }

    set tone2 [expr {$free2 * $high_pass + $free1 * $low_pass}]
    puts $table [format "%.6g %.2f %.2f %.2f %.2f %.2f %.2f" $offset \
        [expr {10 * log10($free1)}] [expr {10 * log10($tone2)}] \
        [expr {10 * log10($tank2)}] [expr {10 * log10($ctrl2)}] \
        [expr {10 * log10($tank1)}] [expr {10 * log10($gr * $gr + $gi * $gi)}]]
    foreach spot {1e4 1e5 1e6 1e7} name {10k 100k 1m 10m} {
        if {abs($offset / $spot - 1.0) < 1e-6} {
            puts "tone1_dbc_hz_$name = [format %.1f [expr {10 * log10($free1)}]]"
            puts "tone2_dbc_hz_$name = [format %.1f [expr {10 * log10($tone2)}]]"
        }
    }
}
close $table
if {$crossover == 0} { error "the loop gain never falls below 1 in the sweep" }
puts "crossover_mhz = [format %.3f [expr {$crossover / 1e6}]]"
if {[regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
    puts "noise_cpu_min = [format %.2f [expr {$seconds / 60.0}]]"
}
