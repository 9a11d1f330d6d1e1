# ------------------------------------------------------------
# vga_core.tcl  Compact Magic layout of vga_core from its netlist
# ------------------------------------------------------------
# Run from the project root by make layout. Devices, sizes and nets come from
# build/netlist/vga_core.spice; only the floorplan of the groups is fixed here.
set netlist build/netlist/vga_core.spice
set out     build/layout/vga_core
set out_mim build/layout/vga_core_mim.gds
set kit     $env(PDK_ROOT)/ihp-sg13g2

# Sheet and cut resistances in ohm, typical style of libs.tech/magic/ihp-sg13g2-extract.tech
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set cut   {via1 9.0 via2 9.0 via3 9.0 via4 9.0 via5 2.2 via6 1.1}
set budget     0.15
set band       6.0
set replica    4.0
set unit       5.8    ;# npn13G2 pitch: neighbours share their substrate ring
set depth      2.4    ;# plates and tail drains into a band: five rows of via1 to via4
set run        2.0    ;# Metal1 and Metal2 run from a through resistor's head to its band

# Devices, drawing and routing, then the building blocks that the floorplan below places
set here [file dirname [info script]]
source $here/vga_core_draw.tcl
source $here/vga_core_blocks.tcl

# ---- floorplan, bottom up ----------------------------------------------------------------
# Capacitors and their switches; bias MOS and feeds; diodes, followers and loop sources;
# converters under EC2; the replica ladder with its tails; the switch drivers; the main ladder
# with the pair between its bands, its tails and the correction fingers at the right.
set e1  [net [lindex [members Qm] 0] 2]
set e2  [net [lindex [members Qm] end] 2]
set ec1 [net [lindex [members Qc] 0] 2]
set ec2 [net [lindex [members Qc] end] 2]

proc build {} {
    global e1 e2 ec1 ec2 band replica unit
    set ::pins {}
    foreach a {chanpins emitters straps heads taps tapdone bands reach landing} { array unset ::$a }

    # columns by conductance, the largest next to the pair; through resistors last
    set main [columns [members Ms] $e1 $e2 [members Re]]
    set copy [columns [members Mrs] $ec1 $ec2 [members Rr]]
    set keys [lmap m [members Ms] { net $m 1 }]
    set ranked [lsort -real -decreasing -index 0 [lmap k $keys { list [expr {1.0 / [ohms [lindex [dict get $main $k] 0]]}] $k }]]
    set through [lrange [dict keys $main] end-[expr {[llength [members Re]] - 1}] end]
    set order [concat [lmap item $ranked { lindex $item 1 }] $through]
    set copy_order [lmap k $order { expr {$k in $keys ? $k : [lindex [members Rr] 0]} }]
    set widths [lmap k $order { expr {[span [dict get $main $k]] + 1.6} }]
    set copy_widths [lmap k $copy_order { expr {[span [dict get $copy $k]] + 1.6} }]

    # Pair: two common-centroid rows whose collectors face one channel, sense units in the
    # middle, a dummy at each end; the loads at the right end face the same channel.
    # Row 0 takes A B B A from the order, row 1 the opposite side in the same column.
    set units [centroid [members "Qm|Qs"] Qs]
    set cols [expr {[llength $units] / 2}]
    set rows {{} {}}
    for {set c -1} {$c <= $cols} {incr c} {
        set a [expr {$c >= 0 && $c < $cols ? [lindex $units [expr {2 * $c}]] : ""}]
        set b [expr {$c >= 0 && $c < $cols ? [lindex $units [expr {2 * $c + 1}]] : ""}]
        if {$a ne "" && [side $a] != [expr {(($c + 1) / 2) % 2 ? 2 : 1}]} { lassign [list $b $a] a b }
        lset rows 0 end+1 $a
        lset rows 1 end+1 $b
    }
    lassign [centroid [members Rc]] load_upper load_lower
    # Row 0 sends its emitters up to E1 or down past row 1 to E2, row 1 the other way: dx of
    # a quarter pitch either side spaces the Metal5 straps evenly where E1 and E2 run side by
    # side, against their coupling, which the differential half circuit sees twice.
    set dx [expr {$unit / 4}]
    set pair_items {}
    # The sense emitters of both rows would cross the other row's collector straps in channel
    # mid, so the lower row's leave downward into channel lo.
    foreach r {1 0} flip {0 1} base {-1 1} d [list $dx -$dx] sense {back pin} {
        lappend pair_items [lmap n [lindex $rows $r] {
            list $n $flip $base {*}[expr {[regexp {^Qs} $n] ? $sense : [list band $d]}] }]
    }
    # the sense units' emitter resistors at the left end, each head of E strapped to its band
    set sense [lmap s {1 2} { lindex [sided Rs $s] 0 }]
    lset pair_items 0 [concat [list [list [lindex $sense 1] 1]] [lindex $pair_items 0] [list [list $load_lower -1]]]
    lset pair_items 1 [concat [list [list [lindex $sense 0] -1]] [lindex $pair_items 1] [list $load_upper]]
    set sense_down [lmap n $sense { net $n 0 }]
    set xpair 0.5
    set pair_right [measure { row [lindex $pair_items 1] $xpair 0 }]
    lassign [place_columns [expr {$pair_right + 2.0}] $widths] xs xend
    set xtail [expr {$xend + 0.6}]

    # Loop rows: side 1 left of one axis and side 2 mirrored, so that each loop node Y stays on
    # a short track of channel q: diodes, followers, loop sources and zero resistors flipped,
    # follower bases and loop drains up; over them the converters and replica tails, flipped,
    # collectors down, bases and emitters up
    set lower [lmap s {1 2} { concat [npns [list "" {*}[sided Qd $s]] 1 -1] [sided Rsd $s] [npns [sided Qf $s] 1 1] [sided Mp $s] [sided Rz $s] }]
    set upper [lmap s {1 2} { concat [npns [list "" {*}[sided Qc $s]] 1 1 band 0] [npns [sided Qr $s] 1 1 back 0 band] [sided Ry $s] }]
    set loop_down [concat VCC PB [lmap r [members Rz] { net $r 1 }] {*}[lmap r [members Rsd] { lrange [device $r nets] 0 1 }]]
    set axis [expr {max($xtail / 2.0, 0.8 + [measure { row [lindex $lower 0] 0 0 $loop_down }], 0.8 + [measure { row [lindex $upper 0] 0 0 }])}]
    # the replica columns start over the converters, whose emitters reach EC1 between them
    set converters [measure { row [lindex $upper 0] 0 0 }]
    lassign [place_columns [expr {max(0.5, $axis - 0.8 - $converters)}] $copy_widths] copy_xs copy_end
    set copy_tail [expr {$copy_end + 0.6}]
    set ::width [expr {max(2 * $axis, $xtail + 30, $copy_tail + 30)}]

    # capacitors and their switches
    set y 0.1
    foreach group {Cx Cy} c {k1 k2} {
        set big [concat {*}[lmap s {1 2} { concat [sided $group $s] [lmap m [sided M[string index $group 1] $s] { if {[device $m model] eq "cap_cmim"} continue; set m }] }]]
        handed [expr {$group eq "Cx" ? "" : "k1"}] $c { row $big 0.5 $y }
        set y [channel $c [expr {$y + [row_height $big]}]]
    }

    # bias MOS, feeds and the zero capacitors
    set misc [concat [members Mpb] [members Mnb] [members Mtp] [members Mtb] [members Rfd] [members Mf] \
        [concat {*}[lmap s {1 2} { concat [sided Cz $s] [sided Mz $s] }]]]
    # The row stands at the right edge, moved left until no strap of it crosses one coming
    # down from the loop row over channel m, which the channel could not route.
    set loop_pins [lmap p [dry_pins { halves $lower $axis 0 $loop_down }] { if {[lindex $p 3] > 0} continue; set p }]
    set xmisc [expr {max(0, $::width - 2 - [measure { row $misc 0 0 }])}]
    for {set i 0} {$i < 400} {incr i} {
        set x [expr {max(0, $xmisc - 0.1 * $i)}]
        set up [lmap p [dry_pins { row $misc $x 0 }] { if {[lindex $p 3] < 0} continue; set p }]
        if {![llength [lindex [stacking [concat $up $loop_pins]] 2]]} break
    }
    handed k2 m { row $misc $x $y }
    set y [channel m [expr {$y + [row_height $misc]}]]

    # loop rows
    handed m q { halves $lower $axis $y $loop_down }
    set y [channel q [expr {$y + 7.2}]]
    handed q c { halves $upper $axis $y "" 0 }
    set y [channel c [expr {$y + 7.2}]]

    # replica ladder and its sinks
    set yb [band $ec2 [expr {$y + 0.3}] [expr {$y + 0.3 + $replica}] 6 0.45]
    set yt [tier $copy_order $copy $ec1 $ec2 $copy_xs ra rb $yb Mrs Mk $replica 7 $copy_tail r "" "" 0 far]
    set y [band $ec1 $yt [expr {$yt + $replica}] 7 far]

    # switch drivers under their columns: PMOS row, then NMOS row
    foreach kind {pmos nmos} c {dp dn} {
        set x [lindex $xs 0]
        foreach k $order xk $xs {
            if {$k ni $keys} continue
            set mo [on [members Mo] 0 $k]
            set drivers [lmap d [concat [on [members Mi] 0 [net [lindex $mo 0] 1]] $mo] { if {![string match *$kind [device $d model]]} continue; set d }]
            set x [handed "" $c { row $drivers [expr {max($x, $xk)}] [expr {$y + 0.5}] }]
        }
        set y [channel $c [expr {$y + 0.5 + [row_height [members "Mi|Mo"]]}]]
    }

    # Main ladder between E2 and E1 with the pair between the bands at its left; the tails and
    # the correction fingers with their emitter resistors at the right, each under or over its
    # own band, collectors strapped into it
    set inner [expr {1.0 + [channel_height lo] + 7.2 + [channel_height mid] + 7.2 + [channel_height hi] + 1.0}]
    set low  [concat [npns [sided Qx 2] 1 1 back 0 band] [sided Rx 2]]
    set high [concat [npns [sided Qx 1] 0 -1 back 0 band] [sided Rx 1]]
    set yb [band $e2 $y [expr {$y + $band}] 7 0.5]
    set yt [tier $order $main $e1 $e2 $xs la lb $yb Ms Mt $band 7 $xtail t $low $high $inner]

    set y [channel lo [expr {$yb + 1.0}]]
    handed lo mid { row [lindex $pair_items 0] $xpair $y [net $load_lower 0] }
    set y [channel mid [expr {$y + 7.2}]]
    set right [handed mid hi { row [lindex $pair_items 1] $xpair $y [concat [net $load_upper 1] $sense_down] }]
    channel hi [expr {$y + 7.2}]
    set ::width [expr {max($::width, $right)}]
}

# ---- passes ------------------------------------------------------------------------------
set top vga_core
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read $out_mim
load $top -silent
# two dry passes: the second sizes the channels again with the rows that the first spaced
foreach pass {1 1 0} {
    set dry $pass
    set m4 {}
    array unset track
    build
    route
}
bands

# ---- ports -------------------------------------------------------------------------------
# A port on its trunk, else at its last pin's track: a collector's next to its load
proc tag {net x y layer} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
}
proc spot {net} {
    set c [lindex [dict keys $::track($net)] 0]
    set x [lindex [lsort -real [lmap p $::chanpins($c) { if {[lindex $p 0] ne $net} continue; lindex $p 1 }]] end]
    return [list $x [dict get $::track($net) $c]]
}
set index 0
foreach net $ports {
    if {[info exists trunk($net)]} {
        tag $net {*}$trunk($net) m4
    } elseif {[info exists track($net)]} {
        tag $net {*}[spot $net] m3
    } else { error "port $net is not drawn" }
    port make [incr index]
}
foreach net [array names track] { if {$net ni $ports} { tag $net {*}[spot $net] m3 } }
foreach bus [array names bands] { tag $bus [expr {$bandx($bus) + 0.3}] [expr {[lindex $bands($bus) 0] + 0.3}] [expr {[lindex $bands($bus) 3] eq "" ? "m5" : "m[lindex $bands($bus) 2]"}] }

# ---- degeneration straps -----------------------------------------------------------------
# Band metal from the emitter centroid to each head, the head's Metal1 and Metal2 run to the
# band, and the cut arrays of its plate up to Metal5, or TopMetal2 on a band of that alone.
proc cuts {w h {pitch 0.48}} { return [expr {max(1, floor(($w + $pitch - 0.29) / $pitch) * floor(($h + $pitch - 0.29) / $pitch))}] }
set main_g [tcl::mathop::+ 0 {*}[lmap name [members Re] { expr {1.0 / [ohms $name]} }]]
set copy_g [tcl::mathop::+ 0 {*}[lmap name [members Rr] { expr {1.0 / [ohms $name]} }]]
set ratio [expr {$copy_g > 0 ? $main_g / $copy_g : 1.0}]
set over 0
foreach bus [list $e1 $e2 $ec1 $ec2] limit [list $budget $budget [expr {$budget * $ratio}] [expr {$budget * $ratio}]] {
    lassign $bands($bus) y1 y2 level half
    set sheet_band [parallel [expr {$half ne "" ? $level : [lrange {5 6 7} 0 [expr {$level - 5}]]}]]
    set xs [lmap e $emitters($bus) {lindex $e 0}]
    set centre [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    foreach h $heads($bus) {
        lassign $h name xc w depth run
        set r [expr {$sheet_band * abs($xc - $centre) / ($y2 - $y1) + $run}]
        foreach v {via1 via2 via3 via4} { set r [expr {$r + $cut($v) / [cuts [expr {$w - 0.1}] [expr {$depth - 0.1}]]}] }
        if {$half ne ""} {
            foreach v [lrange {via5 via6} 0 [expr {$level - 6}]] pitch {0.84 1.96} {
                if {$v ne ""} { set r [expr {$r + $cut($v) / [cuts [expr {$w - 0.1}] [expr {$depth - 0.1}] $pitch]}] }
            }
        }
        puts [format "strap %-4s %-8s %5.1f um from the emitter centroid: %.3f ohm (limit %.3f)" $bus $name [expr {abs($xc - $centre)}] $r $limit]
        if {$r > $limit} { set over 1 }
    }
}
if {$over} { puts "strap: some strap is over its limit" }

# ---- output ------------------------------------------------------------------------------
select top cell
puts "vga_core.tcl: [llength [dict keys $devices]] instances, box [box values]"
file mkdir [file dirname $out]
gds write $out.gds

# Magic writes rppd without EXTBlock (111/0), and without it the kit's extraction sees no
# resistor: add it over each rppd cell's poly, grown 0.18 um as Magic's own output rule says.
set extblock {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
poly, body, block = ly.layer(5, 0), ly.layer(128, 0), ly.layer(111, 0)
for cell in ly.each_cell():
    if cell.name.startswith("rppd") and not cell.shapes(body).is_empty():
        cell.shapes(block).insert((db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).merged().sized(int(0.18 / ly.dbu)))
ly.write(sys.argv[1])
}
exec $env(PYTHON_EXE) -c $extblock $out.gds
