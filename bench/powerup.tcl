# ---------------------------------------------------------------------------
# powerup.tcl    whole stimulus on transistors from power-up at one corner
# ---------------------------------------------------------------------------
# Bench pll with the supply and the bias current ramped from zero in 20 ns,
# the preset held high through the ramp and released 0.2 us after the start,
# as datasheet section 11 directs. Each tank is kicked by 1 uA for 1 ns at the
# end of the ramp in place of device noise. Figures as bench pll, without
# the loop model, which starts from the operating point.

set start powerup
source [file join [file dirname [info script]] pll.tcl]
