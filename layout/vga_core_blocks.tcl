# ------------------------------------------------------------
# vga_core_blocks.tcl  Rows, bands, tails and ladder tiers of vga_core
# ------------------------------------------------------------
# Sourced by layout/vga_core.tcl, which sets the netlist, the kit and the sheet resistances
# before it and holds the floorplan.

# ---- building blocks -------------------------------------------------------------------
# A row from x over y of items: an npn unit {name flip base ?emitter dx collector?} ("" a
# dummy), an rppd {name ?first?} standing up, or a MOS {name}; pins of nets in down leave
# downward. Returns the x after the last.
proc kind {name} {
    if {$name eq ""} { return npn }
    switch [device $name model] { npn13G2 { return npn } rppd - rsil { return rppd } cap_cmim { return mim } default { return mos } }
}
proc row {items x y {down ""}} {
    set last ""
    foreach item $items {
        lassign $item name flip base emitter dx collector
        set kind [kind $name]
        # an npn unit's substrate ring reaches 0.45 um beyond its pitch
        if {$last eq "npn" && $kind ne "npn"} { set x [expr {$x + ($kind eq "rppd" ? 0.7 : 1.6)}] }
        set last $kind
        switch $kind {
            npn {
                set flip [expr {$flip ne "" && $flip}]
                npn $name [expr {$x + $::unit / 2}] [expr {$y + ($flip ? 3.8 : 3.4)}] $flip $base \
                    {*}[expr {$emitter eq "" ? "pin" : [list $emitter $dx {*}$collector]}]
                set x [expr {$x + $::unit}]
            }
            rppd {
                set nets [lrange [device $name nets] 0 1]
                set dirs [lmap n $nets { expr {$n in $down ? -1 : 1} }]
                set first [expr {$flip eq "" ? 1 : $flip}]
                set xc [expr {$x + [device $name w] / 2 + 0.3}]
                set yc [expr {$y + [head $name] + 1.1}]
                # a head on a band net climbs to Metal5 and is strapped to the band like an emitter
                set banded [lmap n $nets { if {![info exists ::bands($n)]} continue; set n }]
                set x [expr {$x + [rppd $name $xc $yc $dirs $banded $first] + 1.2}]
                foreach n $banded {
                    set yh [expr {$yc + ($n eq [lindex $nets 0] ? $first : -$first) * [head $name]}]
                    set half [expr {[device $name w] / 2 - 0.05}]
                    stack 2 5 [expr {$xc - $half}] [expr {$yh - 0.2}] [expr {$xc + $half}] [expr {$yh + 0.2}]
                    lappend ::straps($n) [list $xc $yh]
                }
            }
            mos { set x [expr {$x + [mos $name $x [expr {$y + 0.7}] $down] + 1.6}] }
            mim { set x [expr {$x + [mim $name $x $y] + 1.6}] }
        }
    }
    return $x
}
# the kit npn13G2 cell is 7.11 um high either way up
proc row_height {items} {
    tcl::mathfunc::max 0 {*}[lmap item $items {
        set name [lindex $item 0]
        switch [kind $name] {
            npn  { expr {7.2} }
            rppd { expr {2 * [head $name] + 1.7} }
            mos  { expr {[mos_height $name] + 0.7} }
            mim  { expr {[device $name l] + 1.6} }
        }
    }]
}

# npn items of a group, one a unit
proc npns {names flip base {emitter pin} {dx 0} {collector pin}} { lmap n $names { list $n $flip $base $emitter $dx $collector } }
proc sided {pattern s} { lmap n [members $pattern] { if {[side $n] != $s} continue; set n } }
proc on {names index value} { lmap n $names { if {[net $n $index] ne $value} continue; set n } }

# Row of side 1 left of the axis and side 2 mirrored right of it; returns the half width
proc halves {items axis y down {gap 0.8}} {
    set half [measure { row [lindex $items 0] 0 0 $down }]
    row [lindex $items 0] [expr {$axis - $gap - $half}] $y $down
    row [lreverse [lindex $items 1]] [expr {$axis + $gap}] $y $down
    return [expr {$half + $gap}]
}

# Bands of upper metal: a stack from Metal5 to the top level, or the top level alone for kind
# far (TopMetal2 straps) or for a strap half width (Metal5 straps that wide)
proc band {net y1 y2 top {half ""}} {
    set ::bands($net) [list $y1 $y2 $top $half]
    return $y2
}

# How far plates and tail drains reach into a band: depth into a band of TopMetal2 with Metal5
# straps, which the emitter nodes have, and the whole band elsewhere
proc deep {bus} {
    lassign $::bands($bus) b1 b2 top half
    return [expr {[string is double -strict $half] && $top == 7 ? $::depth : $b2 - $b1 - 0.5}]
}

# Drain fingers of a tail run into its band and climb there to Metal5
proc tail {name x y band down} {
    lassign $::bands($band) b1 b2
    set limit [expr {$y < $b1 ? $b1 + [deep $band] : $b2 - [deep $band]}]
    set w [mos $name $x $y $down $band $limit]
    foreach t $::taps($band) {
        lassign $t tx ty
        if {[info exists ::tapdone($band,$tx)]} continue
        set ::tapdone($band,$tx) 1
        lappend ::reach($band) $tx
        set edge [expr {$y < $b1 ? $b1 + 0.3 : $b2 - 0.3}]
        lappend ::landing($band) [list [expr {$tx - 1.0}] [expr {$tx + 1.0}] $edge $ty]
        stack 2 5 [expr {$tx - 0.3}] $edge [expr {$tx + 0.3}] $ty
    }
    return $w
}

# Head of a ladder resistor into its band: a plate of Metal1 to Metal5 depth deep in the band,
# and a run of Metal1 and Metal2 wide from a head that lies outside it
proc plate {bus name xc w y {wide ""}} {
    lassign $::bands($bus) b1 b2
    set x1 [expr {$xc - $w / 2 + 0.05}]
    set x2 [expr {$xc + $w / 2 - 0.05}]
    if {$wide eq ""} { set wide [expr {$x2 - $x1}] }
    set r1 [expr {$xc - $wide / 2}]
    set r2 [expr {$xc + $wide / 2}]
    set ya [expr {$b1 + 0.3}]
    set yb [expr {$b2 - 0.3}]
    set run 0
    # the head's own cuts keep the plate's 0.5 um away
    if {$y > $b2} {
        set run [expr {$y - $b2}]
        sheet $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.2}]
        sheet $r1 [expr {$b2 - 0.5}] $r2 [expr {$y - 0.6}] [expr {$y - 0.6}]
        set ya [expr {$yb - [deep $bus]}]
    } elseif {$y < $b1} {
        set run [expr {$b1 - $y}]
        sheet $x1 [expr {$y + 0.6}] $x2 [expr {$y - 0.2}]
        sheet $r1 [expr {$b1 + 0.5}] $r2 [expr {$y + 0.6}] [expr {$y + 0.6}]
        set yb [expr {$ya + [deep $bus]}]
    } elseif {$y - $b1 < $b2 - $y} {
        set ya [expr {$y + 0.5}]
        set yb [expr {min($yb, $ya + [deep $bus])}]
        sheet $x1 [expr {$y + 0.6}] $x2 [expr {$y - 0.2}]
    } else {
        set yb [expr {$y - 0.5}]
        set ya [expr {max($ya, $yb - [deep $bus])}]
        sheet $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.2}]
    }
    stack 1 5 $x1 $ya $x2 $yb
    lappend ::reach($bus) $x1 $x2
    lappend ::landing($bus) [list $x1 $x2 $ya $yb]
    lappend ::heads($bus) [list $name $xc [expr {$x2 - $x1}] [expr {$yb - $ya}] [expr {[parallel {1 2}] * $run / $wide}]]
}

# Metal1 and Metal2 from the band edge y1 to y2, joined by cuts from y1 to cut
proc sheet {x1 y1 x2 y2 {cut ""}} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    if {$cut ne ""} { stack 1 2 $x1 $y1 $x2 $cut }
}

# Ladder columns {Ra switch Rb} paired with the replica's by switch gate; through resistors first
proc columns {switches bus1 bus2 through} {
    set found {}
    foreach m $switches {
        lassign [device $m nets] la gate lb
        set ra ""; set rb ""
        foreach r [dict keys $::devices] {
            set n [lrange [device $r nets] 0 1]
            if {[device $r model] ne "rppd"} continue
            if {$bus1 in $n && ($la in $n || $lb in $n)} { set ra $r }
            if {$bus2 in $n && ($la in $n || $lb in $n)} { set rb $r }
        }
        dict set found $gate [list $ra $m $rb]
    }
    foreach t $through { dict set found $t [list $t "" ""] }
    return $found
}
proc ohms {name} {
    # rppd: 260 ohm a square and 35 ohm um a head (resistors_mod.lib, rshspec and rzspec)
    return [expr {(260.0 * [device $name l] + 70.0) / ([device $name w] + 0.006)}]
}
proc span {column} {
    lassign $column ra m rb
    set w [expr {[device $ra w] + 0.4}]
    if {$m eq ""} { return $w }
    return [expr {max($w, [measure { mos $m 0 0 }] + 0.2, [device $rb w] + 0.4)}]
}

# One ladder between the band of bus2 below and that of bus1 above, columns at xs
proc ladder {order found bus1 bus2 xs ab bm} {
    lassign $::bands($bus2) - yb
    lassign $::bands($bus1) yt
    foreach key $order x $xs {
        lassign [dict get $found $key] ra m rb
        set w [device $ra w]
        set xc [expr {$x + $w / 2 + 0.2}]
        set ha [head $ra]
        set yc [expr {$yt + 1.0 - $ha}]
        if {$m eq ""} {
            # a through resistor halfway between the bands, which then carry equal runs
            set yc [expr {($yb + $yt) / 2.0}]
            rppd $ra $xc $yc {0 0}
            plate $bus1 $ra $xc $w [expr {$yc + $ha}] $::run
            plate $bus2 $ra $xc $w [expr {$yc - $ha}] $::run
            continue
        }
        set mark [llength $::pins]
        rppd $ra $xc $yc {0 -1} [list $bus1]
        hand $mark $ab ""
        plate $bus1 $ra $xc $w [expr {$yc + $ha}]
        set hb [head $rb]
        set w [device $rb w]
        set xc [expr {$x + $w / 2 + 0.2}]
        set yc [expr {$yb - 1.0 + $hb}]
        rppd $rb $xc $yc {1 0} [list $bus2]
        hand $mark "" $bm
        plate $bus2 $rb $xc $w [expr {$yc - $hb}]
        mos $m [expr {$x + 0.1}] $::switch_y($bus1) [list [net $m 2]]
        hand $mark $bm $ab
    }
}

# Ladder tier over the band of the lower bus at yb: lower channel, switch row, upper channel and
# heads, then the upper bus and the ladder columns. Tails at xtail: those of the lower bus over
# its band, then the row low, those of the upper bus under that one's, then the row high, with
# channels ${c}2 over and ${c}1 under them. The bands keep inner apart at least. Returns the
# upper bus's bottom edge.
proc tier {order found upper lower xs above below yb switches tails width layer xtail c {low ""} {high ""} {inner 0} {kind ""}} {
    set hb [expr {max(0, [tcl::mathfunc::max {*}[lmap k $order { lassign [dict get $found $k] ra m rb; expr {$rb eq "" ? 0 : 2 * [head $rb]} }]] - 1.0)}]
    set y [channel $below [expr {$yb + $hb + 0.4}]]
    set ::switch_y($upper) [expr {$y + 0.3}]
    set y [expr {$y + 0.3 + [tcl::mathfunc::max {*}[lmap m [members $switches] {mos_height $m}]]}]
    set y [channel $above $y]
    set ha [expr {max(0, [tcl::mathfunc::max {*}[lmap k $order { lassign [dict get $found $k] ra; expr {2 * [head $ra]} }]] - 1.0)}]
    set th [tcl::mathfunc::max 0 {*}[lmap m [members $tails] {mos_height $m}] [row_height $low] [row_height $high]]
    set yt [expr {max($y + $ha + 0.4, $yb + 0.8 + $th + [channel_height ${c}2] + $th + 0.5, $yb + $inner)}]
    set ::bands($upper) [list $yt [expr {$yt + $width}] $layer [expr {$kind eq "" ? [lindex $::bands($lower) 3] : $kind}]]
    ladder $order $found $upper $lower $xs $above $below
    foreach bus [list $lower $upper] {
        set x $xtail
        foreach name [on [members $tails] 0 $bus] {
            if {$bus eq $lower} {
                set w [handed "" ${c}2 { tail $name $x [expr {$yb + 0.8}] $bus "" }]
            } else {
                set w [handed ${c}2 ${c}1 { tail $name $x [expr {$yt - 1.4 - [mos_height $name]}] $bus VEE }]
            }
            set x [expr {$x + $w + 1.6}]
        }
        if {$bus eq $lower} {
            set x [handed "" ${c}2 { row $low $x [expr {$yb + 0.3}] }]
        } else {
            set nets [concat {*}[lmap item $high { device [lindex $item 0] nets }]]
            set x [handed ${c}2 "" { row $high $x [expr {$yt - 7.5}] $nets }]
        }
        set ::width [expr {max($::width, $x + 2.0)}]
    }
    channel ${c}2 [expr {$yb + 0.8 + $th}]
    channel ${c}1 [expr {$yt - 1.3}]
    return $yt
}

# Ladder column x from x0 for columns of the given widths, and the x after the last
proc place_columns {x0 widths} {
    set xs {}
    set x $x0
    foreach w $widths { lappend xs $x; set x [expr {$x + $w}] }
    return [list $xs $x]
}
