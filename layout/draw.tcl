# Drawing helpers shared by the layout scripts

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Connections to the channel: drops rise on Metal3, feeds come down on Metal5
set drops {}
set feeds {}

proc drop {net x y} {
    lappend ::drops [list $net $x $y]
}

proc feed {net x y} {
    lappend ::feeds [list $net $x $y]
}

proc sd_stack {x y} {
    square via1 $x $y 0.2
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.575}]
    square via2 $x $y 0.2
}

proc body_stack {x y net} {
    square m1 $x $y 0.4
    square via1 $x $y 0.2
    square m2 $x $y 0.4
    square via2 $x $y 0.2
    drop $net $x $y
}

# Metal2 line through the gate pads to a drop beside the device
proc gate_line {gates y to net} {
    set xs [concat $gates $to]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$low - 0.2}] [expr {$y - 0.145}] [expr {$high + 0.2}] [expr {$y + 0.145}]
    square via2 $to $y 0.2
    drop $net $to $y
}

# Channel of horizontal Metal4 buses, one a net, the first net of order on top; returns the channel's top.
# An item of order may list several nets that share its track, each spanning only its own reaches.
proc channel {order} {
    set track 1.2
    set bottom 1.5
    set index 0
    foreach item [lreverse $order] {
        foreach net $item {
            set ::bus($net) [expr {$bottom + ($index + 0.5) * $track}]
        }
        incr index
    }
    return [expr {$bottom + [llength $order] * $track}]
}

# Drops up to their bus on Metal3, feeds down to theirs on Metal5, and each bus from left to its last reach.
# A net in spans gets a bus over its own reaches only, so mirrored nets get buses of equal length.
proc route {order left feed_width {spans {}}} {
    foreach item $::drops {
        lassign $item net dx dy
        rect m3 [expr {$dx - 0.1}] [expr {$dy - 0.16}] [expr {$dx + 0.1}] [expr {$::bus($net) + 0.2}]
        square via3 $dx $::bus($net) 0.2
        lappend reach($net) $dx
    }
    foreach item $::feeds {
        lassign $item net fx fy
        set half [expr {$feed_width / 2.0}]
        rect m5 [expr {$fx - $half}] [expr {$::bus($net) - 0.15}] [expr {$fx + $half}] $fy
        square via4 $fx $::bus($net) 0.2
        lappend reach($net) $fx
    }
    foreach net [concat {*}$order] {
        set y $::bus($net)
        if {[lsearch $spans $net] >= 0} {
            set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
            set ::bus_left($net) $low
            rect m4 $low [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}] [expr {$y + 0.3}]
            continue
        }
        set xs [list $left [expr {$left + 1.0}]]
        if {[info exists reach($net)]} {
            lappend xs {*}$reach($net)
        }
        rect m4 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.3}]
    }
}

# Labels at the left end of the buses; those in ports become ports
proc labels {nets ports left} {
    foreach net $nets {
        set y $::bus($net)
        set x [expr {[info exists ::bus_left($net)] ? $::bus_left($net) : $left}]
        box values [snap $x]um [snap [expr {$y - 0.3}]]um [snap [expr {$x + 0.6}]]um [snap [expr {$y + 0.3}]]um
        label $net c m4
        if {[lsearch $ports $net] >= 0} {
            select area label
            port make
        }
    }
}

# MiM capacitor, both plates fed down from its bottom edge
proc mim {name side x y top_net bottom_net} {
    set size [expr {$side + 1.2}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    # The generator stops a side at 30 um, so its limit is raised to the rule deck's 5625 um2 (MIM.g)
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75 doports 0
    feed $bottom_net [expr {$x + 2.5}] $y

    set tx [expr {$x + $size - 2.5}]
    rect m6 [expr {$tx - 0.82}] [expr {$y - 3.0}] [expr {$tx + 0.82}] [expr {$y + 1.5}]
    rect m5 [expr {$tx - 0.7}] [expr {$y - 2.8}] [expr {$tx + 0.7}] [expr {$y - 1.4}]
    square via5 $tx [expr {$y - 2.1}] 1.0
    feed $top_net $tx [expr {$y - 1.4}]
    return $size
}

# One generator MOS with its ring, lower left of the ring's centre line at x y
proc mos {name type finger length fingers x y {vias 0} {gate_vias 100}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::sg13_lv_$type $name w $finger l $length nf $fingers guard 1 \
        topc 1 botc 1 viasrc $vias viadrn $vias viagate $gate_vias doports 0

    set pitch [expr {$length + 0.38}]
    set below 0.59
    set above 0.59
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$x + 0.51 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$x + 0.51 + ($k + 0.5) * $pitch}]
    }
    set y1 [expr {$y + $below + $finger + $above}]

    # Short gate pads on the unused top row need more Metal2 area
    if {$length < 0.42 && $gate_vias} {
        for {set k 0} {$k < $fingers} {incr k} {
            set gate [expr {$x + 0.51 + ($k + 0.5) * $pitch}]
            rect m2 [expr {$gate - 0.105}] [expr {$y1 - 0.515}] [expr {$gate + 0.105}] [expr {$y1 + 0.2}]
        }
    }

    # Narrow fingers take their via near the top, clear of the gate line. Fingers of 1 to 1.42 um take it
    # low instead, because a Metal2 stack in the middle would touch the grown gate pads above it.
    if {$finger < 1.0} {
        set middle [expr {$y + $below + $finger - 0.17}]
    } elseif {$finger < 1.42} {
        set middle [expr {$y + $below + $finger - 0.71}]
    } else {
        set middle [expr {$y + $below + $finger / 2.0}]
    }
    return [dict create x0 $x x1 [expr {$x + 1.02 + $fingers * $pitch}] y0 $y y1 $y1 \
        strips $strips gates $gates middle $middle \
        gate_bottom [expr {$y + 0.37}] gate_top [expr {$y1 - 0.37}]]
}

proc height {finger} {
    return [expr {$finger + 1.18}]
}

# Transmission gate: PMOS over NMOS on shared drops, NMOS gate and body on the left, PMOS ones on the right
proc tgate {name nfinger pfinger length fingers x top a b en enb} {
    set p [mos ${name}_p pmos $pfinger $length $fingers $x [expr {$top - [height $pfinger]}]]
    set n [mos ${name}_n nmos $nfinger $length $fingers $x \
        [expr {[dict get $p y0] - 1.2 - [height $nfinger]}]]
    set k 0
    foreach strip [dict get $n strips] {
        sd_stack $strip [dict get $n middle]
        sd_stack $strip [dict get $p middle]
        drop [expr {$k % 2 ? $b : $a}] $strip [dict get $n middle]
        incr k
    }
    gate_line [dict get $n gates] [dict get $n gate_bottom] [expr {$x - 0.6}] $en
    gate_line [dict get $p gates] [dict get $p gate_bottom] [expr {[dict get $p x1] + 0.6}] $enb
    body_stack $x [dict get $n y1] vss
    body_stack [dict get $p x1] [dict get $p y1] vdd
    return [dict get $p x1]
}

proc single {name type width length fingers x top drain gate source body} {
    set finger [expr {double($width) / $fingers}]
    if {$fingers == 1 && $finger < 1.0} {
        return [narrow $name $type $finger $length $x $top $drain $gate $source $body]
    }
    set m [mos $name $type $finger $length $fingers $x [expr {$top - [height $finger]}]]
    set k 0
    foreach strip [dict get $m strips] {
        sd_stack $strip [dict get $m middle]
        drop [expr {$k % 2 ? $drain : $source}] $strip [dict get $m middle]
        incr k
    }
    gate_line [dict get $m gates] [dict get $m gate_bottom] [expr {$x - 0.6}] $gate
    body_stack [dict get $m x1] [dict get $m y1] $body
    return [dict get $m x1]
}

# A finger too narrow for a via beside its gate pads: source and drain leave sideways, the gate goes straight up
proc narrow {name type finger length x top drain gate source body} {
    set m [mos $name $type $finger $length 1 $x [expr {$top - [height $finger]}]]
    sideways $m $finger $source $gate $drain
    body_stack [dict get $m x1] [dict get $m y1] $body
    return [dict get $m x1]
}

# Sideways wiring of one narrow finger: Metal2 out to a drop on each side, the gate's drop above it
proc sideways {m finger left_net gate right_net} {
    lassign [dict get $m strips] left right
    set x0 [dict get $m x0]
    set x1 [dict get $m x1]
    set y [expr {[dict get $m y0] + 0.59 + $finger / 2.0}]
    set gate_x [lindex [dict get $m gates] 0]
    rect m2 [expr {$gate_x - 0.105}] [expr {[dict get $m y0] - 0.2}] [expr {$gate_x + 0.105}] [dict get $m gate_bottom]
    square via1 $left $y 0.2
    square via1 $right $y 0.2
    rect m2 [expr {$x0 - 0.8}] [expr {$y - 0.1}] [expr {$left + 0.15}] [expr {$y + 0.1}]
    rect m2 [expr {$right - 0.15}] [expr {$y - 0.1}] [expr {$x1 + 0.8}] [expr {$y + 0.1}]
    square via2 [expr {$x0 - 0.6}] $y 0.2
    square via2 [expr {$x1 + 0.6}] $y 0.2
    drop $left_net [expr {$x0 - 0.6}] $y
    drop $right_net [expr {$x1 + 0.6}] $y
    square via2 $gate_x [dict get $m gate_top] 0.2
    drop $gate $gate_x [dict get $m gate_top]
}

# The poly contact's own Metal1 is too short for a via, so the pad grows towards the device
proc gate_via {x y toward} {
    set low [expr {$toward eq "up" ? 0.11 : 0.15}]
    rect m1 [expr {$x - 0.2}] [expr {$y - $low}] [expr {$x + 0.2}] [expr {$y + 0.26 - $low}]
    square via1 $x $y 0.2
}

# OTA nets by their names in the integrator
proc ota {net} {
    if {[info exists ::ota_net($net)]} {
        return $::ota_net($net)
    }
    return xota_$net
}

# OTA of an integrator from x in the device row: half its CMFB switches, its devices with the input pair
# (the script's own pair procedure) in the middle, then the other half; returns the next free x
proc ota_row {x top} {
    set split [expr {[llength $::ota_switches] / 2}]
    foreach {name nwidth pwidth length a b en enb} [lrange $::ota_switches 0 [expr {$split - 1}]] {
        set x [expr {[tgate $name $nwidth $pwidth $length 1 $x $top [ota $a] [ota $b] [ota $en] [ota $enb]] + 2.0}]
    }

    set middle [expr {[llength $::ota_devices] / 18}]
    set index 0
    foreach {name type width length fingers drain gate source body} $::ota_devices {
        if {$index == $middle} {
            set x [expr {$x + 1.5}]
            lassign $::ota_pair pname pwidth pfingers plength drain_a drain_b gate_a gate_b tail
            set x [expr {[pair $pname $pwidth $pfingers $plength $x $top [ota $drain_a] [ota $drain_b] \
                [ota $gate_a] [ota $gate_b] [ota $tail]] + 3.5}]
        }
        set x [expr {[single $name $type $width $length $fingers $x $top \
            [ota $drain] [ota $gate] [ota $source] [ota $body]] + 2.0}]
        incr index
    }

    foreach {name nwidth pwidth length a b en enb} [lrange $::ota_switches $split end] {
        set x [expr {[tgate $name $nwidth $pwidth $length 1 $x $top [ota $a] [ota $b] [ota $en] [ota $enb]] + 2.0}]
    }
    return $x
}

# Capacitor array grid: the lower left corner of unit (r, c) and its centre's x, with row and column -1 for
# the dummy ring; each script sets ax, ay, plate, pitch_x and pitch_y
proc corner {r c} {
    return [list [expr {$::ax + ($c + 1) * $::pitch_x}] [expr {$::ay + ($r + 1) * $::pitch_y}]]
}

proc centre_x {c} {
    return [expr {$::ax + ($c + 1) * $::pitch_x + $::plate / 2.0}]
}

# Straps between neighbours of the array on the same plate nets, and down the dummy columns, so the dummies
# form one ring. The top-plate strap leaves a unit at edge and spans low to high across it.
proc same {r1 c1 r2 c2 which} {
    set one [plates $r1 $c1]
    set two [plates $r2 $c2]
    if {$one eq "" && $two eq ""} {
        return 1
    }
    if {$one eq "" || $two eq ""} {
        return 0
    }
    return [expr {[lindex $one $which] eq [lindex $two $which]}]
}

proc straps {edge low high} {
    for {set r -1} {$r <= $::rows} {incr r} {
        for {set c -1} {$c <= $::columns} {incr c} {
            lassign [corner $r $c] cx cy
            if {$c < $::columns && [same $r $c $r [expr {$c + 1}] 0]} {
                rect m6 [expr {$cx + $edge}] [expr {$cy + $low}] [expr {$cx + $::pitch_x + 1.0}] [expr {$cy + $high}]
            }
            if {$c < $::columns && [same $r $c $r [expr {$c + 1}] 1]} {
                rect m5 [expr {$cx + $::plate}] $cy [expr {$cx + $::pitch_x}] [expr {$cy + $::plate}]
            }
            if {$r < $::rows && ($c < 0 || $c >= $::columns)} {
                rect m6 [expr {$cx + $low}] [expr {$cy + $edge}] [expr {$cx + $high}] [expr {$cy + $::pitch_y + 1.0}]
                rect m5 $cx [expr {$cy + $::plate}] [expr {$cx + $::plate}] [expr {$cy + $::pitch_y}]
            }
        }
    }
}

# Bottom-plate spines on Metal4 under the array, one for each net and x of the tabs (net, x, row)
proc bottom_spines {tabs} {
    set spine_rows {}
    foreach tab $tabs {
        lassign $tab net tx r
        lassign [corner $r 0] cx cy
        rect m5 [expr {$tx - 0.3}] [expr {$cy - 0.8}] [expr {$tx + 0.3}] $cy
        square via4 $tx [expr {$cy - 0.45}] 0.2
        dict lappend spine_rows [list $net $tx] $r
    }
    dict for {key spine_row_list} $spine_rows {
        lassign $key net tx
        set highest [tcl::mathfunc::max {*}$spine_row_list]
        lassign [corner $highest 0] cx cy
        rect m4 [expr {$tx - 0.25}] [expr {$::ay - 2.3}] [expr {$tx + 0.25}] [expr {$cy - 0.2}]
        square via4 $tx [expr {$::ay - 2.0}] 0.2
        feed $net $tx [expr {$::ay - 1.8}]
    }
}

# Top-plate spines on TopMetal2 over the array, in the columns that the named array gives each net, down to
# a band under the array
proc top_spines {columns_of} {
    upvar #0 $columns_of spine
    set band [expr {$::ay - 6.0}]
    foreach net [array names spine] {
        foreach c $spine($net) {
            set tx [centre_x $c]
            set highest -1
            for {set r 0} {$r < $::rows} {incr r} {
                if {[lindex [plates $r $c] 0] eq $net} {
                    lassign [corner $r $c] cx cy
                    square via6 $tx [expr {$cy + $::plate / 2.0}] 2.0
                    set highest [expr {$cy + $::plate / 2.0}]
                }
            }
            rect m7 [expr {$tx - 1.5}] [expr {$band - 1.5}] [expr {$tx + 1.5}] [expr {$highest + 1.5}]
            square m6 $tx $band 3.0
            square via6 $tx $band 2.0
            square m5 $tx $band 1.6
            square via5 $tx $band 1.0
            feed $net $tx $band
        }
    }
}

# OTA's CMFB capacitors, the first half left of the array and the rest right of it
proc cmfb_caps {} {
    set half [expr {[llength $::ota_caps] / 2}]
    set x $::ax
    foreach {name side top_net bottom_net} [lrange $::ota_caps 0 [expr {$half - 1}]] {
        set x [expr {$x - $side - 7.2}]
    }
    foreach {name side top_net bottom_net} [lrange $::ota_caps 0 [expr {$half - 1}]] {
        set x [expr {$x + [mim $name $side $x $::ay [ota $top_net] [ota $bottom_net]] + 6.0}]
    }
    set x [expr {$::ax + ($::columns + 2) * $::pitch_x + 6.0}]
    foreach {name side top_net bottom_net} [lrange $::ota_caps $half end] {
        set x [expr {$x + [mim $name $side $x $::ay [ota $top_net] [ota $bottom_net]] + 6.0}]
    }
}

# Dummy ring tied to vss on both plates, from the left dummy column
proc dummy_tie {} {
    set tx [centre_x -1]
    rect m6 [expr {$tx - 0.82}] [expr {$::ay - 3.0}] [expr {$tx + 0.82}] [expr {$::ay + 2.0}]
    rect m5 [expr {$tx - 0.7}] [expr {$::ay - 2.8}] [expr {$tx + 0.7}] $::ay
    square via5 $tx [expr {$::ay - 2.1}] 1.0
    feed vss $tx [expr {$::ay - 2.8}]
}
