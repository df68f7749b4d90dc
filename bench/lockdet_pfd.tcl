# ---------------------------------------------------------------------------
# lockdet_pfd.tcl    lock detector behind the transistor PFD
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] lockdet_views.tcl]

set lockdet [lockdet_cosim $dir/lockdet $vdd]

# ---------------------------------------------------------------------------
# PFD and detector against one fb
# ---------------------------------------------------------------------------
# ref through 50 ohm as at the pin, fb through 500 ohm as from the limiter,
# the supply through 1 ohm onto 10 pF. The preset falls at 0.2 us, as in
# bench pll.

proc case_run {name fb_source {rise ""}} {
    global dir vdd lockdet
    set body [string map [list @VDD@ $vdd @FB@ $fb_source @DIR@ $dir @NAME@ $name @RISE@ $rise] {
vsup  vpin 0 @VDD@
rsup  vpin vdd 1
cdec  vdd  0 10p
vrefs refs 0 pulse(0 @VDD@ 0.3n 1n 1n 49n 100n)
rref  refs ref 50
vfbs  fbs  0 @FB@
rfb   fbs  fb 500
vpre  pres 0 pwl(0 @VDD@ 200n @VDD@ 201n 0)
rpre  pres preset 1k
xpfd  vdd 0 ref fb up upb dn dnb su sd miss pfd
xld   ref miss preset valid vdd 0 lockdet
rval  valid 0 1meg
.control
set num_threads=1
set xtrtol=7
save miss valid
tran 20p 3.2u 0 20p
wrdata @DIR@/@NAME@.txt miss valid
let half = @VDD@ / 2
meas tran valid_max max v(valid) from=200n to=3.2u
@RISE@
print valid_max
.endc
}]
    append body $lockdet
    write_deck $dir/$name.sp "lock detector behind the PFD, $name" $body
    set text [ngspice $dir/$name.sp $dir/$name.log]
    if {$rise eq ""} { return [value $text valid_max] }
    return [value $text valid_rise]
}

# fb 1 ns behind ref, so valid must rise eight periods after the release.
# With the beat at 9 MHz or dead it must never rise, and the highest level
# of valid is printed.
set rise [case_run locked "pulse(0 $vdd 1.3n 1n 1n 49n 100n)" \
    "meas tran valid_rise when v(valid)=half rise=1 td=200n\nprint valid_rise"]
puts "locked_valid_rise_us = [format %.4f [expr {($rise - 200e-9) * 1e6}]]"
foreach {name source} [list beat9 "pulse(0 $vdd 1.3n 1n 1n 54.56n 111.11n)" dead 0] {
    puts "${name}_valid_max_v = [format %.4f [case_run $name $source]]"
}
