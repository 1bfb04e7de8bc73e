# Bias network drawn with the kit's sg13g2 generators. Magic writes bias.gds in its working folder.

# Transistors (xschem/bias.sch): name, type, total width, length, fingers, drain, gate, source, body
set devices {
    MNMC  nmos 10 1 1 refg   ibias refm   vss
    MNMS  nmos 20 2 2 refm   refg  vss    vss
    MPS1A pmos 30 3 4 psrc1a vbp1  vdd    vdd
    MPC1A pmos 42 1 6 vbp1   vbpc1 psrc1a vdd
    MNC1A nmos 10 1 1 vbpc1  ibias nsrc1a vss
    MNS1A nmos 20 2 2 nsrc1a refg  vss    vss
    MPS1B pmos 30 3 4 psrc1b vbp1  vdd    vdd
    MPC1B pmos 42 1 6 vbnc1  vbpc1 psrc1b vdd
    MNC1B nmos 5  1 1 vbn1   vbnc1 nsrc1b vss
    MNS1B nmos 6  8 1 nsrc1b vbn1  vss    vss
    MPS2A pmos 16 1 2 psrc2a vbp2  vdd    vdd
    MPC2A pmos 32 1 4 vbp2   vbpc2 psrc2a vdd
    MNC2A nmos 10 1 1 vbpc2  ibias nsrc2a vss
    MNS2A nmos 20 2 2 nsrc2a refg  vss    vss
    MPS2B pmos 16 1 2 psrc2b vbp2  vdd    vdd
    MPC2B pmos 32 1 4 vbnc2  vbpc2 psrc2b vdd
    MNC2B nmos 8  1 2 vbn2   vbnc2 nsrc2b vss
    MNS2B nmos 4  4 1 nsrc2b vbn2  vss    vss
}

# rppd resistors, 0.5 um wide: name, length, ends
set resistors {
    RM  70  ibias refg
    RP1 55  vbp1  vbpc1
    RN1 78  vbnc1 vbn1
    RP2 78  vbp2  vbpc2
    RN2 78  vbnc2 vbn2
    RV1 290 vcm   vcmi
    RV2 290 vcmi  vss
}

# MiM capacitors: name, side, copies, top plate, bottom plate
set capacitors {
    CBN1 18 1 vbn1 vss
    CBN2 18 1 vbn2 vss
    CV   36 2 vcmi vss
}

# Device row from left to right. A list of several names is one interdigitated device that shares
# gate and source, with each name owning the drain strip at its place (two fingers a strip).
set row {
    MNC1A MNMC MNC2A {MNS1A MNMS MNS2A} MNC1B MNS1B MNC2B MNS2B
    {MPS1A MPS1B MPS1B MPS1A} MPC1A MPC1B {MPS2A MPS2B} MPC2A MPC2B
}

set ports {ibias vcm vcmi vbp1 vbpc1 vbnc1 vbn1 vbp2 vbpc2 vbnc2 vbn2 vdd vss}

foreach {name type width length fingers drain gate source body} $devices {
    set device($name) [list $type $width $length $fingers $drain $gate $source $body]
}

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Metal2 up to Metal5. The resistor heads' own Metal2 is under the minimum area, so it is grown here.
proc up_stack {x y} {
    square m2 $x $y 0.4
    square via2 $x $y 0.2
    square m3 $x $y 0.4
    square via3 $x $y 0.2
    square m4 $x $y 0.4
    square via4 $x $y 0.2
    square m5 $x $y 0.4
}

# Devices of one row item: even strips are the shared source, odd strips the drains in the item's order
proc item {names x top} {
    lassign $::device([lindex $names 0]) type width length fingers drain gate source body
    set finger [expr {double($width) / $fingers}]
    if {[llength $names] > 1} {
        foreach name [lsort -unique $names] {
            lassign $::device($name) t w l f
            if {$f % 2 || $f / 2 != [llength [lsearch -all $names $name]] || double($w) / $f != $finger || $l != $length} {
                error "$name does not fit its interdigitated group $names"
            }
        }
        set fingers [expr {2 * [llength $names]}]
    }
    set m [mos [join $names _] $type $finger $length $fingers $x [expr {$top - 1.18 - $finger}]]

    set k 0
    foreach strip [dict get $m strips] {
        sd_stack $strip [dict get $m middle]
        if {$k % 2 == 0} {
            drop $source $strip [dict get $m middle]
        } elseif {[llength $names] > 1} {
            drop [lindex $::device([lindex $names [expr {$k / 2}]]) 4] $strip [dict get $m middle]
        } else {
            drop $drain $strip [dict get $m middle]
        }
        incr k
    }
    gate_line [dict get $m gates] [dict get $m gate_bottom] [expr {$x - 0.6}] $gate
    body_stack [dict get $m x1] [dict get $m y1] $body
    return [dict get $m x1]
}

# Straight rppd with its ring at x y. Both heads climb to Metal5 and the top one comes down beside the body.
proc resistor {name length x y bottom_net top_net} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 1 doports 0
    set cx [expr {$x + 0.81}]
    set low [expr {$y + 0.75}]
    set high [expr {$y + $length + 1.23}]

    # Magic writes no EXTBlock over rppd, so the poly grown by 0.18 um goes in as a mask hint
    lappend ::extblock [snap [expr {$cx - 0.43}]] [snap [expr {$y + 0.38}]] \
        [snap [expr {$cx + 0.43}]] [snap [expr {$y + $length + 1.6}]]

    up_stack $cx $low
    feed $bottom_net $cx $low
    up_stack $cx $high
    rect m5 [expr {$cx - 0.2}] [expr {$high - 0.2}] [expr {$cx + 1.8}] [expr {$high + 0.2}]
    feed $top_net [expr {$cx + 1.6}] $high

    square m1 $x $y 0.4
    square via1 $x $y 0.2
    up_stack $x $y
    feed vss $x $y
    return [expr {$x + 1.62}]
}

# Start
cellname rename (UNNAMED) bias
box values 0um 0um 0um 0um
set extblock {}

# Device row, tops on y = 0
set x 0.0
foreach names $row {
    set x [expr {[item $names $x 0.0] + 2.0}]
}

# Channel tracks, one a net
set nets [lmap item $drops {lindex $item 0}]
foreach {name length bottom_net top_net} $resistors {
    lappend nets $bottom_net $top_net
}
set order $ports
foreach net [lsort -unique $nets] {
    if {[lsearch $order $net] < 0} {
        lappend order $net
    }
}
set channel_top [channel $order]

# Resistors and capacitors above the channel
set base [expr {$channel_top + 9.0}]
set x 0.0
foreach {name length bottom_net top_net} $resistors {
    set x [expr {[resistor $name $length $x $base $bottom_net $top_net] + 2.6}]
}
set x [expr {$x + 4.0}]
foreach {name side copies top_net bottom_net} $capacitors {
    for {set k 1} {$k <= $copies} {incr k} {
        set x [expr {$x + [mim ${name}_$k $side $x $base $top_net $bottom_net] + 6.0}]
    }
}

select top cell
units microns
property MASKHINTS_EXTBLOCK $extblock

# Drops, feeds and buses
set left -4.0
route $order $left 0.4

# Port labels at the left end of each bus
labels $ports $ports $left

select top cell
gds write bias
quit -noprompt
