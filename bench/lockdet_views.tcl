# ---------------------------------------------------------------------------
# lockdet_views.tcl    mapped, co-simulated and transistor lock detector
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. flow flow.tcl]

set lockdet_cells_dir $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set lockdet_cell_models [list \
    $lockdet_cells_dir/verilog/sg13g2_stdcell.v \
    $lockdet_cells_dir/verilog/sg13g2_udp.v]
set lockdet_cell_spice $lockdet_cells_dir/spice/sg13g2_stdcell.spice

# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

# Synthesis step of the flow (flow/config.mk) in dir; returns the netlist.
proc lockdet_mapped {dir} {
    return [flow_synth $dir]
}

# Netlist with a timescale for Icarus, compiled with the kit's cell models
# and the extra arguments (top modules, -s).
proc lockdet_compile {netlist dir name {extra {}}} {
    global lockdet_cell_models
    set source $dir/${name}_netlist.v
    set file [open $source w]
    puts $file "`timescale 1ns/1ps"
    set in [open $netlist]
    puts $file [read $in]
    close $in
    close $file
    set log $dir/$name.compile.log
    set command [list iverilog -g2012 -o $dir/$name.vvp {*}$extra $source \
        {*}$lockdet_cell_models]
    if {[catch {exec {*}$command >& $log} message]} {
        error "iverilog failed on $netlist, see $log: $message"
    }
    return $dir/$name.vvp
}

# ---------------------------------------------------------------------------
# Co-simulation view
# ---------------------------------------------------------------------------
# The bridges' thresholds and the output's swing are taken against the
# subcircuit's vss held at 0 V, since XSPICE bridges have no supply pins.

# adc_bridge gives an unknown level between its thresholds, which the flops
# would take as a second edge. The top module keeps each input's last known
# level there, as an input with hysteresis would. An input that never
# changes brings no event, so the levels are also read once at 1 ps; without
# that, miss held high from the start (a dead beat) was never seen.
set lockdet_cosim_top {
`timescale 1ns/1ps
module lockdet_cosim (input logic refclk, input logic miss, input logic preset, output logic valid);
    logic refclk_held = 1'b0, miss_held = 1'b0, preset_held = 1'b1;
    always @(refclk) if (refclk !== 1'bx) refclk_held = refclk;
    always @(miss)   if (miss   !== 1'bx) miss_held   = miss;
    always @(preset) if (preset !== 1'bx) preset_held = preset;
    initial #0.001 begin
        if (refclk !== 1'bx) refclk_held = refclk;
        if (miss   !== 1'bx) miss_held   = miss;
        if (preset !== 1'bx) preset_held = preset;
    end
    lockdet mapped (.refclk(refclk_held), .miss(miss_held), .preset(preset_held), .valid(valid));
endmodule
}

proc lockdet_cosim {dir vdd} {
    global lockdet_cosim_top
    file mkdir $dir
    set dir [file normalize $dir]
    set top $dir/lockdet_cosim_top.sv
    set file [open $top w]
    puts $file $lockdet_cosim_top
    close $file
    set vvp [lockdet_compile [lockdet_mapped $dir] $dir lockdet_cosim \
        [list -s lockdet_cosim $top]]
    return [string map [list @VVP@ $vvp @LOW@ [format %.4g [expr {$vdd / 2 - 0.05}]] \
        @HIGH@ [format %.4g [expr {$vdd / 2 + 0.05}]] @VDD@ $vdd] {
.subckt lockdet ref miss preset valid vdd vss
* input pins as about one cell input each
cref    ref    vss 3f
cmiss   miss   vss 3f
cpreset preset vss 3f

.model lockdet_in adc_bridge(in_low=@LOW@ in_high=@HIGH@ rise_delay=20p fall_delay=20p)
ain     [ref miss preset] [dref dmiss dpreset] lockdet_in

.model lockdet_logic d_cosim simulation="ivlng" sim_args=["@VVP@"]
alogic  [dref dmiss dpreset] [dvalid] lockdet_logic

* output as a small buffer: 50 ps edges behind 2 kohm
.model lockdet_out dac_bridge(out_low=0 out_high=@VDD@ out_undef=0 t_rise=50p t_fall=50p)
aout    [dvalid] [vdrive] lockdet_out
rout    vdrive valid 2k
.ends
}]
}

# ---------------------------------------------------------------------------
# Transistor view
# ---------------------------------------------------------------------------

# Pin order of every cell, as the kit's SPICE netlist declares it.
proc lockdet_pin_orders {} {
    global lockdet_cell_spice
    set file [open $lockdet_cell_spice]
    set orders [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set orders $cell [string trim $pins]
        }
    }
    close $file
    return $orders
}

proc lockdet_net {name} {
    set name [string trim $name]
    set name [string trimleft $name \\]
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
}

proc lockdet_cells {dir} {
    global lockdet_cell_spice
    file mkdir $dir
    set netlist [lockdet_mapped $dir]
    set file [open $netlist]
    set text [read $file]
    close $file
    regsub -all {\(\*[^*]*\*\)} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {[regexp {\massign\M} $text]} { error "$netlist has assign statements" }

    set orders [lockdet_pin_orders]
    set ports {refclk ref miss miss preset preset valid valid}
    set lines {}
    set unused 0
    foreach {- cell instance body} [regexp -all -inline {(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\)\s*;} $text] {
        if {![dict exists $orders $cell]} { error "no SPICE netlist of $cell" }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(([^)]*)\)} $body] {
            set net [lockdet_net $net]
            if {[dict exists $ports $net]} { set net [dict get $ports $net] }
            dict set pins $pin $net
        }
        set nodes {}
        foreach pin [dict get $orders $cell] {
            switch -- $pin {
                VDD     { lappend nodes vdd }
                VSS     { lappend nodes vss }
                default {
                    if {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
                        lappend nodes [dict get $pins $pin]
                    } else {
                        lappend nodes open[incr unused]
                    }
                }
            }
        }
        lappend lines "x[lockdet_net $instance] [join $nodes] $cell"
    }
    if {[llength $lines] == 0} { error "no cells in $netlist" }
    return "* mapped from $netlist\n.include $lockdet_cell_spice\n.subckt lockdet ref miss preset valid vdd vss\n[join $lines \n]\n.ends\n"
}
