# ---------------------------------------------------------------------------
# combiner_cm.tcl    combiner IM3 with the tanks' second-harmonic common mode
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f1_target 0.99e9
set f2_target 1.00e9
set settle    100e-9
set stop      200e-9

# The tanks' common mode at 2f moved by 1% between reltol 3e-5 and 1e-4
# (typ), and the coarser tolerance runs 1.6 times faster.
set reltol 1e-4

# ---------------------------------------------------------------------------
# Tanks as the top level loads them
# ---------------------------------------------------------------------------
# Both controls searched together in the tank fixture, VCO1 through 10 ohm
# and VCO2 through the idle pump and the loop filter. Each run also gives
# each tank's difference at its tone and its common mode at twice the tone.

# ngspice's own time, summed over the runs
set elapsed 0.0
proc elapsed_add {text} {
    global elapsed
    if {[regexp {Total elapsed time \(seconds\) = (\S+)} $text -> seconds]} {
        set elapsed [expr {$elapsed + $seconds}]
    }
}

# The fixture is symmetric, and a tank left at its operating point may never
# start, so each tank's n side starts 50 mV below vdd.
proc tanks {v1 v2} {
    global dir root settle stop vdd
    set body [tank_fixture $v1 $v2 1 10]
    set low [expr {$vdd - 0.05}]
    append body "\n.ic v(t1n)=$low v(t2n)=$low"
    append body "\n.control\nset num_threads=1\n[tank_frequencies $settle $stop]"
    append body [string map [list @DIR@ $dir] {
set wr_singlescale
wrdata @DIR@/tank1.txt v(t1p) v(t1n)
wrdata @DIR@/tank2.txt v(t2p) v(t2n)
rusage everything
.endc
}]
    write_deck $dir/tanks.sp "tanks for the combiner's common-mode drive" $body
    set text [ngspice $dir/tanks.sp $dir/tanks.log]
    elapsed_add $text
    set result [list [value $text f1] [value $text f2]]
    foreach tank {1 2} {
        set figures [exec python3 $root/meas/tankmode.py $dir/tank$tank.txt --start $settle]
        foreach name {diff_vpk cm2_mv cm2_deg} { lappend result [value $figures $name] }
    }
    return $result
}

lassign [trim_pair tanks $f1_target $f2_target 0.25 [expr {$vdd - 0.25}] 225e6 6] \
    v1 v2 f1 f2 diff1 cm1 phase1 diff2 cm2 phase2

puts "vtune1_v = [format %.4f $v1]"
puts "vctrl_v = [format %.4f $v2]"
puts "f1_ghz = [format %.6f [expr {$f1 / 1e9}]]"
puts "f2_ghz = [format %.6f [expr {$f2 / 1e9}]]"
puts "tank1_diff_vpk = [format %.4f $diff1]"
puts "tank2_diff_vpk = [format %.4f $diff2]"
puts "tank1_cm2_mv = [format %.2f $cm1]"
puts "tank2_cm2_mv = [format %.2f $cm2]"
puts "tank1_cm2_deg = [format %.1f $phase1]"
puts "tank2_cm2_deg = [format %.1f $phase2]"

# ---------------------------------------------------------------------------
# Combiner alone
# ---------------------------------------------------------------------------
# The drive, load and level trim of bench combiner, with each tank's common
# mode at twice its tone added to both of its sides at the amplitude and
# phase found above. The common mode keeps its amplitude through the trim.
# The combiner's reference comes from the bias block, as in the top level.
# The pairs put their tanks' second harmonic on the tail gates, and an ideal
# reference source with 1 pF across it would hold that node still.

set file [open $dir/combiner_cm.sp w]
puts $file "combiner alone, two tones and the tanks' common mode through 50 ohm"
puts $file ".include $header"
puts $file ".include $netlist"
puts $file [string map [list @DIR@ $dir @CM1@ [expr {$cm1 * 1e-3}] @CM2@ [expr {$cm2 * 1e-3}] \
                            @PHASE1@ $phase1 @PHASE2@ $phase2] {
.param f1=0.99e9 f2=1.00e9
.param drive1=0.4 drive2=0.4

* supply
vsup    vsupply 0      {vdd}
rsup    vsupply vddl   0.5
lsup    vddl    vdd    1n

* bias block from the pin's 100 uA, the other blocks' references as diodes
iib     vsupply pin    100u
rib     pin     vsupply 1meg
cib     pin     vsupply 1p
xbias   vdd 0 pin ibvco1 ibvco2 ibmixer iblimiter ibpump ibias bias
xdvco1  ibvco1    ibvco1    0 0 sg13_lv_nmos w=2u l=0.26u ng=1
xdvco2  ibvco2    ibvco2    0 0 sg13_lv_nmos w=2u l=0.26u ng=1
xdmixer ibmixer   ibmixer   0 0 sg13_lv_nmos w=2u l=0.26u ng=1
xdlimit iblimiter iblimiter 0 0 sg13_lv_nmos w=2u l=0.26u ng=1
xdpump  ibpump    ibpump    0 0 sg13_lv_nmos w=2u l=0.26u ng=1

* tanks, each side a tone and the common mode about vdd behind 50 ohm
vin1p   src1p   0      dc {vdd} sin({vdd} {drive1}  {f1})
vin1n   src1n   0      dc {vdd} sin({vdd} {-drive1} {f1})
vin2p   src2p   0      dc {vdd} sin({vdd} {drive2}  {f2})
vin2n   src2n   0      dc {vdd} sin({vdd} {-drive2} {f2})
vcm1p   mode1p  src1p  dc 0 sin(0 @CM1@ {2*f1} 0 0 @PHASE1@)
vcm1n   mode1n  src1n  dc 0 sin(0 @CM1@ {2*f1} 0 0 @PHASE1@)
vcm2p   mode2p  src2p  dc 0 sin(0 @CM2@ {2*f2} 0 0 @PHASE2@)
vcm2n   mode2n  src2n  dc 0 sin(0 @CM2@ {2*f2} 0 0 @PHASE2@)
rs1p    mode1p  in1p   50
rs1n    mode1n  in1n   50
rs2p    mode2p  in2p   50
rs2n    mode2n  in2n   50

* combiner into the 50 ohm load, with the lines of bench combiner
xdut    vdd 0 ibias in1p in1n in2p in2n out combiner
rload   out     0      50
cwin1p  in1p    0      20f
cwin1n  in1n    0      20f
cwin2p  in2p    0      20f
cwin2n  in2n    0      20f
cwout   out     0      30f

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-7

* level trim
set f1 = 0.99e9
set f2 = 1.00e9
tran 10p 130n 30n 10p
linearize v(out)
let a1 = 2 * sqrt(mean(v(out) * cos(2*pi*$f1*time))^2 + mean(v(out) * sin(2*pi*$f1*time))^2)
let a2 = 2 * sqrt(mean(v(out) * cos(2*pi*$f2*time))^2 + mean(v(out) * sin(2*pi*$f2*time))^2)
let drive1_v = 0.4 * 0.01 / a1
let drive2_v = 0.4 * 0.01 / a2
print drive1_v drive2_v
set drive1 = "$&drive1_v"
set drive2 = "$&drive2_v"
alterparam drive1 = $drive1
alterparam drive2 = $drive2
reset

* measured run
tran 10p 430n 30n 10p
wrdata @DIR@/combiner_cm_out.txt v(out)
rusage everything
.endc
.end
}]
close $file
set text [ngspice $dir/combiner_cm.sp $dir/combiner_cm.log]
elapsed_add $text

# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

set figures [exec python3 $root/meas/spectrum.py $dir/combiner_cm_out.txt \
    --f1 0.99e9 --f2 1.00e9 --start 30e-9 --stop 430e-9]
foreach name {tone1_dbm tone2_dbm spur_2f2_f1_dbc spur_2f1_f2_dbc im3_dbc} {
    set figure($name) [value $figures $name]
}
puts "tone1_cm_dbm = [format %.3f $figure(tone1_dbm)]"
puts "tone2_cm_dbm = [format %.3f $figure(tone2_dbm)]"
puts "spur_2f2_f1_cm_dbc = [format %.2f $figure(spur_2f2_f1_dbc)]"
puts "spur_2f1_f2_cm_dbc = [format %.2f $figure(spur_2f1_f2_dbc)]"
puts "im3_cm_dbc = [format %.2f $figure(im3_dbc)]"
puts "sim_elapsed_s = [format %.1f $elapsed]"
