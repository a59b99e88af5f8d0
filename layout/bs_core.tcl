# ---------------------------------------------------------------------------
# bs_core.tcl  drawn core: Wilson pair, preamplifier and latch
# ---------------------------------------------------------------------------
# Magic writes bs_core.gds and the .mag cells into its working directory.

set here [file dirname [file normalize [info script]]]
source [file join $here wilson.tcl]
source [file join $here latch.tcl]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A wire of the given width along a path of Manhattan points
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack from metal2 up to metal3 or metal4, centred on x y
proc stack {x y top} {
    global via landing
    set v [expr {$via / 2.0}]
    set l [expr {$landing / 2.0}]
    foreach layer {metal2 metal3} { rect $layer [expr {$x - $l}] [expr {$y - $l}] [expr {$x + $l}] [expr {$y + $l}] }
    rect via2 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    if {$top eq "metal4"} {
        rect metal4 [expr {$x - $l}] [expr {$y - $l}] [expr {$x + $l}] [expr {$y + $l}]
        rect via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

proc via3_at {x y} {
    global via landing
    set v [expr {$via / 2.0}]
    set l [expr {$landing / 2.0}]
    foreach layer {metal3 metal4} { rect $layer [expr {$x - $l}] [expr {$y - $l}] [expr {$x + $l}] [expr {$y + $l}] }
    rect via3 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

proc port_label {name layer x y index} {
    global landing
    set l [expr {$landing / 2.0}]
    box [um [expr {$x - $l}]] [um [expr {$y - $l}]] [um [expr {$x + $l}]] [um [expr {$y + $l}]]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Pad centres of a part, read from its saved .mag: name -> {x y}, um
proc pads {cell} {
    set file [open $cell.mag]
    set scale 1.0
    set found [dict create]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {double($num) / $den}]
        }
        if {[regexp {^[rf]label metal2 (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+(?: \S+ \d+ -?\d+ -?\d+ -?\d+)? (\S+)$} $line -> x1 y1 x2 y2 name]} {
            dict set found $name [list [expr {($x1 + $x2) * $scale * 0.005}] [expr {($y1 + $y2) * $scale * 0.005}]]
        }
    }
    close $file
    return $found
}

proc bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    set unit [cif scale out]
    return [lmap value $values { expr {$value * $unit} }]
}

# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------
drc off
draw_bs_core_wilson
draw_bs_core_latch

# ---------------------------------------------------------------------------
# Geometry, um
# ---------------------------------------------------------------------------
# Set only once the parts are drawn: their namespace code writes any global
# of the same name.
set gap      14.0
set wire      0.5
set via       0.4
set landing   0.8
set rail      1.2
set margin    3.0


lassign [bounds bs_core_wilson] wx1 wy1 wx2 wy2
lassign [bounds bs_core_latch]  lx1 ly1 lx2 ly2
set front [pads bs_core_wilson]
set back  [pads bs_core_latch]

# Each part is placed by the lower-left corner of its bounding box. The latch
# sits right of the Wilson pair with the midpoints of their VA and VB pads on
# one line, so that VA and VB run as mirror images about it.
proc middle {pads} {
    return [expr {([lindex [dict get $pads VA] 1] + [lindex [dict get $pads VB] 1]) / 2.0}]
}
set width  [expr {$wx2 - $wx1}]
set height [expr {$wy2 - $wy1}]
set corner(front) {0 0}
set corner(back)  [list [expr {$width + $gap}] [expr {[middle $front] - $wy1 - ([middle $back] - $ly1)}]]
set offset(front) [list [expr {-$wx1}] [expr {-$wy1}]]
set offset(back)  [list [expr {[lindex $corner(back) 0] - $lx1}] [expr {[lindex $corner(back) 1] - $ly1}]]

cellname create bs_core
load bs_core
foreach {part cell} {front bs_core_wilson back bs_core_latch} {
    lassign $corner($part) x y
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    set placed [lmap value [box values] { expr {$value * [cif scale out]} }]
    if {abs([lindex $placed 0] - $x) > 0.01 || abs([lindex $placed 1] - $y) > 0.01} {
        error "$cell landed at $placed, not at $x $y"
    }
}

proc at {part name} {
    global front back offset
    lassign [dict get [set $part] $name] x y
    lassign $offset($part) ox oy
    return [list [expr {$x + $ox}] [expr {$y + $oy}]]
}

# ---------------------------------------------------------------------------
# VA and VB: metal3 out of the pads, metal4 across the gap
# ---------------------------------------------------------------------------
set channel [expr {$width + $gap / 2.0}]
foreach net {VA VB} {
    lassign [at front $net] x1 y1
    lassign [at back  $net] x2 y2
    stack $x1 $y1 metal3
    stack $x2 $y2 metal3
    path metal3 $wire [list $x1 $y1 $channel $y1]
    path metal3 $wire [list $channel $y2 $x2 $y2]
    via3_at $channel $y1
    via3_at $channel $y2
    path metal4 $wire [list $channel $y1 $channel $y2]
}

# ---------------------------------------------------------------------------
# NB: from the Wilson pair's pad over the part to the latch
# ---------------------------------------------------------------------------
lassign [at front NB] x1 y1
lassign [at back  NB] x2 y2
set lane [expr {$width + 2.0}]
stack $x1 $y1 metal3
stack $x2 $y2 metal3
path metal3 $wire [list $x1 $y1 $lane $y1]
via3_at $lane $y1
via3_at $lane $y2
path metal4 $wire [list $lane $y1 $lane $y2]
path metal3 $wire [list $lane $y2 $x2 $y2]

# ---------------------------------------------------------------------------
# Supplies: metal3 rails above and below, metal4 drops to the pads
# ---------------------------------------------------------------------------
# The Wilson pair and the latch each get their own pair of rails, joined
# only at the ports on the left, so that the latch's switching current does
# not flow along the Wilson stages' supply. The latch's rails run outside.
set left   [expr {-$margin}]
set right  [expr {$width + $gap + $lx2 - $lx1 + $margin}]
set top    [expr {max($height, [lindex $corner(back) 1] + $ly2 - $ly1) + $margin}]
set bottom [expr {min(0.0, [lindex $corner(back) 1]) - $margin}]
set outer  [expr {2.0 * $rail}]
set level(VDD,front) $top
set level(VSS,front) $bottom
set level(VDD,back)  [expr {$top + $outer}]
set level(VSS,back)  [expr {$bottom - $outer}]
set split [expr {$width + $gap / 2.0}]
foreach net {VDD VSS} {
    lassign [list $level($net,front) $level($net,back)] inner outside
    rect metal3 $left [expr {$inner - $rail / 2}] $split [expr {$inner + $rail / 2}]
    rect metal3 $left [expr {$outside - $rail / 2}] $right [expr {$outside + $rail / 2}]
    rect metal3 $left [expr {min($inner, $outside) - $rail / 2}] [expr {$left + 2.0}] \
        [expr {max($inner, $outside) + $rail / 2}]
    foreach part {front back} {
        lassign [at $part $net] x y
        stack $x $y metal4
        path metal4 $wire [list $x $y $x $level($net,$part)]
        via3_at $x $level($net,$part)
    }
}

# ---------------------------------------------------------------------------
# Guard ring: substrate taps round the latch part, tied to its VSS rail
# ---------------------------------------------------------------------------
proc tap_strip {x1 y1 x2 y2} {
    set horizontal [expr {abs($x2 - $x1) >= abs($y2 - $y1)}]
    if {!$horizontal} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    set c [expr {($y1 + $y2) / 2.0}]
    set h [expr {abs($y2 - $y1) / 2.0}]
    foreach {layer u1 v1 u2 v2} [list psc [expr {$x1 + 0.12}] -0.085 [expr {$x2 - 0.12}] 0.085 \
            li [expr {$x1 + 0.04}] -0.085 [expr {$x2 - 0.04}] 0.085 \
            psd $x1 -$h $x2 $h \
            mcon [expr {$x1 + 0.2}] -0.085 [expr {$x2 - 0.2}] 0.085 \
            metal1 $x1 -0.2 $x2 0.2] {
        if {$horizontal} {
            rect $layer $u1 [expr {$c + $v1}] $u2 [expr {$c + $v2}]
        } else {
            rect $layer [expr {$c + $v1}] $u1 [expr {$c + $v2}] $u2
        }
    }
}

set ring_gap 1.0
lassign $corner(back) bx by
set ring_left   [expr {$bx - $ring_gap}]
set ring_right  [expr {$bx + $lx2 - $lx1 + $ring_gap}]
set ring_bottom [expr {$by - $ring_gap}]
set ring_top    [expr {$by + $ly2 - $ly1 + $ring_gap}]
foreach y [list $ring_bottom $ring_top] {
    tap_strip [expr {$ring_left - 0.205}] [expr {$y - 0.205}] [expr {$ring_right + 0.205}] [expr {$y + 0.205}]
}
foreach x [list $ring_left $ring_right] {
    tap_strip [expr {$x - 0.205}] [expr {$ring_bottom - 0.205}] [expr {$x + 0.205}] [expr {$ring_top + 0.205}]
}
set x [expr {($ring_left + $ring_right) / 2.0}]
set v [expr {$via / 2.0}]
rect via1 [expr {$x - $v}] [expr {$ring_bottom - $v}] [expr {$x + $v}] [expr {$ring_bottom + $v}]
stack $x $ring_bottom metal3
path metal2 $wire [list $x $ring_bottom $x $level(VSS,back)]
stack $x $level(VSS,back) metal3

# ---------------------------------------------------------------------------
# Ports, in the schematic's order, and probed inner nets
# ---------------------------------------------------------------------------
set index 0
port_label VDD metal3 [expr {$left + 1.0}] $level(VDD,back) [incr index]
port_label VSS metal3 [expr {$left + 1.0}] $level(VSS,back) [incr index]
foreach {net part} {AIN front AREF front CLK back NB front PBL front QP back QN back} {
    lassign [at $part $net] x y
    if {$net ne "NB"} {
        stack $x $y metal3
    }
    port_label $net metal3 $x $y [incr index]
}
foreach {net part} {VA front VB front LP back LN back} {
    lassign [at $part $net] x y
    if {$part eq "back"} {
        stack $x $y metal3
    }
    port_label $net metal3 $x $y 0
}

save bs_core
gds write bs_core.gds
quit -noprompt
