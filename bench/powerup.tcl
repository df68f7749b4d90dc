# ---------------------------------------------------------------------------
# powerup.tcl    whole stimulus on transistors from power-up at one corner
# ---------------------------------------------------------------------------
# Bench pll with the supply and the bias current ramped from zero in 20 ns,
# the preset held high through the ramp and released 0.2 us after the start,
# as datasheet section 11 directs. Each tank is kicked by 1 uA for 1 ns at the
# end of the ramp in place of device noise. Figures as bench pll, without
# the loop model, which starts from the operating point.
#
# The user's logic releases the preset at any phase of the reference. With
# no argument the release falls 0.3 ns before a rising edge of ref; with
# one, AFTER ns after a rising edge, by moving the reference's first edge.
# A second, cells or cosim, chooses the lock detector's view.
#
#     tclsh bench/powerup.tcl ?AFTER? ?VIEW?

set start powerup
if {$argc > 2} { error "usage: powerup.tcl ?AFTER? ?VIEW?" }
if {$argc > 0} {
    set after [lindex $argv 0]
    if {![string is double -strict $after] || $after <= 0 || $after >= 100} {
        error "usage: powerup.tcl ?AFTER? ?VIEW?, AFTER in ns between 0 and 100"
    }
    set release_after [expr {$after * 1e-9}]
}
if {$argc > 1} {
    set lockdet_view [lindex $argv 1]
    if {$lockdet_view ni {cells cosim}} { error "lock detector view $lockdet_view is not cells or cosim" }
}
source [file join [file dirname [info script]] pll.tcl]
