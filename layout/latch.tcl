# ---------------------------------------------------------------------------
# latch.tcl  preamplifier and StrongARM latch part of the drawn core
# ---------------------------------------------------------------------------

namespace eval bs_latch {
    variable device
    variable generated
    variable base 0

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
# W and L in um as the schematic gives them, and the number of equal units
# that a matched device is drawn in. A pair shares one line.
    variable size
    array set size {
        XMIN/XMIP    {nfet_01v8_lvt  8     1     2}
        XMLP/XMLN    {pfet_01v8      8     2     8}
        XMPD         {pfet_01v8      4     2     4}
        XMPS         {nfet_01v8      2     2.2   1}
        XMT1-3       {nfet_01v8      2     2     1}
        XMT          {nfet_01v8      4     0.15  1}
        XM1/XM2      {nfet_01v8_lvt  3     0.6   2}
        XM3/XM4      {nfet_01v8      1     0.3   1}
        XM5/XM6      {pfet_01v8      1     0.15  1}
        XR1/XR2      {pfet_01v8      1.5   0.15  1}
        XR3/XR4      {pfet_01v8      0.75  0.15  1}
        XCI1N        {nfet_01v8      1.68  0.15  1}
        XCI1P        {pfet_01v8      1.68  0.15  1}
        XCI2N        {nfet_01v8      2.52  0.15  1}
        XCI2P        {pfet_01v8      5.04  0.15  1}
        XBN1N/XBP1N  {nfet_01v8      0.42  0.15  1}
        XBN1P/XBP1P  {pfet_01v8      1.68  0.15  1}
        XBN2N/XBP2N  {nfet_01v8      1.68  0.15  1}
        XBN2P/XBP2P  {pfet_01v8      1.26  0.15  1}
        XSN1/XSN3    {nfet_01v8      2     0.15  1}
        XSP1/XSP3    {pfet_01v8      2.5   0.15  1}
        XSN2/XSN4    {nfet_01v8      2     0.15  1}
        XSP2/XSP4    {pfet_01v8      1     0.15  1}
    }
}

# ---------------------------------------------------------------------------
# Drawing helpers, in um with y = 0 on the part's centre line
# ---------------------------------------------------------------------------
proc bs_latch::um {value} {
    return [format %.3fum $value]
}

proc bs_latch::rect {layer x1 y1 x2 y2} {
    variable base
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2) + $base}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2) + $base}]]
    paint $layer
}

# Manhattan path through the points, 0.26 um wide
proc bs_latch::wire {layer args} {
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
            [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
    }
}

proc bs_latch::via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 path with a via at each end
proc bs_latch::jumper {args} {
    via {*}[lrange $args 0 1]
    via {*}[lrange $args end-1 end]
    wire m2 {*}$args
}

# Two cuts side by side, where a connection lands on a supply rail
proc bs_latch::rail_via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.32}] [expr {$y - 0.16}] [expr {$x + 0.32}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.29}] [expr {$y - 0.13}] [expr {$x + 0.29}] [expr {$y + 0.13}]
}

# Jumper whose far end lands on a supply rail
proc bs_latch::drop {x1 y1 x2 y2} {
    via $x1 $y1
    rail_via $x2 $y2
    wire m2 $x1 $y1 $x2 $y2
}

# Substrate (p) or well (n) tap with contacts along its long side
proc bs_latch::tap {kind x1 y1 x2 y2} {
    set horizontal [expr {abs($x2 - $x1) >= abs($y2 - $y1)}]
    if {!$horizontal} {
        lassign [list $y1 $x1 $y2 $x2] x1 y1 x2 y2
    }
    set a [expr {min($x1, $x2)}]
    set b [expr {max($x1, $x2)}]
    set c [expr {($y1 + $y2) / 2.0}]
    set h [expr {abs($y2 - $y1) / 2.0}]
    foreach {layer u1 v1 u2 v2} [list ${kind}sc [expr {$a + 0.12}] -0.085 [expr {$b - 0.12}] 0.085 \
            li [expr {$a + 0.04}] -0.085 [expr {$b - 0.04}] 0.085 \
            ${kind}sd $a -$h $b $h \
            mcon [expr {$a + 0.2}] -0.085 [expr {$b - 0.2}] 0.085 \
            m1 $a -0.2 $b 0.2] {
        if {$horizontal} {
            rect $layer $u1 [expr {$c + $v1}] $u2 [expr {$c + $v2}]
        } else {
            rect $layer [expr {$c + $v1}] $u1 [expr {$c + $v2}] $u2
        }
    }
}

# Horizontal tap strip, 0.41 um wide, centred on y
proc bs_latch::rail {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
}

# Metal2 pad on the outline, labelled as a port
proc bs_latch::pad {name x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c m2
    port make
}

# ---------------------------------------------------------------------------
# Devices from the kit's generators
# ---------------------------------------------------------------------------
# Places a device with its gate centred on (x, y) and gate contacts on the
# top, bottom or both sides. Its two diffusion strips are l and r.
proc bs_latch::place {name type w l x y gate} {
    variable device
    variable generated
    variable base
    set key "$type $w $l $gate"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf 1 guard 0 \
            topc [expr {$gate ne "bottom"}] botc [expr {$gate ne "top"}]]
    }
    # The generator centres a cell on its bounding box, so a gate contacted
    # on one side only sits 0.155 um (NMOS) or 0.18 um (PMOS) off the origin.
    set offset [expr {[string match p* $type] ? 0.18 : 0.155}]
    set origin [expr {$gate eq "top" ? $y + $offset : $gate eq "bottom" ? $y - $offset : $y}]
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um [expr {$origin + $base}]]
    set device($name) [list $x $y $w $l]
}

proc bs_latch::row {prefix type w l x0 pitch gates} {
    set k 0
    foreach gate $gates {
        place $prefix$k $type $w $l [expr {$x0 + $k * $pitch}] 0 $gate
        incr k
    }
}

# Gate centre, strip centre (side l or r), and levels on side edge of a
# device (1 up, -1 down, 0 middle): via on a strip, strip end, gate contact
proc bs_latch::gx {name} { lindex $bs_latch::device($name) 0 }
proc bs_latch::gy {name} { lindex $bs_latch::device($name) 1 }
proc bs_latch::sx {name side} {
    lassign $bs_latch::device($name) x y w l
    expr {$x + ($side eq "r" ? 1 : -1) * ($l / 2.0 + 0.145)}
}
proc bs_latch::level {name edge beyond} {
    lassign $bs_latch::device($name) x y w l
    expr {$y + $edge * ($w / 2.0 + $beyond)}
}
proc bs_latch::sy {name edge} { level $name $edge -0.16 }
proc bs_latch::ey {name edge} { level $name $edge 0 }
proc bs_latch::py {name edge} { level $name $edge 0.275 }

# Strip extended in metal1 from its end on side edge to level y
proc bs_latch::extend {name side edge y} {
    wire m1 [sx $name $side] [ey $name $edge] [sx $name $side] $y
}

# Dummy: strips and both gate contacts joined in metal1
proc bs_latch::dummy {name} {
    lassign $bs_latch::device($name) x y w l
    set reach [expr {$l / 2.0 + 0.26}]
    set height [expr {$w / 2.0 + 0.39}]
    rect m1 [expr {$x - $reach}] [expr {$y - $height}] [expr {$x + $reach}] [expr {$y + $height}]
}

# ---------------------------------------------------------------------------
# Part
# ---------------------------------------------------------------------------
# Mirror image about the centre line: the upper half carries VA, LP, P, XN,
# SN and QP, the lower half VB, LN, Q, XP, SP and QN. Matched groups sit on
# the centre line as A B B A rows between dummies, A units wired upwards.
proc bs_latch::draw_part {} {
    variable size
    variable generated
    variable base
    array unset generated

    # Levels above the centre line
    set top       9.55
    set vdd_y     7.15
    set vss_y     4.6
    set lp_y      2.85
    set va_y      2.35
    set xn_y      4.95
    set t2        3.875
    set t1        3.375
    set t0        2.875
    set ck_y      2.275
    set island_y  1.025
    set sr_vss_y  1.1
    set ci_vss_y  -4.6
    set bus_y     -7.9
    set base $top

    set checking [drc status]
    drc off
    cellname create bs_core_latch
    load bs_core_latch
    foreach name [array names size] {
        lassign $size($name) type w l units
        set unit($name) [list $type [expr {double($w) / $units}] $l]
    }

    # -----------------------------------------------------------------------
    # Centre line: preamplifier tail, input pair and loads, clock inverters,
    # latch tail and input pair
    # -----------------------------------------------------------------------
    set abba {both top bottom bottom top both}
    row bias {*}$unit(XMT1-3) 3.8 2.9 {both both both}

    # The load bias's sink sits right of the tail, its drain clear of the
    # VA run above the tail
    place sink {*}$unit(XMPS) [expr {[gx bias2] + 3.6}] 0 bottom
    lassign $unit(XMIN/XMIP) type w l
    row input {*}$unit(XMIN/XMIP) [expr {max(12.5, [sx sink r] + 2.0)}] [expr {$l + 0.9}] $abba
    set island_left [expr {[sx input5 r] + 0.485}]
    set tap_left [expr {$island_left + 0.385}]

    # Loads in one row between dummies: the bias diode's units at both ends,
    # the sides' units as A B B A groups, every gate contacted on top
    lassign $unit(XMLP/XMLN) type w l
    set loads {d D D A B B A A B B A A B B A A B B A D D d}
    set x [expr {$tap_left + 1.095 + $l / 2.0}]
    set k 0
    array unset loadset
    foreach member $loads {
        place load$k {*}$unit(XMLP/XMLN) $x 0 top
        lappend loadset($member) load$k
        set x [expr {$x + $l + 0.9}]
        incr k
    }
    set load_last load[expr {$k - 1}]
    set tap_right [expr {[sx $load_last r] + 0.65}]
    set island_right [expr {$tap_right + 0.385}]
    set clk_x [expr {$island_right + 0.45}]
    set ci1 [expr {$clk_x + 1.2}]
    set ci2 [expr {$ci1 + 1.3}]
    foreach {stage x} [list 1 $ci1 2 $ci2] {
        lassign $unit(XCI${stage}P) type w l
        place ci${stage}p $type $w $l $x [expr {0.45 + $w / 2.0 + 0.275}] bottom
        lassign $unit(XCI${stage}N) type w l
        place ci${stage}n $type $w $l $x [expr {-0.45 - $w / 2.0 - 0.275}] top
    }
    place tail {*}$unit(XMT) [expr {$ci2 + 1.9}] 0 both
    lassign $unit(XM1/XM2) type w l
    row pair {*}$unit(XM1/XM2) [expr {[gx tail] + 0.8 + $l}] [expr {$l + 0.9}] $abba

    # -----------------------------------------------------------------------
    # Halves: StrongARM precharge, reset and cross-coupled devices, then the
    # isolating inverters and NAND, with NMOS gates on t0 and PMOS on t2
    # -----------------------------------------------------------------------
    set arm [expr {[gx pair5] - 3.5}]
    set cross1 [expr {[gx pair5] + 1.0}]
    set cross2 [expr {$cross1 + 1.5}]
    set col1 [expr {$cross2 + 1.2}]
    foreach s {1 -1} {
        set outer [expr {$s > 0 ? "top" : "bottom"}]
        set inner [expr {$s > 0 ? "bottom" : "top"}]
        foreach {role nmos pmos x} [list \
                precharge  {}           XR3/XR4      $arm \
                reset      {}           XR1/XR2      [expr {$arm + 1.2}] \
                cross      XM3/XM4      XM5/XM6      [expr {$arm + 2.4}] \
                col1       XBN1N/XBP1N  XBN1P/XBP1P  $col1 \
                col2       XBN2N/XBP2N  XBN2P/XBP2P  [expr {$col1 + 1.4}] \
                col3       XSN1/XSN3    XSP1/XSP3    [expr {$col1 + 2.8}] \
                col4       XSN2/XSN4    XSP2/XSP4    [expr {$col1 + 4.2}]] {
            if {$nmos ne ""} {
                lassign $unit($nmos) type w l
                place ${role}n$s $type $w $l $x [expr {$s * ($t0 - $w / 2.0 - 0.275)}] $outer
            }
            lassign $unit($pmos) type w l
            place ${role}p$s $type $w $l $x [expr {$s * ($t2 + $w / 2.0 + 0.275)}] $inner
        }
    }
    set q1 [expr {[gx col4n1] + 1.0}]
    set q2 [expr {$q1 + 1.0}]
    set qp_y [gy col4p1]
    set band_right [expr {[gx col4p1] + 0.6}]
    set right [expr {max($band_right + 2.0, $q2 + 2.0)}]

    select top cell
    foreach instance [instance list children] {
        flatten -doinplace $instance
    }
    select clear
    foreach key [array names generated] {
        cellname delete $generated($key)
    }

    # -----------------------------------------------------------------------
    # Wells, taps and rails
    # -----------------------------------------------------------------------
    rect nwell $island_left -1.45 $island_right 1.45
    foreach x [list $tap_left $tap_right] {
        tap n [expr {$x - 0.205}] -1.2 [expr {$x + 0.205}] 1.2
    }
    # The clock inverters' PMOS keep a well of their own, so that the wells
    # of the halves, which hold XM5 and XM6, are mirror images
    rect nwell [expr {$island_right - 0.1}] 0.2 [expr {$ci2 + 0.545}] [expr {$vdd_y + 0.4}]
    rail n [expr {$island_right + 0.1}] [expr {$ci2 + 0.345}] $vdd_y
    set well_left [expr {$ci2 + 1.9}]
    rail p [expr {$ci1 - 0.4}] [expr {$ci2 + 0.4}] $ci_vss_y
    wire m1 [expr {$ci1 - 0.4}] $ci_vss_y [sx tail l] $ci_vss_y

    # The SR stage's VSS riser runs between the QP and QN crossings and on
    # above the QP run, so that both outputs see the same neighbours.
    set sr_riser [expr {$q1 + 0.5}]
    wire m1 [sx bias2 r] $bus_y $sr_riser $bus_y
    drop $sr_riser 0 $sr_riser $bus_y
    wire m2 $sr_riser 0 $sr_riser [expr {$qp_y + 0.6}]

    # One substrate rail on the centre line serves both halves' columns,
    # so that their wide NMOS fit between it and the gate lines.
    set sr_join [expr {$col1 - 0.7}]
    rail p [expr {$col1 - 0.4}] [expr {[gx col4n1] + 0.6}] 0
    wire m1 $sr_join 0 $sr_riser 0
    wire m1 $sr_join -$sr_vss_y $sr_join $sr_vss_y
    foreach s {1 -1} {
        set y [expr {$s * $vdd_y}]
        rect nwell $well_left [expr {$s * 3.5}] $band_right [expr {$s * ($vdd_y + 0.4)}]
        rail n [expr {$well_left + 0.2}] [expr {$band_right - 0.2}] $y
        wire m1 [expr {$tap_left - 0.2}] $y $band_right $y
        rail p 2.0 [expr {$island_right - 0.5}] [expr {$s * $vss_y}]
        set y [expr {$s * $sr_vss_y}]
        wire m1 [gx pair5] $y $sr_join $y
    }

    # VSS shields on both sides of the XN and XP crossing. Unshielded, the
    # crossing coupled more to P than to Q, which moved the offset by 5 mV
    # at the preamplifier input.
    foreach x [list [expr {$cross1 - 0.5}] [expr {$cross2 + 0.5}]] {
        via $x $sr_vss_y
        via $x -$sr_vss_y
        wire m2 $x -2.6 $x 2.6
    }
    foreach name [list input0 input5 {*}$loadset(d) pair0 pair5] {
        dummy $name
    }

    # -----------------------------------------------------------------------
    # Preamplifier
    # -----------------------------------------------------------------------
    # Tail gates from NB, sources to both rails, drains and pair sources on S
    set nb_x [expr {[sx bias0 l] - 0.55}]
    jumper $nb_x -[py bias0 1] $nb_x [py bias0 1]
    wire m2 0.5 0 $nb_x 0
    foreach name {bias0 bias1 bias2 input1 input2 input3 input4} side {l r l l r l r} {
        via [sx $name $side] 0
    }
    wire m2 [sx bias0 l] 0 [sx input4 r] 0
    wire m1 [sx sink r] 0 [sx input0 l] 0
    jumper [sx bias2 r] -$vss_y [sx bias2 r] $bus_y
    wire m1 $nb_x [py bias0 -1] [gx sink] [py bias0 -1]
    # Load rows: drain sides, sources and dummies to VDD below, and the gates
    # with the diode's drains on PBP above, which runs over the input pair to
    # the sink
    set n 0
    set k 0
    foreach member $loads {
        set name load$k
        incr k
        if {$member eq "d"} {
            rect m1 [expr {[gx $name] - 0.2}] -$island_y [expr {[gx $name] + 0.2}] 0
            continue
        }
        set drain_side($name) [expr {$n % 2 ? "l" : "r"}]
        set source [expr {$n % 2 ? "r" : "l"}]
        incr n
        jumper [sx $name $source] 0 [sx $name $source] -$island_y
    }
    # An n-tap run below the row keeps every unit within reach of a tap
    rail n [expr {$tap_left + 0.5}] [expr {$tap_right - 0.5}] -$island_y
    jumper [expr {$tap_left + 0.8}] -$island_y [expr {$tap_left + 0.8}] -$vdd_y
    set first [lindex $loadset(D) 0]
    set last [lindex $loadset(D) end]
    wire m1 [gx $first] [py $first 1] [gx $last] [py $first 1]
    foreach name $loadset(D) {
        extend $name $drain_side($name) 1 [py $name 1]
    }
    set pbp_y 3.6
    jumper [gx $first] [py $first 1] [gx $first] $pbp_y
    jumper [sx sink l] [sy sink 1] [sx sink l] $pbp_y
    jumper [sx sink r] [sy sink -1] [sx sink r] -$vss_y
    wire m1 [sx sink l] $pbp_y [gx $first] $pbp_y

    foreach s {1 -1} {
        wire m1 $nb_x [py bias0 $s] [gx bias2] [py bias0 $s]
        foreach {name side} {bias0 r bias1 l bias2 r} {
            jumper [sx $name $side] [sy $name $s] [sx $name $side] [expr {$s * $vss_y}]
        }
        jumper [gx input5] [expr {[py input5 $s] + $s * 0.06}] [gx input5] [expr {$s * $vss_y}]

        # VA on top, VB below, in metal2 over the left dummy
        set y [expr {$s * $va_y}]
        set x [expr {[sx sink r] + 0.555}]
        via 0.5 $y
        wire m1 0.5 $y $x $y
        jumper $x $y [gx input1] $y
        wire m1 [gx input1] [py input1 $s] [gx input4] [py input1 $s]

        # LP on top, LN below: pair drains, load drains, latch gates
        set y [expr {$s * $lp_y}]
        set drains [expr {$s > 0 ? {input1 r input4 l} : {input2 l input3 r}}]
        foreach {name side} $drains {
            jumper [sx $name $side] [sy $name $s] [sx $name $side] $y
        }
        # Drains alternate sides along the row, sources rise to the island's
        # VDD run below the centre line
        foreach name $loadset([expr {$s > 0 ? "A" : "B"}]) {
            set side $drain_side($name)
            jumper [sx $name $side] 0 [sx $name $side] $y
        }
        jumper $tap_left [expr {$s * $island_y}] $tap_left [expr {$s * $vdd_y}]

        # Metal2 over the clock inverters, whose sources rise in metal1
        set x1 [expr {$clk_x + 0.5}]
        set x2 [expr {$ci2 + 0.7}]
        wire m1 [sx input1 r] $y $x1 $y
        jumper $x1 $y $x2 $y
        wire m1 $x2 $y [gx pair1] $y
        jumper [gx pair1] $y [gx pair1] [expr {[py pair1 $s] + $s * 0.175}]
        wire m1 [gx pair1] [py pair1 $s] [gx pair4] [py pair1 $s]
        set x [expr {([gx load10] + [gx load11]) / 2.0}]
        via $x $y
        wire m2 $x $y $x [expr {$s * ($top - 0.5)}]
    }

    # -----------------------------------------------------------------------
    # Clock inverters: CLK from the bottom edge, CK to the tail and resets
    # -----------------------------------------------------------------------
    foreach stage {1 2} {
        wire m1 [gx ci${stage}p] -0.45 [gx ci${stage}p] 0.45
        jumper [sx ci${stage}p r] [sy ci${stage}p -1] [sx ci${stage}n r] [sy ci${stage}n 1]
        extend ci${stage}p l 1 $vdd_y
        extend ci${stage}n l -1 $ci_vss_y
    }
    wire m1 [gx ci2p] 0 [expr {[gx ci2p] - 0.55}] 0
    via [expr {[gx ci2p] - 0.55}] 0
    wire m2 [expr {[gx ci2p] - 0.55}] 0 [sx ci1p r] 0

    # CLK crosses LN on its way in, so it runs on across LP as well to
    # keep its kick on the latch inputs common-mode.
    via $clk_x 0
    wire m2 $clk_x [expr {0.5 - $top}] $clk_x [expr {$lp_y + 1.2}]
    wire m1 $clk_x 0 [gx ci1p] 0
    set ck_x [expr {$ci2 + 1.2}]
    foreach s {1 -1} {
        set drain [expr {$s > 0 ? "ci2p" : "ci2n"}]
        wire m1 [sx $drain r] [expr {$s * $ck_y}] [gx tail] [expr {$s * $ck_y}]
        jumper $ck_x [expr {$s * $ck_y}] $ck_x [expr {$s * $t2}]
    }

    # -----------------------------------------------------------------------
    # StrongARM
    # -----------------------------------------------------------------------
    foreach {name side} {tail r pair1 l pair2 r pair3 l pair4 r} {
        via [sx $name $side] 0
    }
    wire m2 [sx tail r] 0 [sx pair4 r] 0
    drop [sx tail l] [sy tail -1] [sx tail l] $bus_y
    rail_via [sx tail l] $ci_vss_y
    foreach s {1 -1} {
        set m [expr {-$s}]
        set y0 [expr {$s * $t0}]
        set y1 [expr {$s * $t1}]
        set y2 [expr {$s * $t2}]

        # Left dummy to the tail source, over the tail drain
        jumper [gx pair0] [expr {$s * 1.2}] [sx tail l] [expr {$s * 1.2}]

        # P on top, Q below: pair drains, pull-down source, precharge drain
        set y [sy pair1 $s]
        set drains [expr {$s > 0 ? {pair1 r pair4 l} : {pair2 l pair3 r}}]
        foreach {name side} $drains {
            via [sx $name $side] $y
        }
        wire m2 [sx pair1 r] $y [sx crossn$s l] $y
        foreach {name side edge} [list crossn$s l $m prechargep$s r 0] {
            via [sx $name $side] [sy $name $edge]
            wire m2 [sx $name $side] [sy $name $edge] [sx $name $side] $y
        }

        # XN on top, XP below: drains, crossing and isolating inverter
        set y [expr {$s * $xn_y}]
        via [sx crossp$s r] $y
        jumper [sx resetp$s r] [sy resetp$s 0] [sx resetp$s r] $y \
            [sx crossp$s r] $y [sx crossn$s r] [sy crossn$s $s]
        # XN stays at the pull-up level up to the inverter, because on t1 it
        # ran over the other half's gate line and coupled to XP.
        set tab [expr {[gx col1n$s] - 0.7}]
        jumper [sx crossp$s r] $y $tab $y $tab $y1
        wire m1 $tab $y1 [gx col1n$s] $y1
        set x [expr {$s > 0 ? $cross1 : $cross2}]
        via $x [expr {$m * $t0}]
        wire m2 $x $y $x [expr {$m * $t0}]

        # Gates of the cross-coupled devices from the other half
        wire m1 $cross2 $y0 [gx crossn$s] $y0 [gx crossn$s] $y2

        # CK to the resets
        wire m1 $ck_x $y2 [gx resetp$s] $y2
        foreach role {crossp resetp prechargep} {
            extend $role$s l $s [expr {$s * $vdd_y}]
        }
    }

    # -----------------------------------------------------------------------
    # Isolating inverters and NAND SR stage
    # -----------------------------------------------------------------------
    foreach s {1 -1} {
        set m [expr {-$s}]
        set y1 [expr {$s * $t1}]
        foreach k {1 2 3 4} {
            wire m1 [gx col${k}n$s] [expr {$s * $t0}] [gx col${k}n$s] [expr {$s * $t2}]
        }

        # XNB and SN: drains to the next gate, landing beside it
        foreach k {1 2} {
            set next col[expr {$k + 1}]n$s
            jumper [sx col${k}n$s r] [sy col${k}n$s $s] [sx col${k}p$s r] [sy col${k}p$s $m]
            wire m2 [sx col${k}n$s r] $y1 [expr {[gx $next] - 0.7}] $y1
            via [expr {[gx $next] - 0.7}] $y1
            wire m1 [expr {[gx $next] - 0.7}] $y1 [gx $next] $y1
        }

        # QP on top, QN below: NAND drains, pad and the other NAND's gates
        set y [expr {$s * $qp_y}]
        via [sx col3p$s l] $y
        via [sx col4p$s r] $y
        jumper [sx col3n$s l] [sy col3n$s $s] [sx col3p$s l] $y $q1 $y
        wire m1 $q1 $y [expr {$right - 0.5}] $y
        via [expr {$right - 0.5}] $y
        set x [expr {$s > 0 ? $q1 : $q2}]
        jumper $x $y $x [expr {$m * $t1}]
        wire m1 [gx col4n$s] [expr {$m * $t1}] $q2 [expr {$m * $t1}]
        wire m1 [sx col3n$s r] [gy col3n$s] [sx col4n$s l] [gy col3n$s]
        foreach {name side} {col1n l col2n l col4n r} {
            extend $name$s $side $m 0
        }
        foreach {name side} {col1p l col2p l col3p r col4p l} {
            extend $name$s $side $s [expr {$s * $vdd_y}]
        }
    }

    # -----------------------------------------------------------------------
    # Pads, in the order of the schematic's ports
    # -----------------------------------------------------------------------
    set lp_pad [expr {([gx load10] + [gx load11]) / 2.0}]
    set vdd_pad [gx col2p1]
    set vss_pad [expr {$lp_pad - 3.0}]
    rail_via $vdd_pad $vdd_y
    wire m2 $vdd_pad $vdd_y $vdd_pad [expr {$top - 0.5}]
    rail_via $vss_pad $bus_y
    wire m2 $vss_pad $bus_y $vss_pad [expr {0.5 - $top}]
    set edge [expr {$top - 0.5}]
    set end [expr {$right - 0.5}]
    foreach {name x y} [list VDD $vdd_pad $edge VSS $vss_pad -$edge VA 0.5 $va_y \
            VB 0.5 -$va_y LP $lp_pad $edge LN $lp_pad -$edge NB 0.5 0 \
            CLK $clk_x -$edge QP $end $qp_y QN $end -$qp_y] {
        pad $name [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    if {$checking} {drc on}
}

# ---------------------------------------------------------------------------
# Entry point: draws and saves bs_core_latch in the current directory
# ---------------------------------------------------------------------------
proc draw_bs_core_latch {} {
    bs_latch::draw_part
    save bs_core_latch
}
