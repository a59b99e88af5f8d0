# ---------------------------------------------------------------------------
# wilson.tcl  Wilson pair of the core, drawn in Magic
# ---------------------------------------------------------------------------

namespace eval wilson {

# ---------------------------------------------------------------------------
# Device sizes of bs_wilson: kit device, w, l (um)
# ---------------------------------------------------------------------------
variable size
array set size {
    M1    {nfet_01v8_lvt  20    4}
    M2    {nfet_01v8_lvt  20    4}
    M3    {nfet_01v8_lvt   8    1}
    CC    {nfet_01v8       8    5.5}
    ML    {pfet_01v8       6    6}
    MF    {nfet_01v8       8    2}
    MFS   {nfet_01v8       4    4}
    MB    {pfet_01v8     7.5    6}
    MLR   {pfet_01v8       6    6}
    MFR   {nfet_01v8       8    2}
    MFRS  {nfet_01v8       4    4}
    MRS   {nfet_01v8       0.42 8}
    MC1   {nfet_01v8       2    1}
    MC2   {nfet_01v8       2    1}
    CDR   {nfet_01v8       4    4}
    MCT   {nfet_01v8       2    2}
}

# ---------------------------------------------------------------------------
# Small devices of a stage, left to right above its rows
# ---------------------------------------------------------------------------
# Columns: device, orientation, the nets of gate, drain and source, and what
# is drawn right after the device. Gates come down to a channel track,
# sources and drains go up to a stage track or to the VSS rail, and a drain
# named "gate" is tied to its own gate.
variable small {
    MC1   0   VA  gate  T    -
    MCT   0   NB  T     VSS  -
    MC2   h   DR  VDD   T    -
    MFS   h   NB  G     VSS  G
    MF    h   VA  VDD   G    -
    MFR   0   DR  VDD   GR   -
    MFRS  0   NB  GR    VSS  -
    MLR   90  GR  DR    VDD  -
    MRS   0   NB  DR    VSS  DR
    CDR   0   DR  VSS   VSS  -
}

# ---------------------------------------------------------------------------
# Geometry of the kit's device generators, um
# ---------------------------------------------------------------------------
variable kit
set kit(contact)    0.145   ;# gate edge to source or drain strip
set kit(ngate)      0.275   ;# diffusion edge to gate strip, nfet
set kit(pgate)      0.32    ;# diffusion edge to gate strip, pfet
set kit(cap)        0.165   ;# gate strip to the end of the poly
set kit(extension)  0.13    ;# poly beyond the diffusion, no contact
set kit(ringx)      1.43    ;# tap ring centres beyond the gate length
set kit(ringy)      0.69    ;# tap ring centres beyond the poly ends
set kit(well)       0.265   ;# well edge beyond a tap ring centre
set kit(strip)      0.115   ;# half width of a strip's metal1

# ---------------------------------------------------------------------------
# Routing, um
# ---------------------------------------------------------------------------
variable via      0.32
variable track    0.36
variable spacing  0.6

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
variable side     1
variable yc       0.0
variable count    0
variable cells    [dict create]

proc um {value} { return "[format %.3f $value]um" }

# x runs along the part, v away from the centre line into the stage drawn
proc y {v} {
    variable side
    variable yc
    return [expr {$yc + $side * $v}]
}

proc area {x1 v1 x2 v2} {
    set y1 [y $v1]
    set y2 [y $v2]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 v1 x2 v2} {
    area $x1 $v1 $x2 $v2
    paint $layer
}

proc square {layer x v half} {
    rect $layer [expr {$x - $half}] [expr {$v - $half}] [expr {$x + $half}] [expr {$v + $half}]
}

proc wire {layer x1 v1 x2 v2} {
    rect $layer [expr {min($x1, $x2) - 0.13}] [expr {min($v1, $v2) - 0.13}] \
                [expr {max($x1, $x2) + 0.13}] [expr {max($v1, $v2) + 0.13}]
}

proc hline {xs v} {
    variable track
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$v - $track / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$v + $track / 2}]
}

proc via1 {x v} {
    variable via
    square metal1 $x $v [expr {$via / 2}]
    square metal2 $x $v [expr {$via / 2}]
    square via1 $x $v 0.13
}

proc tap {x v} {
    variable via
    square mcon $x $v 0.085
    square metal1 $x $v [expr {$via / 2}]
}

proc stack {x v} { tap $x $v ; via1 $x $v }

# Metal1 riser between two metal2 tracks
proc jumper {x v1 v2} {
    wire metal1 $x $v1 $x $v2
    via1 $x $v1
    via1 $x $v2
}

# Offsets from a gate centre: source or drain strip, gate strip, tap ring
proc strip {l} { variable kit ; expr {$l / 2 + $kit(contact)} }
proc ringx {l} { variable kit ; expr {($l + $kit(ringx)) / 2} }

proc gate {type w} {
    variable kit
    return [expr {$w / 2 + ([string match pfet* $type] ? $kit(pgate) : $kit(ngate))}]
}

proc ringy {type w {contacts 2}} {
    variable kit
    set poly [expr {[gate $type 0] + $kit(cap)}]
    return [expr {($w + $contacts * $poly + (2 - $contacts) * $kit(extension) + $kit(ringy)) / 2}]
}

# One kit device with its gate centre at x v, copied flat into the part.
# orient is 0, h (drain east) or 90 (drain towards the outer edge).
proc device {type w l x v orient args} {
    variable kit
    variable side
    variable count
    variable cells
    set params [dict create w $w l $l nf 1 topc 1 botc 1 {*}$args]
    set key "$type $params"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    }
    set shift [expr {([dict get $params botc] - [dict get $params topc]) \
                     * ([gate $type 0] + $kit(cap) - $kit(extension)) / 2}]
    if {$side < 0} {
        set orient [dict get {0 v h 180 90 90v} $orient]
    }
    getcell [dict get $cells $key] $orient child 0 0 parent [um $x] [um [y [expr {$v - $shift}]]]
    identify wilson_[incr count]
    flatten -doinplace wilson_$count
}

# Strip at x tied to the gate strip at offset gate on side s of a device
proc bridge {x xgate l w gate s {v 0}} {
    variable kit
    set edge  [expr {$x < $xgate ? $xgate - $l / 2 + 0.2 : $xgate + $l / 2 - 0.2}]
    set outer [expr {$x < $xgate ? $x - $kit(strip) : $x + $kit(strip)}]
    rect metal1 $outer [expr {$v + $s * ($w / 2 - 0.3)}] $edge [expr {$v + $s * ($gate + $kit(strip))}]
}

# Row of fingers on the centre line, each array mirrored about its middle.
# A role gives the device, its stage (1 above, -1 below, 0 for a dummy),
# the row track of its drain and any more generator parameters.
proc row {x pitch arrays roles} {
    variable type
    variable w
    variable l
    variable rows
    variable rowx
    foreach array $arrays {
        set n [llength $array]
        for {set i 0} {$i < $n} {incr i} {
            lassign [dict get $roles [lindex $array $i]] name s drain extra
            set finger [expr {$w($name) / 2}]
            set offset [gate $type($name) $finger]
            set flip [expr {$i >= $n / 2}]
            device $type($name) $finger $l($name) $x 0 [expr {$flip ? "h" : "0"}] guard 1 {*}$extra
            set xdrain [expr {$flip ? $x + [strip $l($name)] : $x - [strip $l($name)]}]
            set xsource [expr {2 * $x - $xdrain}]
            via1 $xsource 0
            stack [expr {$x - $pitch / 2}] 0
            if {$s == 0} {
                foreach end {1 -1} {
                    bridge $xdrain $x $l($name) $finger $offset $end
                    bridge $xsource $x $l($name) $finger $offset $end
                }
                via1 $xdrain 0
            } elseif {$drain eq "gate"} {
                bridge $xdrain $x $l($name) $finger $offset $s
            } else {
                via1 $xdrain [expr {$s * $rows($drain)}]
                lappend rowx($drain) $xdrain
            }
            if {$s != 0} {
                via1 $x [expr {$s * $offset}]
                lappend rowx($name) $x
            }
            set x [expr {$x + $pitch}]
        }
    }
    stack [expr {$x - $pitch / 2}] 0
}

}

# ---------------------------------------------------------------------------
# The part
# ---------------------------------------------------------------------------
proc draw_bs_core_wilson {} {
    namespace eval wilson {
        set cell bs_core_wilson
        catch { cellname delete $cell }
        cellname create $cell
        load $cell
        box values 0 0 0 0
        set side 1
        set count 0
        unset -nocomplain rowx channelx upperx

        # Sizes as reals, so that no half is truncated
        foreach name [array names size] {
            lassign $size($name) type($name) sizew sizel
            set w($name) [expr {double($sizew)}]
            set l($name) [expr {double($sizel)}]
        }

        # Rows on the centre line
        set mirror(order) {d A1 A2 B1 B2 B2 B1 A2 A1 d}
        set pmos(order)   {{dL LA LB LB LA dL} {dB BA BB BB BA dB}}
        set mirror(count) [llength $mirror(order)]
        set pmos(count)   [llength [concat {*}$pmos(order)]]
        set mirror(finger) [expr {$w(M1) / 2}]
        set mirror(pitch)  [expr {2 * [ringx $l(M1)]}]
        set mirror(gate)   [gate $type(M1) $mirror(finger)]
        set pmos(load)     [expr {$w(ML) / 2}]
        set pmos(bleed)    [expr {$w(MB) / 2}]
        set pmos(finger)   [expr {max($pmos(load), $pmos(bleed))}]
        set pmos(pitch)    [expr {2 * [ringx $l(ML)]}]
        set rows(IN)       [expr {$mirror(finger) / 4}]
        set rows(OUT)      0.55

        # Channel tracks, small devices and the tracks above them
        set base [expr {max([ringy $type(M1) $mirror(finger)], [ringy $type(MB) $pmos(finger)]) \
                        + $kit(well) + 0.55}]
        foreach net {VA NB PBL DR} i {0 1 2 3} {
            set channel($net) [expr {$base + $i * $spacing}]
        }
        set gateline [expr {$channel(DR) + 0.865}]
        set tall [tcl::mathfunc::max $w(MC1) $w(MCT) $w(MC2) $w(MFS) $w(MF) $w(MFR) $w(MFRS) $w(MRS)]
        set upper(signal) [expr {$gateline + $tall + 1.335}]
        set upper(VDD)    [expr {$upper(signal) + 0.7}]
        set rail          [expr {$upper(VDD) + 0.9}]

        # Columns, left to right
        set join(NB)      1.5
        set join(PBL)     2.1
        set spine         2.8
        set cap(half)     [expr {[ringx $l(CC)] + $kit(well)}]
        set cap(x)        [expr {3.52 + $cap(half)}]
        set cap(v)        [expr {0.25 + [ringy $type(CC) $w(CC) 1] + $kit(well) + 0.155}]
        set mirror(start) [expr {$cap(x) + $cap(half) + 0.44 + $mirror(pitch) / 2 + $kit(well)}]
        set mirror(end)   [expr {$mirror(start) + ($mirror(count) - 1) * $mirror(pitch)}]
        set pmos(start)   [expr {$mirror(end) + $mirror(pitch) / 2 + 1.585 + $pmos(pitch) / 2}]
        set pmos(end)     [expr {$pmos(start) + ($pmos(count) - 1) * $pmos(pitch)}]
        set width         [expr {$pmos(end) + $pmos(pitch) / 2 + $kit(well) + 2.0}]
        set xsupply       [expr {$width - 1.4}]
        set xout  [expr {($mirror(end) + $mirror(pitch) / 2 + $pmos(start) - $pmos(pitch) / 2) / 2}]
        set xload  [expr {$pmos(start) + ($pmos(count) / 4 - 0.5) * $pmos(pitch)}]
        set xbleed [expr {$pmos(start) + ($pmos(count) * 3 / 4 - 0.5) * $pmos(pitch)}]

        # M3 lies on its side in the island, its gate strip over a ring side
        # of the mirror row, so that IN and X rise between two fingers
        set xinput [expr {$mirror(start) + ($mirror(count) - 3.5) * $mirror(pitch)}]
        set xnode  [expr {$xinput + $mirror(pitch)}]
        set island(x)      [expr {$xinput + [gate $type(M3) $w(M3)]}]
        set island(dx)     [expr {[ringy $type(M3) $w(M3)] + $kit(well) + 1.33}]
        set island(dy)     [expr {[ringx $l(M3)] + $kit(well) + 1.33}]
        set island(bottom) [expr {$channel(DR) + 0.3}]
        set island(v)      [expr {$island(bottom) + $island(dy)}]
        set half [expr {max($rail + 2.6, $island(bottom) + 2 * $island(dy) + 0.4 + 2.0)}]
        set yc $half

        # -------------------------------------------------------------------
        # Wilson mirror row
        # -------------------------------------------------------------------
        # One-dimensional common centroid: dummy, A1 A2 B1 B2 B2 B1 A2 A1,
        # dummy, each device as two fingers of half its width. Every finger
        # sits in its own tap ring, shared with its neighbours. Stage A takes
        # its gates and drains at the top, stage B at the bottom.
        row $mirror(start) $mirror(pitch) [list $mirror(order)] \
            [dict create d {M1 0} A1 {M1 1 IN} A2 {M2 1 gate} B1 {M1 -1 IN} B2 {M2 -1 gate}]
        hline [list $spine [expr {$mirror(end) + $mirror(pitch) / 2}]] 0
        set inend [expr {[tcl::mathfunc::max {*}$rowx(IN) $xinput] + 0.2}]
        foreach s {1 -1} {
            rect metal2 0 [expr {$s * $rows(IN) - $track / 2}] $inend [expr {$s * $rows(IN) + $track / 2}]
            hline [concat $rowx(M1) $rowx(M2) $xnode] [expr {$s * $mirror(gate)}]
        }

        # -------------------------------------------------------------------
        # Loads and bleeds
        # -------------------------------------------------------------------
        # Two one-dimensional common-centroid pairs with dummies in one row:
        # loads d LA LB LB LA d, bleeds d BA BB BB BA d, each device as two
        # fingers. The loads' tap rings are stretched to the bleeds' height
        # so that the shared ring sides line up.
        set stretch [list set_y_to_guard [expr {0.345 + ($pmos(finger) - $pmos(load)) / 2}]]
        row $pmos(start) $pmos(pitch) $pmos(order) \
            [dict create dL [list ML 0 - $stretch] LA [list ML 1 OUT $stretch] \
                         LB [list ML -1 OUT $stretch] dB {MB 0} BA {MB 1 OUT} BB {MB -1 OUT}]
        set offset(ML) [gate $type(ML) $pmos(load)]
        set offset(MB) [gate $type(MB) $pmos(bleed)]
        hline [list [expr {$pmos(start) - $pmos(pitch) / 2}] $xsupply] 0
        foreach s {1 -1} {
            rect metal2 [expr {$xout - 0.2}] [expr {$s * $rows(OUT) - $track / 2}] \
                        $width [expr {$s * $rows(OUT) + $track / 2}]
            foreach name {ML MB} { hline $rowx($name) [expr {$s * $offset($name)}] }
        }

        # -------------------------------------------------------------------
        # Stage A above the centre line, stage B its mirror image below
        # -------------------------------------------------------------------
        foreach side {1 -1} {
            # Compensation capacitor
            device $type(CC) $w(CC) $l(CC) $cap(x) $cap(v) 0 guard 1 topc 0
            foreach s {-1 1} {
                set plate [expr {$cap(x) + $s * [strip $l(CC)]}]
                via1 $plate $cap(v)
                rect li [expr {$plate - $s * 0.085}] [expr {$cap(v) - 0.3}] \
                        [expr {$cap(x) + $s * ([ringx $l(CC)] + 0.085)}] [expr {$cap(v) + 0.3}]
            }
            hline [list $spine [expr {$cap(x) + [strip $l(CC)]}]] $cap(v)
            wire metal1 $cap(x) [expr {$cap(v) - [gate $type(CC) $w(CC)]}] $cap(x) $rows(IN)
            via1 $cap(x) $rows(IN)

            # M3 in its own isolated p-well, body on X
            set xm $island(x)
            set vm $island(v)
            set drain [expr {$vm + [strip $l(M3)]}]
            set source [expr {$vm - [strip $l(M3)]}]
            area [expr {$xm - $island(dx)}] $island(bottom) [expr {$xm + $island(dx)}] \
                 [expr {$island(bottom) + 2 * $island(dy)}]
            sky130::deep_nwell_draw
            rect pwell [expr {$xm - $island(dx) + 1.03}] [expr {$island(bottom) + 1.03}] \
                       [expr {$xm + $island(dx) - 1.03}] [expr {$island(bottom) + 2 * $island(dy) - 1.03}]
            device $type(M3) $w(M3) $l(M3) $xm $vm 90 guard 1
            rect li [expr {$xm - 0.3}] [expr {$vm - [ringx $l(M3)] - 0.085}] \
                    [expr {$xm + 0.3}] [expr {$source + 0.085}]
            rect metal1 [expr {$xinput - $kit(strip)}] $rows(IN) [expr {$xinput + $kit(strip)}] $vm
            via1 $xinput $rows(IN)
            wire metal1 $xnode $mirror(gate) $xnode $source
            via1 $xnode $mirror(gate)

            # VA around M3 to its drain
            set xround [expr {$xm + [gate $type(M3) $w(M3)] + $kit(strip) + 0.31}]
            set xdrop  [expr {$xm + $w(M3) / 2 - 1.05}]
            set over   [expr {$drain + 0.55}]
            wire metal1 $xround $channel(VA) $xround $over
            wire metal1 $xdrop $over $xround $over
            wire metal1 $xdrop $drain $xdrop $over
            via1 $xround $channel(VA)
            lappend channelx(VA) $xround

            # The island's tap stays on metal1, because the VSS rail passes
            # over it, and drops to the VDD track
            set ringtop [expr {$island(bottom) + 2 * $island(dy) + 0.03}]
            tap [expr {$xm - 2}] $ringtop
            wire metal1 [expr {$xm - 2}] $upper(VDD) [expr {$xm - 2}] $ringtop
            via1 [expr {$xm - 2}] $upper(VDD)

            # Row tracks to the channel
            jumper $xout $rows(OUT) $channel(VA)
            lappend channelx(VA) $xout
            jumper $xbleed $offset(MB) $channel(PBL)

            # Small devices
            set ringbase [expr {$gateline - 0.51}]
            set x [expr {$xm + $island(dx) + 1.55}]
            foreach {name orient gate drain source after} $small {
                if {$orient eq "90"} {
                    # Replica load on its side: gate and drain to their
                    # tracks, source to its own tap ring
                    set halfwidth [expr {[ringy $type($name) $w($name)] + $kit(well)}]
                    set x [expr {$x + 0.6 + $halfwidth}]
                    set centre [expr {$ringbase + [ringx $l($name)]}]
                    device $type($name) $w($name) $l($name) $x $centre 90 guard 1
                    set xgate [expr {$x - [gate $type($name) $w($name)]}]
                    set reach [expr {min($upper(signal), $centre + $l($name) / 2 - 0.2)}]
                    wire metal1 $xgate $reach $xgate $upper(signal)
                    via1 $xgate $upper(signal)
                    lappend upperx($gate) $xgate
                    set xdrain [expr {$x + 0.8}]
                    wire metal1 $xdrain $upper(signal) $xdrain [expr {$centre + [strip $l($name)]}]
                    via1 $xdrain $upper(signal)
                    lappend upperx($drain) $xdrain
                    rect li [expr {$x - 0.3}] [expr {$ringbase - 0.085}] \
                            [expr {$x + 0.3}] [expr {$centre - [strip $l($name)] + 0.085}]
                    set xtap [expr {$x + $halfwidth - $kit(well)}]
                    set reach [expr {min($upper(VDD), $centre + [ringx $l($name)] - 0.2)}]
                    tap $xtap $reach
                    wire metal1 $xtap $reach $xtap $upper(VDD)
                    via1 $xtap $upper(VDD)
                    set x [expr {$x + $halfwidth + 1.0}]
                    continue
                }
                set halfwidth [expr {[ringx $l($name)] + $kit(well)}]
                if {$after eq "G"} { set x [expr {max($x, $xload - 0.45 - 2 * $halfwidth)}] }
                set x [expr {$x + $halfwidth}]
                set centre [expr {$gateline + [gate $type($name) $w($name)]}]
                device $type($name) $w($name) $l($name) $x $centre $orient guard 1 topc 0
                set xat(drain)  [expr {$orient eq "h" ? $x + [strip $l($name)] : $x - [strip $l($name)]}]
                set xat(source) [expr {2 * $x - $xat(drain)}]
                wire metal1 $x $gateline $x $channel($gate)
                via1 $x $channel($gate)
                lappend channelx($gate) $x
                foreach terminal {drain source} {
                    set net [set $terminal]
                    set xstrip $xat($terminal)
                    if {$net eq "gate"} {
                        bridge $xstrip $x $l($name) $w($name) [expr {$centre - $gateline}] -1 $centre
                        continue
                    }
                    switch $net {
                        VSS     { set v [expr {$rail + 0.5}] }
                        VDD     { set v $upper(VDD) }
                        default { set v $upper(signal) ; lappend upperx($net) $xstrip }
                    }
                    rect metal1 [expr {$xstrip - $kit(strip)}] [expr {$centre + $w($name) / 2 - 0.2}] \
                                [expr {$xstrip + $kit(strip)}] $v
                    via1 $xstrip $v
                }

                # Tap ring to VSS, through the source where it is VSS
                if {$source eq "VSS"} {
                    set halfheight [expr {min(0.3, $w($name) / 2 - 0.05)}]
                    foreach terminal {source drain} {
                        if {[set $terminal] ne "VSS"} continue
                        set edge [expr {$xat($terminal) < $x ? $x - [ringx $l($name)] : $x + [ringx $l($name)]}]
                        rect li $xat($terminal) [expr {$centre - $halfheight}] $edge [expr {$centre + $halfheight}]
                    }
                } else {
                    set ringtop [expr {$ringbase + 2 * [ringy $type($name) $w($name) 1]}]
                    tap $x $ringtop
                    wire metal1 $x $ringtop $x [expr {$rail + 0.5}]
                    via1 $x [expr {$rail + 0.5}]
                }
                set x [expr {$x + $halfwidth + 0.4}]
                if {$after eq "G"}  { set x [expr {$xload + 0.45}] }
                if {$after eq "DR"} { set link [expr {$x + 0.45}] ; set x [expr {$x + 0.9}] }
            }

            # The loads' gates rise to G at the load array's centre, where
            # both stages' gate tracks pass, so the stages stay mirror images
            jumper $xload $offset(ML) $upper(signal)
            lappend upperx(G) $xload
            jumper $link $upper(signal) $channel(DR)
            lappend upperx(DR) $link
            lappend channelx(DR) $link

            # Tracks of the stage
            foreach net {G T GR DR} { hline $upperx($net) $upper(signal) }
            foreach net {VA DR} { hline $channelx($net) $channel($net) }
            hline [concat $join(NB) $channelx(NB)] $channel(NB)
            hline [list $join(PBL) $xbleed] $channel(PBL)
            hline [list [expr {$xm - 2}] $xsupply] $upper(VDD)
            rect metal2 0 $rail $width [expr {$rail + 1.0}]
            via1 $spine [expr {$rail + 0.5}]
            via1 $spine $cap(v)
            via1 $xsupply $upper(VDD)
            array unset channelx
            array unset upperx
        }
        set side 1

        # -------------------------------------------------------------------
        # Joins, supplies and pads
        # -------------------------------------------------------------------
        foreach net {NB PBL} {
            jumper $join($net) [expr {-$channel($net)}] $channel($net)
        }
        rect metal2 0 [expr {$channel(NB) - $track / 2}] $join(NB) [expr {$channel(NB) + $track / 2}]
        rect metal2 0 [expr {-$channel(PBL) - $track / 2}] $join(PBL) [expr {-$channel(PBL) + $track / 2}]
        wire metal1 $spine [expr {-$rail - 0.5}] $spine [expr {$rail + 0.5}]
        via1 $spine 0
        jumper $xsupply [expr {-$upper(VDD)}] [expr {$half - 0.5}]
        via1 $xsupply 0
        rect metal2 [expr {$spine - 0.5}] [expr {-$half}] [expr {$spine + 0.5}] [expr {-$rail}]

        # Pads on metal2 at the outline, lower-left corners
        set pads [list \
            VDD   [expr {$xsupply - 0.5}]  [expr {$half - 1.0}] \
            VSS   [expr {$spine - 0.5}]    [expr {-$half}] \
            AIN   0                        [expr {$rows(IN) - 0.5}] \
            AREF  0                        [expr {-$rows(IN) - 0.5}] \
            VA    [expr {$width - 1.0}]    $rows(OUT) \
            VB    [expr {$width - 1.0}]    [expr {-$rows(OUT) - 1.0}] \
            PBL   0                        [expr {-$channel(PBL) - 0.5}] \
            NB    0                        [expr {$channel(NB) - 0.5}]]
        set index 0
        foreach {name x v} $pads {
            rect metal2 $x $v [expr {$x + 1.0}] [expr {$v + 1.0}]
            label $name c metal2
            port make [incr index]
        }

        # The generated devices were only templates
        foreach template [dict values $cells] { cellname delete $template }
        set cells [dict create]
        select clear
        save $cell
    }
}
