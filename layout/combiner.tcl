# ---------------------------------------------------------------------------
# combiner.tcl    layout of the combiner and its bias
# ---------------------------------------------------------------------------

# Run from the project root. Writes build/layout/combiner_magic.gds, which
# still lacks the resistors' EXTBlock.
file mkdir build/layout
cd build/layout
drc off
snap internal

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hbar {layer x1 x2 y {h 0.4}} { rect $layer $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}] }
proc vbar {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# via stack from metal lo to metal hi
# (cut, half the cut, half the lower pad, half the upper pad)
set viasizes {
    {}
    {via1 0.13 0.13 0.2}
    {via2 0.13 0.2 0.2}
    {via3 0.13 0.2 0.2}
    {via4 0.13 0.2 0.2}
    {via5 0.45 0.5 0.9}
}
proc via {x y lo hi} {
    global viasizes
    for {set i $lo} {$i < $hi} {incr i} {
        lassign [lindex $viasizes $i] cut size lower upper
        rect m$i [expr {$x - $lower}] [expr {$y - $lower}] [expr {$x + $lower}] [expr {$y + $lower}]
        rect m[expr {$i + 1}] [expr {$x - $upper}] [expr {$y - $upper}] [expr {$x + $upper}] [expr {$y + $upper}]
        rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# p-tap strip and ring to the substrate (vss)
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}
proc ring {x1 y1 x2 y2} {
    ptap $x1 $y1 $x2 [expr {$y1 + 0.5}]
    ptap $x1 [expr {$y2 - 0.5}] $x2 $y2
    ptap $x1 $y1 [expr {$x1 + 0.5}] $y2
    ptap [expr {$x2 - 0.5}] $y1 $x2 $y2
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Device cells from the kit's generators
# ---------------------------------------------------------------------------

proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {cell x y {orient 0}} { getcell $cell $orient child 0 0 parent $x $y }

set mos {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100 doports 0}
set res {guard 0 bar 0 doports 0}
set mim {guard 0 doports 0}

# input pair units: two 3 um fingers, four units a device
device unit      sg13_lv_nmos [dict merge $mos {w 3 l 0.13 nf 2}]
device cascode   sg13_lv_nmos [dict merge $mos {w 4 l 0.13 nf 6}]
device tail      sg13_lv_nmos [dict merge $mos {w 2 l 0.26 nf 6 guard 1}]
device follower  sg13_lv_nmos [dict merge $mos {w 5 l 0.13 nf 32 topc 0}]
device sink      sg13_lv_nmos [dict merge $mos {w 2 l 0.26 nf 58}]
device reference sg13_lv_nmos [dict merge $mos {w 2 l 0.26 nf 1 guard 1}]
device replica   sg13_lv_nmos [dict merge $mos {w 4 l 0.13 nf 1 guard 1}]
device mirror    sg13_lv_pmos [dict merge $mos {w 2 l 0.26 nf 2 guard 1}]

# The degeneration and drain resistors are split into parallel stripes, the
# long bias feeds into series pieces. The pieces of one resistor share a cell.
device rdeg      rppd [dict merge $res {w 0.5 l 11.3}]
device rload     rppd [dict merge $res {w 1 l 2.8}]
device rgate     rppd [dict merge $res {w 0.5 l 19}]
device rfilter   rppd [dict merge $res {w 0.5 l 10}]
device rreplica  rppd [dict merge $res {w 1 l 15}]
device rdrain    rppd [dict merge $res {w 10 l 2.2}]

# MIM units stay below the kit's 5625 um2 a device
device ctap      cap_cmim [dict merge $mim {w 7.35 l 7.35}]
device cdivide   cap_cmim [dict merge $mim {w 10.3 l 10.3}]
device cbias     cap_cmim [dict merge $mim {w 25 l 25}]
device csink     cap_cmim [dict merge $mim {w 20 l 20}]
device cdrain    cap_cmim [dict merge $mim {w 57.5 l 57.5}]
device cout      cap_cmim [dict merge $mim {w 57.98 l 57.98}]

# ---------------------------------------------------------------------------
# Input pair 1 with its taps, tails and cascodes
# ---------------------------------------------------------------------------
# Drawn left of the axis. Pair 2 is its mirror image, so both pairs reach
# the summing node the same way.

load side
box values 0 0 0 0
set xq -20.0

# Rows of units: A is xmi1p, B is xmi1n, D a dummy. Each source track keeps
# a drain track, never the other source, as its neighbour, and the two gate
# nets never run side by side: A above and below the rows, B between them.
array set track  {sA -1.05 dA -0.35 dB 0.35 sB 1.05}
array set column {sB -13.1 dB -12.3 dA -11.5 sA -10.7 gA -26.9 gB -28.1}
set rows {2.6 {D A B B A D} -2.6 {D B A A B D}}

foreach {ry kinds} $rows {
    set sign [expr {$ry > 0 ? 1 : -1}]
    set gate(A) [expr {$ry + $sign * 2.45}]
    set gate(B) 0.0
    foreach kind $kinds offset {-5 -3 -1 1 3 5} {
        set ux [expr {$xq + $offset}]
        place unit $ux $ry
        if {$kind eq "D"} {
            rect m1 [expr {$ux - 0.66}] [expr {$ry - 1.87}] [expr {$ux + 0.66}] [expr {$ry + 1.87}]
            hbar m1 $ux [expr {$xq + ($offset < 0 ? -6.2 : 6.2)}] $ry
            continue
        }
        set ys [expr {$ry + $track(s$kind)}]
        hbar m2 [expr {$ux - 0.64}] [expr {$ux + 0.64}] $ys
        via [expr {$ux - 0.51}] $ys 1 2
        via [expr {$ux + 0.51}] $ys 1 2
        via $ux $ys 2 3
        via $ux [expr {$ry + $track(d$kind)}] 1 3
        set bar [expr {$kind eq "A" ? $ry + $sign * 1.7 : $ry - $sign * 1.7}]
        vbar m2 $ux $bar $gate($kind)
        via $ux $gate($kind) 2 3
    }

    # row tracks
    foreach net {sA dA dB sB} {
        set y [expr {$ry + $track($net)}]
        hbar m3 [expr {$xq - 3.5}] [expr {$column($net) + 0.2}] $y
        via $column($net) $y 3 4
    }
    hbar m3 [expr {$sign > 0 ? -32.3 : $column(gA) - 0.2}] [expr {$xq + 3.5}] $gate(A)
    via $column(gA) $gate(A) 3 4
}
hbar m3 [expr {$column(gB) - 0.2}] [expr {$xq + 3.5}] 0
via $column(gB) 0 3 4
ring [expr {$xq - 6.5}] -5.3 [expr {$xq + 6.5}] 5.3

# columns joining the rows
vbar m4 $column(sB) -9.8 3.85
vbar m4 $column(dB) -2.45 10.0
vbar m4 $column(dA) -3.15 10.0
vbar m4 $column(sA) -9.8 7.2
vbar m4 $column(gA) -5.25 5.25
vbar m4 $column(gB) -5.25 0.2
hbar m3 -32.3 [expr {$column(gB) + 0.2}] -5.05
via $column(gB) -5.05 3 4

# degeneration: xrdeg1 in two parallel stripes between dummies
foreach x {-8.4 -7.0 -5.6 -4.2} { place rdeg $x 0 }
foreach x {-7.0 -5.6} {
    vbar m2 $x 5.8 7.0
    via $x 7.0 2 3
    vbar m2 $x -5.8 -7.0
    via $x -7.0 2 3
}
hbar m3 [expr {$column(sA) - 0.2}] -5.4 7.0
via $column(sA) 7.0 3 4
hbar m3 [expr {$column(sB) - 0.2}] -5.4 -7.0
via $column(sB) -7.0 3 4
foreach x {-8.4 -4.2} edge {-9.5 -3.1} {
    vbar m2 $x -6.0 6.0 0.36
    foreach y {-5.89 5.89} { hbar m1 $x $edge $y 0.29 }
}
ring -9.7 -7.1 -2.9 7.1

# tails: xmt1n left of the source columns, xmt1p right of them
foreach tx {-16.5 -5.5} {
    place tail $tx -10
    foreach i {1 3 5} { via [expr {$tx + ($i - 3) * 0.64}] -9.6 1 2 }
    foreach i {0 2 4 6} { via [expr {$tx + ($i - 3) * 0.64}] -10.4 1 2 }
    hbar m2 [expr {$tx - 1.48}] [expr {$tx + 1.48}] -9.6
    hbar m1 [expr {$tx - 2.5}] [expr {$tx - 1.92}] -10.0 0.3
    hbar m1 [expr {$tx + 1.92}] [expr {$tx + 2.5}] -10.0 0.3
}
hbar m2 -19.6 0 -10.4
hbar m2 -20.1 -0.6 -11.22 0.29
hbar m3 -16.5 [expr {$column(sB) + 0.2}] -9.6
via $column(sB) -9.6 3 4
via -16.5 -9.6 2 3
hbar m3 [expr {$column(sA) - 0.2}] -5.5 -9.6
via $column(sA) -9.6 3 4
via -5.5 -9.6 2 3

# cascodes
foreach cx {-6.3 -2.1} {
    place cascode $cx 11
    foreach i {0 2 4 6} { via [expr {$cx + ($i - 3) * 0.51}] 9.8 1 2 }
    foreach i {1 3 5} { via [expr {$cx + ($i - 3) * 0.51}] 12.2 1 2 }
    hbar m2 [expr {$cx - 1.73}] [expr {$cx + 1.73}] 9.8 1.0
    hbar m2 [expr {$cx - 1.22}] [expr {$cx + 1.22}] 12.2 1.0
}
hbar m2 -2.1 0 12.2 1.0
hbar m2 -8.03 0 8.78 0.29
via -6.3 12.2 2 3
vbar m3 -6.3 12.2 19.0 0.6
hbar m3 [expr {$column(dA) - 0.2}] -2.1 9.8
via $column(dA) 9.8 3 4
via -2.1 9.8 2 3
hbar m2 $column(dB) -8.03 9.8
via $column(dB) 9.8 2 4

# gate feeds: xrg1p above, xrg1n below, each in two series pieces
foreach sign {1 -1} {
    place rgate -29.5 [expr {$sign * 16.3}]
    place rgate -30.9 [expr {$sign * 16.3}]
    vbar m2 -29.5 [expr {$sign * 6.6}] [expr {$sign * 5.05}]
    via -29.5 [expr {$sign * 5.05}] 2 3
    via -30.9 [expr {$sign * 6.56}] 2 4
    hbar m2 -30.9 -29.5 [expr {$sign * 26.04}] 0.37
}
vbar m4 -30.9 -21.6 6.76
via -30.9 -21.4 3 4
hbar m3 -30.9 0 -21.4

# taps: xcs1p beside the pair, xcp1p above it, the n side mirrored below
foreach sign {1 -1} {
    place ctap -39 [expr {$sign * 6.5}]
    place cdivide -39 [expr {$sign * 17}]
    set yg [expr {$sign * 5.05}]
    rect m5 -35.5 [expr {$yg - 0.5}] -31.8 [expr {$yg + 0.5}]
    via -32.3 $yg 3 6
    rect m6 -33.2 [expr {$sign * 4.15}] -31.4 [expr {$sign * 16}]
    rect m6 -35.0 [expr {$sign * 12.05}] -31.4 [expr {$sign * 16}]
    ptap -40 [expr {$sign * 17 - 0.4}] -38 [expr {$sign * 17 + 0.4}]
    via -39 [expr {$sign * 17}] 1 5
}

# tail gate filter: xrtail1 in two pieces from the ibias line, xctail1
# below the taps, the tails' gate bar as vtail1
place rfilter -18.5 -28.24
place rfilter -19.9 -28.24
hbar m2 -19.9 -18.5 -33.48 0.37
vbar m2 -18.5 -23.0 -14.2 0.3
via -18.5 -14.2 2 3
hbar m3 -18.7 -15.8 -14.2
vbar m2 -19.9 -23.0 -11.22 0.36
hbar m2 -28.5 -19.72 -23.0
place csink -43 -37
ptap -44 -37.4 -42 -36.6
via -43 -37 1 5
via -28.5 -23.0 2 6
rect m6 -34 -29 -27.6 -27
rect m6 -29.4 -29 -27.6 -21.6

# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------

load combiner
box values 0 0 0 0
place side 0 0
place side 0 0 h

# load, two stripes between dummies
foreach x {-2.85 -0.95 0.95 2.85} {
    place rload $x 16
    vbar m2 $x 17.6 19.0
    via $x 19.0 2 3
}
hbar m2 -0.95 0.95 14.36 0.37
vbar m2 0 12.2 14.36
foreach x {-2.85 2.85} { vbar m2 $x 14.2 19.0 }
hbar m3 -22.3 22.3 19.0 1.0

# supply columns down to the bias
foreach x {-14.1 14.1} {
    vbar m4 $x -17.6 19.2
    via $x 19.0 3 4
    via $x -17.4 3 4
}

# ---------------------------------------------------------------------------
# Bias
# ---------------------------------------------------------------------------

# channel lines
foreach {net y} {ibias -14.2 vss -15.0 pbias -15.8 vrep -16.6 vdd -17.4 vcas -18.2} {
    hbar m3 -16 16 $y
    set line($net) $y
}
set line(vgate) -21.4

# devices: drain bar out to the left, source bar out to the right, gate up
# (cell, x, finger width, half the gate bar, drain strips, source strips,
#  drain, source and gate nets)
set bias {
    reference  -8   2 0.32 {-0.32}     {0.32}        ibias vss ibias
    reference  -4   2 0.32 {-0.32}     {0.32}        pbias vss ibias
    mirror      1   2 0.64 {0}         {-0.64 0.64}  pbias vdd pbias
    mirror      5.5 2 0.64 {0}         {-0.64 0.64}  vgate vdd pbias
    replica    10   4 0.26 {-0.255}    {0.255}       vgate vrep vgate
}
foreach {cell x w half drains sources drain source gatenet} $bias {
    set yb -27
    set inner [expr {$w / 2 - 0.6}]
    place $cell $x $yb
    foreach xs $drains { via [expr {$x + $xs}] [expr {$yb + $inner}] 1 2 }
    foreach xs $sources { via [expr {$x + $xs}] [expr {$yb - $inner}] 1 2 }
    set left [expr {$x - $half - 1.0}]
    set right [expr {$x + $half + 1.0}]
    hbar m2 $left [expr {$x + [lindex $drains end]}] [expr {$yb + $inner}]
    hbar m2 [expr {$x + [lindex $sources 0]}] $right [expr {$yb - $inner}]
    foreach {xv yv net} [list $left [expr {$yb + $inner}] $drain $right [expr {$yb - $inner}] $source] {
        vbar m2 $xv $yv $line($net) 0.3
        via $xv $line($net) 2 3
    }
    set ygate [expr {$w / 2 + 0.22}]
    vbar m2 $x [expr {$yb + $ygate}] $line($gatenet) [expr {2 * $half}]
    via $x $line($gatenet) 2 3
    hbar m2 [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$yb - $ygate}] 0.29
}
foreach x {-8 -4} { hbar m1 [expr {$x + 0.32}] [expr {$x + 0.95}] -27 0.3 }
foreach x {1 5.5} {
    hbar m1 [expr {$x - 1.27}] [expr {$x - 0.64}] -27 0.3
    hbar m1 [expr {$x + 0.64}] [expr {$x + 1.27}] -27 0.3
}

# xrrep in two pieces (vrep, vss) and xrcas in two (vcas, vdd)
foreach {cell x y top net} {
    rreplica 13.0 -30.74 -23.0 vrep  rreplica 14.9 -30.74 -23.0 vss
    rfilter -13.0 -28.24 -23.0 vcas   rfilter -14.4 -28.24 -23.0 vdd
} {
    place $cell $x $y
    vbar m2 $x $top $line($net) 0.3
    via $x $line($net) 2 3
}
hbar m2 13.0 14.9 -38.48 0.37
hbar m2 -14.4 -13.0 -33.48 0.37

# xccas and xcgate
place cbias -15 -55
place cbias 15 -55
rect m5 -2 -62 2 -50
ptap -1 -56.4 1 -55.6
via 0 -56 1 5
vbar m4 0 -44 8.78
via 0 8.78 2 4
via 0 $line(vcas) 3 4
via 0 -44 4 6
rect m6 -3.5 -45 0.9 -43
via 15 -40 3 6
rect m6 14.1 -44 15.9 -39.1
vbar m4 15 -40 $line(vgate)
via 15 $line(vgate) 3 4

# ---------------------------------------------------------------------------
# Follower and sink
# ---------------------------------------------------------------------------

# follower: gate on the bottom bars, drains (vddf) below, sources (outs) above
foreach fx {-8.6 8.6} {
    place follower $fx 24.5
    for {set i 0} {$i <= 32} {incr i} {
        via [expr {$fx + ($i - 16) * 0.51}] [expr {$i % 2 ? 23.3 : 25.7}] 1 2
    }
}
hbar m2 -19.0 19.0 23.3 1.2
hbar m2 -16.76 16.76 25.7 1.2
hbar m2 -16.9 16.9 21.875 0.29
vbar m4 0 14.36 21.875
via 0 14.36 2 4
via 0 21.875 2 4

# drain resistor halves, vdd on the outer pad
foreach sign {-1 1} {
    set xr [expr {$sign * 20.5}]
    place rdrain $xr 24.5 90
    set outer [expr {$xr + $sign * 1.34}]
    vbar m2 $outer 19.0 20.0
    via $outer 19.0 2 3
    via [expr {$xr - $sign * 1.34}] 28.5 2 6
    vbar m6 [expr {$xr - $sign * 1.34}] 28.5 49.5 1.8
}

# sink rows: drains (outs) above, sources (vss) below
foreach ys {33 36.5 40 43.5} {
    place sink 0 $ys
    for {set i 0} {$i <= 58} {incr i} {
        via [expr {($i - 29) * 0.64}] [expr {$ys + ($i % 2 ? 0.4 : -0.4)}] 1 2
    }
    hbar m2 -18.12 18.12 [expr {$ys + 0.4}]
    hbar m2 -18.76 18.76 [expr {$ys - 0.4}]
    foreach yb [list [expr {$ys - 1.22}] [expr {$ys + 1.22}]] { hbar m2 -19.45 18.56 $yb 0.29 }
    foreach x {-18.56 18.56} { hbar m1 $x [expr {$x < 0 ? -19.6 : 19.6}] $ys 0.3 }
    foreach x {0 -7 7 -14 14} { via $x [expr {$ys + 0.4}] 2 3 }
    foreach x {-3.5 3.5 -10.5 10.5 -15 15} { via $x [expr {$ys - 0.4}] 2 4 }
}
ptap -19.9 31.6 -19.4 44.9
ptap 19.4 31.6 19.9 44.9
vbar m2 -19.25 31.64 44.86
foreach x {0 -7 7 -14 14} {
    vbar m3 $x 25.7 [expr {$x == 0 ? 46 : 43.9}]
    via $x 25.7 2 3
}
foreach x {-3.5 3.5 -10.5 10.5} { vbar m4 $x 32.6 47.8 }
foreach x {-15 15} {
    vbar m4 $x -15.2 47.8
    via $x -15.0 3 4
    via $x -10.4 2 4
}
foreach x {-3.5 3.5 -10.5 10.5 -15 15} { via $x 47.8 4 5 }

# sink gate filter: xrsink in two pieces, xcsink beside them
place rfilter -21.2 38.5
place rfilter -22.6 38.5
hbar m2 -22.6 -21.2 43.74 0.37
hbar m2 -21.2 -19.25 33.26 0.37
place csink -36 36
via -24.2 34 2 6
rect m6 -27 33 -23.3 35
hbar m2 -24.2 -19.25 34
rect m5 -46.6 46 -25.4 48
vbar m4 -15.8 -14.2 30.5
via -15.8 -14.2 3 4
via -15.8 30.5 3 4
hbar m3 -22.6 -15.8 30.5
vbar m2 -22.6 30.5 33.3
via -22.6 30.5 2 3

# ---------------------------------------------------------------------------
# Drain filter and output capacitors
# ---------------------------------------------------------------------------

# two columns each, the output strap between them
foreach y {77.35 136.85} {
    foreach x {-34.5 34.5} { place cdrain $x $y }
}
rect m5 -63.85 47.4 63.85 48.6
foreach x {-34.5 34.5} {
    rect m5 [expr {$x - 29.35}] 106 [expr {$x + 29.35}] 108.2
    rect m6 [expr {$x - 1}] 100 [expr {$x + 1}] 114
}
via 0 46 3 6
vbar m6 0 46 198 2.0
foreach x {-34.5 34.5} { place cout $x 197.5 }
rect m6 -7 196.5 7 198.5
rect m5 -5.5 180 5.5 190

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin vdd   m3 -10 19.0
pin vss   m3 -10 -15.0
pin ibias m3 -10 -14.2
pin in1p  m6 -39 6.5
pin in1n  m6 -39 -6.5
pin in2p  m6 39 6.5
pin in2n  m6 39 -6.5
pin out   m5 0 185

select top cell
expand
gds write combiner_magic.gds
quit -noprompt
