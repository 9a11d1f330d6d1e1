# ------------------------------------------------------------
# vga_core_draw.tcl  Netlist, drawing primitives, channels and routing of vga_core
# ------------------------------------------------------------
# Sourced by layout/vga_core.tcl, which sets the netlist, the kit and the sheet resistances
# before it and holds the floorplan.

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
# Body taps keep every part of the diffusion within 20 um of one (LU.a for a PMOS's well, LU.b
# for an NMOS's substrate). A PMOS longer than 15 um gets a second well tap at its right end.
# An NMOS longer than 15 um gets a contacted substrate strip along its bottom edge, joined to
# the left tap: no part of its diffusion is then more than the finger width and 0.5 um from a
# tie, and the device is no longer, so the nets strapped past its row keep their length.
proc mos {name x0 y0 {down ""} {reach ""} {ylimit 0}} {
    set kind [expr {[string match *pmos* [device $name model]] ? "p" : "n"}]
    lassign [device $name nets] drain gate source body
    set nf [device $name ng]
    set l  [device $name l]
    set wf [grid [expr {[device $name w] / $nf}]]
    set p  [expr {$l + 0.38}]
    set long [expr {$nf * $p > 15}]
    if {$kind eq "p" && $nf * $p > 35} { error "mos $name: a PMOS over 35 um needs a well tap between its ends" }
    rect [expr {$kind eq "n" ? "hvpsd" : "hvnsd"}] $x0 $y0 [expr {$x0 + 0.3}] [expr {$y0 + $wf}]
    rect [expr {$kind eq "n" ? "hvpsc" : "hvnsc"}] [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x0 + 0.23}] [expr {$y0 + $wf - 0.07}]
    set xd [expr {$x0 + 0.8}]
    set xe [expr {$xd + $nf * $p + 0.3}]
    rect hv${kind}diff $xd $y0 $xe [expr {$y0 + $wf}]
    if {$kind eq "n" && $long} {
        # the substrate strip 0.5 um under the diffusion, 0.27 um under the gate ends
        set ys [expr {$y0 - 0.8}]
        rect hvpsd $x0 $ys $xe [expr {$ys + 0.3}]
        rect hvpsd $x0 $ys [expr {$x0 + 0.3}] $y0
        rect hvpsc [expr {$x0 + 0.07}] [expr {$ys + 0.07}] [expr {$xe - 0.07}] [expr {$ys + 0.23}]
        rect m1    [expr {$x0 + 0.045}] [expr {$ys + 0.02}] [expr {$xe - 0.045}] [expr {$ys + 0.28}]
        rect m1    [expr {$x0 + 0.045}] [expr {$ys + 0.02}] [expr {$x0 + 0.255}] [expr {$y0 + 0.02}]
    }
    # a device on a quiet net keeps Metal2 to the pin ends of its fingers, against finger coupling
    set light [expr {$drain in $::quiet || $source in $::quiet}]
    for {set i 0} {$i <= $nf + 1} {incr i} {
        set xs  [expr {$i <= $nf ? $xd + $i * $p : $x0}]
        set n   [expr {$i > $nf ? $body : ($i % 2 ? $source : $drain)}]
        set dir [expr {$n in $down ? -1 : 1}]
        set ya  [expr {$y0 + 0.07}]
        set yb  [expr {$y0 + $wf - 0.07}]
        if {$light && $n ni $reach} { set ya [expr {$dir > 0 ? $yb - 0.6 : $ya}]; set yb [expr {$ya + 0.6}] }
        if {$i <= $nf} {
            rect hv${kind}dc [expr {$xs + 0.07}] [expr {$y0 + 0.07}] [expr {$xs + 0.23}] [expr {$y0 + $wf - 0.07}]
            if {$i < $nf} { rect poly [expr {$xs + 0.34}] [expr {$y0 - 0.23}] [expr {$xs + 0.34 + $l}] [expr {$y0 + $wf + 0.6}] }
        }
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
    set xg [expr {$xe + 0.45}]
    if {$kind eq "p" && $long} {
        set xt [expr {$xe + 0.5}]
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
