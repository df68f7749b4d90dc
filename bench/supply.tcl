# ---------------------------------------------------------------------------
# supply.tcl    supply current of each block at the lock point
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set f1_target 0.99e9
set f2_target 1.00e9
set blocks    {bias vco1 vco2 mixer limiter pfd chargepump loopfilter combiner}

# ---------------------------------------------------------------------------
# Lock point
# ---------------------------------------------------------------------------
# Both controls searched together in the tank fixture, VCO1 through 10 ohm
# and VCO2 through the idle pump and the loop filter. Each tank pulls the
# other by well under 1 MHz, so one secant a control converges.

proc tanks_at {vtune1 vctrl} {
    global dir
    set body [tank_fixture $vtune1 $vctrl 1 10]
    append body "\n.control\nset num_threads=1\n[tank_frequencies 100e-9]\n.endc\n"
    write_deck $dir/point.sp "lock point of both tanks" $body
    set text [ngspice $dir/point.sp $dir/point.log]
    return [list [value $text f1] [value $text f2]]
}

lassign [trim_pair tanks_at $f1_target $f2_target 0.25 [expr {$vdd - 0.25}] 225e6 6] v1 v2 f1 f2
puts "vtune1_v = [format %.4f $v1]"
puts "vctrl_v = [format %.4f $v2]"
puts "f1_ghz = [format %.6f [expr {$f1 / 1e9}]]"
puts "f2_ghz = [format %.6f [expr {$f2 / 1e9}]]"

# ---------------------------------------------------------------------------
# Blocks on their own supply branches
# ---------------------------------------------------------------------------
# The top level's connections, each block's vdd through its own 0 V source.
# The PFD's fb input is driven by a copy of the reference, so that up and dn
# carry only the reset pulses of the locked state, and the limiter's output
# drives its estimated PFD load alone. C1 is held at the lock point through
# 100 kohm. The lock detector is not included.

set branches ""
foreach block $blocks {
    append branches "vi$block vdd vdd_$block 0\n"
}
set body [string map [list @VDD@ $vdd @V1@ $v1 @V2@ $v2 @BRANCHES@ $branches] {
vsup  vpin 0 @VDD@
lsup  vpin vl 1n
rsup  vl vdd 0.5
xdec1 vdd 0 cap_cmim w=258u l=258u
xdec2 vdd 0 cap_cmim w=258u l=258u
@BRANCHES@
iib   vpin ibias 100u
rib   ibias vpin 1meg
cib   ibias vpin 1p
xbias vdd_bias 0 ibias ib_vco1 ib_vco2 ib_mixer ib_limiter ib_pump ib_combiner bias

vt1   vt1s 0 @V1@
rt1   vt1s vt1 10
xc1   t1p t1n vddt1 coil
xv1   vdd_vco1 0 ib_vco1 vt1 t1p t1n vddt1 vco
xc2   t2p t2n vddt2 coil
xv2   vdd_vco2 0 ib_vco2 vctrl t2p t2n vddt2 vco

xmix  vdd_mixer 0 ib_mixer t1p t1n t2p ifp ifn mixer
xlim  vdd_limiter 0 ib_limiter ifp ifn fb limiter
cfb   fb 0 10f

vref  refs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rref  refs ref 50
vfb   fbs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rfb   fbs fbcopy 50
xpfd  vdd_pfd 0 ref fbcopy up upb dn dnb slipup slipdn miss pfd
cmiss miss 0 5f

vctl  vhold 0 @V2@
rctl  vhold aid 100k
vpre  preset 0 0
xcp   vdd_chargepump 0 ib_pump up upb dn dnb slipup slipdn vctrl aid acq gear chargepump
xlf   vdd_loopfilter 0 preset vctrl aid acq gear loopfilter

xcomb vdd_combiner 0 ib_combiner t1p t1n t2p t2n rfout combiner
cwt1p t1p 0 20f
cwt1n t1n 0 20f
cwt2p t2p 0 20f
cwt2n t2n 0 20f
cwout rfout 0 30f
rload rfout 0 50
}]

set measures ""
foreach block $blocks {
    append measures "meas tran i_$block avg vi$block#branch from=100n to=300n\n"
    append measures "let idd_${block}_ma = i_$block * 1e3\nprint idd_${block}_ma\n"
}
append body [string map [list @MEASURES@ $measures @VDD@ $vdd] {
.control
set num_threads=1
option rshunt=1e10
tran 10p 300n 0 10p
@MEASURES@
meas tran i_total avg vsup#branch from=100n to=300n
let idd_total_ma = -i_total * 1e3
let supply_mw = @VDD@ * idd_total_ma
print idd_total_ma supply_mw
rusage everything
.endc
}]
write_deck $dir/supply.sp "supply current of each block" $body
set text [ngspice $dir/supply.sp $dir/supply.log]

set sum 0.0
foreach block $blocks {
    set current [value $text idd_${block}_ma]
    set sum [expr {$sum + $current}]
    puts "idd_${block}_ma = [format %.5g $current]"
}
puts "idd_blocks_ma = [format %.4f $sum]"
puts "idd_total_ma = [format %.4f [value $text idd_total_ma]]"
puts "supply_mw = [format %.3f [value $text supply_mw]]"
if {[regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
    puts "sim_cpu_min = [format %.2f [expr {$seconds / 60.0}]]"
}
