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

proc parallel {levels} { set g 0; foreach i $levels { set g [expr {$g + 1.0 / $::sheet(m$i)}] }; return [expr {1.0 / $g}] }

# ---- netlist ---------------------------------------------------------------------------
proc microns {value} {
    regexp {^([-0-9.eE+]+)([a-zA-Z]*)$} $value -> number unit
    set scale [dict get {"" 1e6 u 1 n 1e-3 m 1e3 p 1e-6} [string tolower [string index $unit 0]]]
    return [expr {double($number) * $scale}]
}

set text [read [open $netlist]]
regsub -all {\n\+} $text " " text
regexp -line {\.subckt\s+vga_core\s+(.*)$} $text -> ports
set ports [regexp -all -inline {\S+} $ports]
set devices {}
foreach line [split $text \n] {
    if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} continue
    set nets {}
    set params {w 1e-6 l 1e-6 ng 1 Nx 1}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value } else { lappend nets $word }
    }
    dict set devices $name [dict create model [lindex $nets end] nets [lrange $nets 0 end-1] \
        w [microns [dict get $params w]] l [microns [dict get $params l]] ng [dict get $params ng] nx [dict get $params Nx]]
}
proc device {name key} { return [dict get $::devices $name $key] }
proc net {name index} { return [lindex [device $name nets] $index] }

# Group, side and unit of names such as Qm1_3, Qm1[3] or Mo3p
proc part {name} {
    regexp {^([A-Za-z]+)(\d*)(.*)$} $name -> prefix side rest
    set index 0
    regexp {(\d+)} $rest -> index
    return [list $prefix $side $index]
}
proc members {pattern} {
    set found {}
    foreach name [dict keys $::devices] { if {[regexp "^($pattern)(\[0-9_\\\[\].*)?\$" $name]} { lappend found $name } }
    return [lsort -command {apply {{a b} {
        foreach x [part $a] y [part $b] { if {$x ne $y} { return [expr {$x < $y ? -1 : 1}] } }
        return 0 }}} $found]
}
proc side {name} { return [expr {[lindex [part $name] 1] % 2 ? 1 : 2}] }

# Units of both sides in A B B A order, optionally with the named ones in the middle
proc centroid {names {middle ""}} {
    set pool {1 {} 2 {}}
    foreach name $names { for {set u 0} {$u < [device $name nx]} {incr u} { dict lappend pool [side $name] $name } }
    set count [expr {[llength [dict get $pool 1]] + [llength [dict get $pool 2]]}]
    set slots {1 {} 2 {}}
    for {set c 0} {$c < $count} {incr c} {
        dict lappend slots [expr {(($c + 1) / 2) % 2 ? 2 : 1}] [list [expr {abs($c - ($count - 1) / 2.0)}] $c]
    }
    set order [lrepeat $count ""]
    foreach s {1 2} {
        set units [lsort -command [list apply {{middle a b} {
            expr {[regexp "^($middle)" $a] == [regexp "^($middle)" $b] ? 0 : ([regexp "^($middle)" $a] ? -1 : 1)} }} \
            [expr {$middle eq "" ? "-" : $middle}]] [dict get $pool $s]]
        foreach slot [lsort -real -index 0 [dict get $slots $s]] name $units { if {$slot ne ""} { lset order [lindex $slot 1] $name } }
    }
    return $order
}

# ---- drawing ---------------------------------------------------------------------------
# In the dry pass nothing is painted: only sizes and pins are gathered.
set dry 0
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}
proc stack {from to x1 y1 x2 y2} {
    array set inset {1 0.05 2 0.05 3 0.05 4 0.05 5 0.45 6 0.05}
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
        if {$level < $to} { rect via$level [expr {$x1 + $inset($level)}] [expr {$y1 + $inset($level)}] [expr {$x2 - $inset($level)}] [expr {$y2 - $inset($level)}] }
    }
}
proc place {cell x y {orient 0}} {
    if {$::dry} return
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orient child 0 0
}

# Result of a script run dry: sizes without painting, pins or band straps
proc measure {script} {
    set keep [list $::dry $::pins [array get ::emitters] [array get ::straps]]
    set ::dry 1
    set result [uplevel 1 $script]
    lassign $keep ::dry ::pins emitters straps
    foreach a {emitters straps} { array unset ::$a; array set ::$a [set $a] }
    return $result
}

# Pins that a script run dry would give
proc dry_pins {script} {
    set mark [llength $::pins]
    set ::gathered {}
    measure "uplevel 1 [list $script]; set ::gathered \[lrange \$::pins $mark end\]"
    return $::gathered
}

# Pins {net x y dir}: a Metal2 strap leaves (x, y) upward (1) or downward (-1)
set pins {}
proc pin {net x y dir} { lappend ::pins [list $net [grid $x] [grid $y] $dir] }

# hv MOS, vertical fingers, body tap at the left, gate bar and contact at the top right.
# Drain fingers of the nets in reach run on into the band at ylimit.
proc mos {name x0 y0 {down ""} {reach ""} {ylimit 0}} {
    set kind [expr {[string match *pmos* [device $name model]] ? "p" : "n"}]
    lassign [device $name nets] drain gate source body
    set nf [device $name ng]
    set l  [device $name l]
    set wf [grid [expr {[device $name w] / $nf}]]
    set p  [expr {$l + 0.38}]
    rect [expr {$kind eq "n" ? "hvpsd" : "hvnsd"}] $x0 $y0 [expr {$x0 + 0.3}] [expr {$y0 + $wf}]
    rect [expr {$kind eq "n" ? "hvpsc" : "hvnsc"}] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x0 + 0.23}] [expr {$y0 + $wf - 0.07}]
    set xd [expr {$x0 + 0.8}]
    rect hv${kind}diff $xd $y0 [expr {$xd + $nf * $p + 0.3}] [expr {$y0 + $wf}]
    # a device on a quiet net keeps Metal2 to the pin ends of its fingers, against finger coupling
    set light [expr {$drain in $::quiet || $source in $::quiet}]
    for {set i 0} {$i <= $nf + 1} {incr i} {
        set xs  [expr {$i <= $nf ? $xd + $i * $p : $x0}]
        set n   [expr {$i > $nf ? $body : ($i % 2 ? $source : $drain)}]
        set dir [expr {$n in $down ? -1 : 1}]
        set ya  [expr {$y0 + 0.07}]
        set yb  [expr {$y0 + $wf - 0.07}]
        if {$light && $n ni $reach} { set ya [expr {$dir > 0 ? $yb - 0.6 : $ya}]; set yb [expr {$ya + 0.6}] }
        if {$i <= $nf} { rect hv${kind}dc [expr {$xs + 0.07}] [expr {$y0 + 0.07}] [expr {$xs + 0.23}] [expr {$y0 + $wf - 0.07}] }
        rect m1   [expr {$xs + 0.045}] [expr {$y0 + 0.02}] [expr {$xs + 0.255}] [expr {$y0 + $wf - 0.02}]
        rect via1 [expr {$xs + 0.05}] $ya [expr {$xs + 0.25}] $yb
        rect m2   $xs $ya [expr {$xs + 0.3}] $yb
        if {$i > $nf && $n eq "VEE" && $drain ne "VEE" && $source ne "VEE"} continue
        if {$n in $reach} {
            set yb [expr {$ylimit > $y0 ? $y0 + $wf - 0.07 : $y0 + 0.07}]
            rect m2 $xs $yb [expr {$xs + 0.3}] $ylimit
            lappend ::taps($n) [list [expr {$xs + 0.15}] $ylimit]
            continue
        }
        pin $n [expr {$xs + 0.15}] [expr {$dir > 0 ? $y0 + $wf - 0.07 : $y0 + 0.07}] $dir
    }
    for {set i 0} {$i < $nf} {incr i} { set xs [expr {$xd + $i * $p}]; rect poly [expr {$xs + 0.34}] [expr {$y0 - 0.23}] [expr {$xs + 0.34 + $l}] [expr {$y0 + $wf + 0.6}] }
    # a PMOS longer than 15 um gets a second well tap at its right end (LU.a: 20 um)
    set xg [expr {$xd + $nf * $p + 0.75}]
    if {$kind eq "p" && $nf * $p > 15} {
        set xt [expr {$xd + $nf * $p + 0.8}]
        rect hvnsd $xt $y0 [expr {$xt + 0.3}] [expr {$y0 + $wf}]
        rect hvnsc [expr {$xt + 0.07}] [expr {$y0 + 0.07}] [expr {$xt + 0.23}] [expr {$y0 + $wf - 0.07}]
        rect m1    [expr {$xt + 0.045}] [expr {$y0 + 0.02}] [expr {$xt + 0.255}] [expr {$y0 + $wf - 0.02}]
        set dir [expr {$body in $down ? -1 : 1}]
        set ya [expr {$dir > 0 ? $y0 + $wf - 0.67 : $y0 + 0.07}]
        rect via1 [expr {$xt + 0.05}] $ya [expr {$xt + 0.25}] [expr {$ya + 0.6}]
        rect m2   $xt $ya [expr {$xt + 0.3}] [expr {$ya + 0.6}]
        pin $body [expr {$xt + 0.15}] [expr {$dir > 0 ? $ya + 0.6 : $ya}] $dir
        set xg [expr {$xg + 1.3}]
    }
    set yb [expr {$y0 + $wf + 0.3}]
    rect poly [expr {$xd + 0.34}] $yb [expr {$xg + 0.23}] [expr {$yb + 0.3}]
    rect pc   $xg [expr {$yb + 0.07}] [expr {$xg + 0.16}] [expr {$yb + 0.23}]
    rect m1   [expr {$xg - 0.05}] [expr {$yb + 0.04}] [expr {$xg + 0.52}] [expr {$yb + 0.26}]
    rect via1 [expr {$xg + 0.26}] [expr {$yb + 0.05}] [expr {$xg + 0.46}] [expr {$yb + 0.25}]
    pin $gate [expr {$xg + 0.36}] [expr {$yb + 0.15}] [expr {$gate in $down ? -1 : 1}]
    if {$kind eq "p"} { rect nwell [expr {$x0 - 0.65}] [expr {$y0 - 0.65}] [expr {$xg + 0.8}] [expr {$y0 + $wf + 0.65}] }
    return [expr {$xg + 0.8 - $x0}]
}
proc mos_height {name} { return [expr {[device $name w] / [device $name ng] + 1.3}] }

# Kit rppd or rsil generator cell, one per distinct size; bar 0 keeps CntB.h1 clean
proc resistor_cell {w l {model rppd}} {
    set key [format "%s_%.3f_%.3f" $model $w $l]
    if {[info exists ::rcell($key)]} { return $::rcell($key) }
    box values 0 0 0 0
    magic::gencell sg13g2::$model tmp_$key w $w l $l bar 0 guard 0
    set cell [instance list celldef tmp_$key]
    select cell tmp_$key
    delete
    # head contact rows sit 0.28 um (rppd) or 0.2 um (rsil) beyond the body, whose half
    # length is on the grid
    set ::rhead($cell) [expr {[grid [expr {$l / 2}]] + ($model eq "rsil" ? 0.2 : 0.24)}]
    set ::rcell($key) $cell
    return $cell
}
proc head {name} { return $::rhead([resistor_cell [device $name w] [device $name l] [device $name model]]) }

# rppd standing at (xc, yc), its first net at the top head (first 1) or the bottom one (-1).
# Each head not in skip gives a pin toward its dir; one that would cross the body is first
# jogged past the right side.
proc rppd {name xc yc dirs {skip ""} {first 1}} {
    lassign [device $name nets] a b
    place [resistor_cell [device $name w] [device $name l] [device $name model]] $xc $yc
    set h [head $name]
    set xr [expr {$xc + [device $name w] / 2 + 0.75}]
    set jogs 0
    foreach n [list $a $b] end [list $first [expr {-$first}]] dir $dirs {
        if {$n in $skip || $dir == 0} continue
        set y [expr {$yc + $end * $h}]
        if {$dir == $end} { pin $n [expr {$xc - max(0, [device $name w] / 2 - 0.4)}] $y $dir; continue }
        # two jogged pins would run over each other past the body
        if {[incr jogs] > 1} { error "rppd $name: both heads jogged; turn it over" }
        rect m2 $xc [expr {$y - 0.15}] [expr {$xr + 0.15}] [expr {$y + 0.15}]
        pin $n $xr $y $dir
    }
    return [expr {[device $name w] + 2.0}]
}

# Kit cmim PCell of each size, written by vga_core_mim.py; its origin is the MIM's lower left
proc mim_cell {w l} { return [format "cmim_%d_%d" [expr {round($w * 1000)}] [expr {round($l * 1000)}]] }

# MIM from (x0, y0): top plate on a TopMetal1 tab to the left, bottom plate on a Metal5 tab
# to the right, both down to Metal2 pins that leave upward
proc mim {name x0 y0} {
    lassign [device $name nets] top bottom
    set w  [device $name w]
    set hx [expr {$w / 2 + 0.6}]
    set xc [expr {$x0 + 2.8 + $hx}]
    set yc [expr {$y0 + [device $name l] / 2 + 0.6}]
    place [mim_cell $w [device $name l]] [expr {$xc - $w / 2}] [expr {$yc - [device $name l] / 2}]
    set xt [expr {$xc - $hx - 0.8}]
    stack 2 6 [expr {$xt - 2.0}] [expr {$yc - 1.0}] $xt [expr {$yc + 1.0}]
    # the kit plate stands up to 0.55 um inside the MIM edge, so the tab runs onto it
    rect m6 $xt [expr {$yc - 1.0}] [expr {$xc - $w / 2 + 0.6}] [expr {$yc + 1.0}]
    pin $top [expr {$xt - 1.0}] [expr {$yc + 0.85}] 1
    set xb [expr {$xc + $hx}]
    rect m5 $xb [expr {$yc - 0.5}] [expr {$xb + 1.5}] [expr {$yc + 0.5}]
    stack 2 5 [expr {$xb + 0.5}] [expr {$yc - 0.5}] [expr {$xb + 1.5}] [expr {$yc + 0.5}]
    pin $bottom [expr {$xb + 1.0}] [expr {$yc + 0.35}] 1
    return [expr {$xb + 1.5 - $x0}]
}

# npn13G2 kit unit at (x, yc), flipped by 180 degrees if flip. Collector a pin on its own side
# or a stack to Metal5 over its bar for a band strap (collector "band"), base pin on the side
# in base (jogged round the unit on Metal1 when it is the collector's), emitter a pin on the
# collector's side (emitter "pin") or the base's ("back"), or a stack to Metal5 for a band
# strap at dx.
proc npn {name x yc flip base {emitter pin} {dx 0} {collector pin}} {
    set s [expr {$flip ? -1 : 1}]
    place npn13G2 $x $yc [expr {$flip ? 180 : 0}]
    if {$name eq ""} {
        # dummy: collector, base and emitter joined on Metal2
        cut $x [expr {$yc + 1.13}] 1
        cut $x [expr {$yc - 1.14}] 1
        rect m2 [expr {$x + 0.25}] [expr {$yc - 1.24}] [expr {$x + 0.75}] [expr {$yc + 1.23}]
        return
    }
    lassign [device $name nets] c b e
    cut $x [expr {$yc + $s * 1.13}] $s
    if {$collector eq "band"} {
        stack 2 5 [expr {$x + $s * 0.05}] [expr {$yc + $s * 1.03}] [expr {$x + $s * 0.95}] [expr {$yc + $s * 1.93}]
        lappend ::straps($c) [list [expr {$x + $s * 0.5}] [expr {$yc + $s * 1.48}]]
    } else {
        pin $c [expr {$x + $s * 0.5}] [expr {$yc + $s * 1.13}] $s
    }
    if {$base != $s} {
        cut $x [expr {$yc - $s * 1.14}] $s
        pin $b [expr {$x + $s * 0.5}] [expr {$yc - $s * 1.14}] [expr {-$s}]
    } else {
        rect m1   [expr {$x - $s * 1.9}] [expr {$yc - $s * 1.26}] [expr {$x - $s * 0.9}] [expr {$yc - $s * 1.02}]
        rect m1   [expr {$x - $s * 1.9}] [expr {$yc - $s * 1.26}] [expr {$x - $s * 1.6}] [expr {$yc + $s * 3.3}]
        rect via1 [expr {$x - $s * 1.85}] [expr {$yc + $s * 2.9}] [expr {$x - $s * 1.65}] [expr {$yc + $s * 3.25}]
        rect m2   [expr {$x - $s * 1.9}] [expr {$yc + $s * 2.85}] [expr {$x - $s * 1.6}] [expr {$yc + $s * 3.3}]
        pin $b [expr {$x - $s * 1.75}] [expr {$yc + $s * 3.1}] $s
    }
    if {$emitter in {pin back}} {
        set t [expr {$emitter eq "pin" ? $s : -$s}]
        rect m2 [expr {$x - $s * 0.65}] $yc [expr {$x - $s * 0.35}] [expr {$yc + $t * 0.7}]
        pin $e [expr {$x - $s * 0.5}] [expr {$yc + $t * 0.7}] $t
        return
    }
    # emitter: a stack to Metal5 over the emitter, then along Metal5 to dx
    set xe [expr {$x + $dx}]
    rect via2 [expr {$x - 0.6}] [expr {$yc - 0.6}] [expr {$x + 0.6}] [expr {$yc + 0.6}]
    rect m3   [expr {$x - 0.7}] [expr {$yc - 0.7}] [expr {$x + 0.7}] [expr {$yc + 0.7}]
    stack 3 5 [expr {$x - 0.45}] [expr {$yc - 0.6}] [expr {$x + 0.45}] [expr {$yc + 0.6}]
    rect m5   [expr {min($x, $xe) - 0.45}] [expr {$yc - 0.5}] [expr {max($x, $xe) + 0.45}] [expr {$yc + 0.5}]
    lappend ::emitters($e) [list $xe $yc]
    lappend ::straps($e) [list $xe $yc]
}
# Via and Metal2 pad on a collector or base bar centred at y, on the side s of the unit's axis
proc cut {x y s} {
    rect via1 [expr {$x + $s * 0.3}] [expr {$y - 0.1}] [expr {$x + $s * 0.7}] [expr {$y + 0.1}]
    rect m2   [expr {$x + $s * 0.25}] [expr {$y - 0.1}] [expr {$x + $s * 0.75}] [expr {$y + 0.1}]
}

# ---- channels --------------------------------------------------------------------------
# A channel holds Metal3 tracks that span only their own pins and trunk; nets that reach
# several channels join on one Metal4 trunk near the middle of their pins.
set power {VCC VEE VGON}    ;# on trunks at the right edge
set quiet {CP CN Y1 Y2 GT1 GT2}    ;# collector, loop and finger base nodes, kept a track clear of other nets
proc wide {net} { return [expr {$net in $::power || $net eq "VTOP" ? 0.6 : 0.3}] }

# Give the pins gathered since mark to the channel below (-1) or above (1)
proc hand {mark below above} {
    foreach p [lrange $::pins $mark end] {
        set c [expr {[lindex $p 3] > 0 ? $above : $below}]
        if {$c eq ""} { error "pin of [lindex $p 0] has no channel" }
        lappend ::chanpins($c) $p
    }
    set ::pins [lrange $::pins 0 [expr {$mark - 1}]]
}
proc handed {below above script} {
    set mark [llength $::pins]
    set result [uplevel 1 $script]
    hand $mark $below $above
    return $result
}

# Start a channel at y; its height comes from the dry pass, with one spare track
proc channel_height {c} { return [expr {[info exists ::chanh($c)] ? $::chanh($c) + 0.65 : 1.0}] }
proc channel {c y} {
    set ::chany($c) $y
    if {![info exists ::chanpins($c)]} { set ::chanpins($c) {} }
    return [expr {$y + [channel_height $c]}]
}

# Differential partner of a net: Y1 and Y2, CP and CN, INP and INN
proc partner {n} {
    if {[dict exists {CP CN CN CP INP INN INN INP} $n]} { return [dict get {CP CN CN CP INP INN INN INP} $n] }
    if {[regexp {^(.*[A-Za-z])([12])$} $n -> stem k]} { return $stem[expr {3 - $k}] }
    return ""
}

# A clear track is kept between partners, and between a quiet net and any other, where they
# run side by side
proc clear {rows r n a b} {
    foreach k [list [expr {$r - 1}] [expr {$r + 1}]] {
        if {$k < 0 || $k >= [llength $rows]} continue
        foreach seg [lindex $rows $k] {
            lassign $seg sa sb sw m
            if {$a < $sb && $b > $sa && ($m eq [partner $n] || $n in $::quiet || $m in $::quiet)} { return 0 }
        }
    }
    return 1
}

# Nets of a channel's pins in name order, each after the nets whose tracks must lie under it
# (below), and the nets left over when straps cross both ways
proc stacking {pins} {
    set below {}
    foreach p $pins { dict set below [lindex $p 0] {} }
    foreach p $pins {
        lassign $p n x - dir
        if {$dir > 0} continue
        foreach q $pins {
            lassign $q m xq - dq
            if {$dq < 0 || $m eq $n || abs($xq - $x) >= 0.65} continue
            if {$m ni [dict get $below $n]} { dict lappend below $n $m }
        }
    }
    set order {}
    set left [lsort [dict keys $below]]
    while {[llength $left]} {
        set ready ""
        foreach n $left {
            set wait 0
            foreach m [dict get $below $n] { if {$m ni $order} { set wait 1 } }
            if {!$wait} { set ready $n; break }
        }
        if {$ready eq ""} break
        lappend order $ready
        set left [lsearch -all -inline -not -exact $left $ready]
    }
    return [list $order $below $left]
}

# Tracks of a channel packed left to right: {net {y x1 x2}}, and the height used.
# A strap coming down from the row above must not meet one going up from the row below,
# so a net with a down pin over another net's up pin takes a higher track.
proc pack {c {trunks ""}} {
    set spans {}
    foreach p $::chanpins($c) {
        lassign $p n x
        if {[dict exists $trunks $n]} { set t [lindex [dict get $trunks $n] 0]; set x2 $t } else { set x2 $x }
        set a [expr {min($x, $x2)}]; set b [expr {max($x, $x2)}]
        if {[dict exists $spans $n]} { lassign [dict get $spans $n] sa sb; set a [expr {min($a, $sa)}]; set b [expr {max($b, $sb)}] }
        dict set spans $n [list $a $b]
    }
    lassign [stacking $::chanpins($c)] order below left
    if {[llength $left]} { error "channel $c: crossing straps of [join $left {, }] need a dogleg" }
    set rows {}
    set tracks {}
    foreach n $order {
        lassign [dict get $spans $n] a b
        set r 0
        foreach m [dict get $below $n] { set r [expr {max($r, [lindex [dict get $tracks $m] 0] + 1)}] }
        for {} {$r < [llength $rows]} {incr r} {
            set free [clear $rows $r $n $a $b]
            foreach seg [lindex $rows $r] { lassign $seg sa sb sw; if {$a < $sb + 1.2 && $b > $sa - 1.2 || ($sw != [wide $n])} { set free 0 } }
            if {$free} break
        }
        while {![clear $rows $r $n $a $b]} { incr r }
        while {[llength $rows] <= $r} { lappend rows {} }
        lset rows $r [concat [lindex $rows $r] [list [list $a $b [wide $n] $n]]]
        dict set tracks $n [list $r $a $b]
    }
    set at 0.35
    set ys {}
    foreach row $rows { set w [expr {[llength $row] ? [lindex $row 0 2] : 0.3}]; lappend ys [expr {$at + $w / 2}]; set at [expr {$at + $w + 0.7}] }
    set out {}
    dict for {n v} $tracks { lassign $v r a b; dict set out $n [list [lindex $ys $r] $a $b] }
    return [list $out $at]
}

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

# ---- routing ---------------------------------------------------------------------------
# Metal4 of trunks and stacks: a trunk keeps 0.4 um from any other, 1.2 um where either is
# quiet, and 5 um from its differential partner's, which would otherwise run beside it the
# whole way between the same channels
set m4 {}
proc free {x w y1 y2 {net ""}} {
    set quiet [expr {$net in $::quiet}]
    foreach r $::m4 {
        lassign $r a b c d q m
        set g [expr {$m ne "" && $m eq [partner $net] ? 5.0 : ($quiet || $q eq "quiet" ? 1.2 : 0.4)}]
        if {$x + $w / 2 + $g > $a && $x - $w / 2 - $g < $b && $y2 + 0.4 > $c && $y1 - 0.4 < $d} { return 0 }
    }
    return 1
}
# stacks that reach Metal4 are kept as obstacles for the trunks
rename stack paint_stack
proc stack {from to x1 y1 x2 y2} {
    if {$from <= 4 && $to >= 4} { lappend ::m4 [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] }
    paint_stack $from $to $x1 $y1 $x2 $y2
}

# Supplies run on trunks at the right edge; other nets on a trunk near their pins' middle
proc trunks {} {
    set found {}
    set edge [expr {$::width + 1.0}]
    foreach c [array names ::chanpins] { foreach p $::chanpins($c) { dict lappend found [lindex $p 0] [list $c [lindex $p 1]] } }
    set out {}
    dict for {n list} $found {
        set chans [lsort -unique [lmap i $list {lindex $i 0}]]
        if {[llength $chans] < 2 && $n ni $::power} continue
        set ys [lmap c $chans { set ::chany($c) }]
        set y1 [expr {[tcl::mathfunc::min {*}$ys]}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 3.0}]
        set w [wide $n]
        if {$n in $::power} {
            set x [expr {$edge + $w / 2}]
            set edge [expr {$edge + $w + 0.8}]
        } else {
            set xs [lsort -real [lmap i $list {lindex $i 1}]]
            set mid [lindex $xs [expr {[llength $xs] / 2}]]
            for {set i 0} {$i < 2000} {incr i} {
                set x [expr {$mid + ($i % 2 ? 1 : -1) * ($i / 2) * 0.1}]
                if {[free $x $w $y1 $y2 $n]} break
            }
        }
        set x [grid $x]
        lappend ::m4 [list [expr {$x - $w / 2}] [expr {$x + $w / 2}] $y1 $y2 [expr {$n in $::quiet ? "quiet" : ""}] $n]
        dict set out $n [list $x $chans]
    }
    return $out
}

proc route {} {
    set trunks [trunks]
    set ends {}
    foreach c [array names ::chanpins] {
        lassign [pack $c $trunks] tracks height
        # a dry pass may grow a channel; the drawing pass must fit the last dry one
        if {!$::dry && [info exists ::chanh($c)] && $height > $::chanh($c) + 0.65} { error "channel $c needs $height um" }
        set ::chanh($c) [expr {max($height, [info exists ::chanh($c)] ? $::chanh($c) : 0)}]
        if {$::dry} continue
        dict for {n t} $tracks {
            lassign $t ty a b
            set ty [grid [expr {$::chany($c) + $ty}]]
            set half [expr {[wide $n] / 2}]
            rect m3 [expr {min($a - 0.15, ($a + $b) / 2 - 0.3)}] [expr {$ty - $half}] [expr {max($b + 0.15, ($a + $b) / 2 + 0.3)}] [expr {$ty + $half}]
            dict set ::track($n) $c $ty
            if {[dict exists $trunks $n]} {
                set x [lindex [dict get $trunks $n] 0]
                rect via3 [expr {$x - $half + 0.05}] [expr {$ty - $half + 0.05}] [expr {$x + $half - 0.05}] [expr {$ty + $half - 0.05}]
                dict lappend ends $n $ty
            }
        }
        # straps: Metal2 from each pin to its track; close ones of a net share a via
        set done {}
        foreach p [lsort -real -index 1 $::chanpins($c)] {
            lassign $p n x y dir
            set ty [dict get $::track($n) $c]
            set half [expr {[wide $n] / 2}]
            set y1 [expr {$y - $dir * 0.1}]
            set y2 [expr {$ty + $dir * 0.15}]
            if {abs($y2 - $y1) < 0.5} { set y2 [expr {$y1 + ($y2 >= $y1 ? 0.5 : -0.5)}] }
            rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            if {[dict exists $done $n] && abs([dict get $done $n] - $x) < 0.8} {
                set o [dict get $done $n]
                rect m2 [expr {min($o, $x) - 0.15}] [expr {$ty - 0.15}] [expr {max($o, $x) + 0.15}] [expr {$ty + 0.15}]
                rect via2 [expr {min($o, $x) - 0.1}] [expr {$ty - 0.1}] [expr {max($o, $x) + 0.1}] [expr {$ty + 0.1}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
            }
            dict set done $n $x
        }
    }
    if {$::dry} return
    dict for {n v} $trunks {
        lassign $v x
        set ys [dict get $ends $n]
        set half [expr {[wide $n] / 2}]
        rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        set ::trunk($n) [list $x [tcl::mathfunc::min {*}$ys]]
    }
}

# Bands across the block, and the straps of the emitters and collectors on them: Metal5 to a
# near band, TopMetal2 to a far one. A band of kind far, or one with Metal5 straps of a given
# half width, is its top level alone, a half to a third of the stack's capacitance for little
# more resistance, with cuts down to Metal5 only where something lands on it.
proc bands {} {
    foreach bus [array names ::bands] {
        lassign $::bands($bus) y1 y2 top half
        set straps [expr {[info exists ::straps($bus)] ? $::straps($bus) : {}}]
        set xs [concat $::reach($bus) [lmap e $straps { lindex $e 0 }]]
        set ::bandx($bus) [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
        if {$half eq ""} {
            paint_stack 5 $top $::bandx($bus) $y1 [expr {[tcl::mathfunc::max {*}$xs] + 1.2}] $y2
        } else {
            rect m$top $::bandx($bus) $y1 [expr {[tcl::mathfunc::max {*}$xs] + 1.2}] $y2
            set spans [expr {[info exists ::landing($bus)] ? $::landing($bus) : {}}]
            foreach e [expr {$half eq "far" ? {} : $straps}] {
                lassign $e x y
                set edge [expr {$y < $y1 ? $y1 + 0.3 : $y2 - 0.3}]
                lappend spans [list [expr {$x - 1.0}] [expr {$x + 1.0}] $edge [expr {$edge + ($y < $y1 ? 2.0 : -2.0)}]]
            }
            # landings closer than the TopMetal1 space share one patch
            set merged {}
            foreach s [lsort -real -index 0 $spans] {
                lassign $s a b c d
                set c [expr {min($c, $d)}]
                set d [expr {max([lindex $s 2], $d)}]
                if {[llength $merged] && $a < [lindex $merged end 1] + 1.7} {
                    lassign [lindex $merged end] ma mb mc md
                    lset merged end [list $ma [expr {max($b, $mb)}] [expr {min($c, $mc)}] [expr {max($d, $md)}]]
                } else { lappend merged [list $a $b $c $d] }
            }
            # a TopVia2 cut needs 1.9 um of TopMetal1
            foreach s $merged {
                lassign $s a b c d
                set grow [expr {max(0, (2.4 - ($b - $a)) / 2)}]
                paint_stack 5 $top [expr {$a - $grow}] $c [expr {$b + $grow}] $d
            }
        }
        foreach e $straps {
            lassign $e x y
            set to [expr {$y < $y1 ? $y1 + 0.5 : $y2 - 0.5}]
            if {$half ne "" && $half ne "far"} {
                set to [expr {$y < $y1 ? $y1 + 1.5 : $y2 - 1.5}]
                rect m5 [expr {$x - $half}] $y [expr {$x + $half}] $to
            } elseif {$top == 6} {
                rect m5 [expr {$x - 0.45}] $y [expr {$x + 0.45}] $to
            } else {
                paint_stack 5 7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
                rect m7 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $to
            }
        }
    }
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
