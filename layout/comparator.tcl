# Comparator drawn with the kit's sg13g2 generators. Magic writes comparator.gds in its working folder.

# Transistors (xschem/comparator.sch): name, type, width, length, drain, gate, source, body
set devices {
    MTAIL  nmos 4   0.13 tail   clkg   vss    vss
    MINP   nmos 4   0.5  x      inp    tail   vss
    MINN   nmos 4   0.5  y      inn    tail   vss
    MLN1   nmos 2   0.13 a      b      x      vss
    MLN2   nmos 2   0.13 b      a      y      vss
    MLP1   pmos 2   0.13 a      b      vdd    vdd
    MLP2   pmos 2   0.13 b      a      vdd    vdd
    MPRA   pmos 1   0.13 a      clkg   vdd    vdd
    MPRB   pmos 1   0.13 b      clkg   vdd    vdd
    MPRX   pmos 1   0.13 x      clkg   vdd    vdd
    MPRY   pmos 1   0.13 y      clkg   vdd    vdd
    MPBA1  pmos 1   0.13 an     a      vdd    vdd
    MNBA1  nmos 0.5 0.13 an     a      vss    vss
    MPBA2  pmos 1   0.13 set    an     vdd    vdd
    MNBA2  nmos 0.5 0.13 set    an     vss    vss
    MPBB1  pmos 1   0.13 bn     b      vdd    vdd
    MNBB1  nmos 0.5 0.13 bn     b      vss    vss
    MPBB2  pmos 1   0.13 clr    bn     vdd    vdd
    MNBB2  nmos 0.5 0.13 clr    bn     vss    vss
    MPQ0   pmos 2   0.13 q_p    vss    vdd    vdd
    MPQ1   pmos 2   0.13 q      set    q_p    vdd
    MPQ2   pmos 2   0.13 q      qb     q_p    vdd
    MNQ0   nmos 1   0.13 q      set    q_n    vss
    MNQ1   nmos 1   0.13 q_n    qb     vss    vss
    MNQ2   nmos 1   0.13 q      vss    vss    vss
    MPQB0  pmos 2   0.13 qb_p   rst    vdd    vdd
    MPQB1  pmos 2   0.13 qb     clr    qb_p   vdd
    MPQB2  pmos 2   0.13 qb     q      qb_p   vdd
    MNQB0  nmos 1   0.13 qb     clr    qb_n   vss
    MNQB1  nmos 1   0.13 qb_n   q      vss    vss
    MNQB2  nmos 1   0.13 qb     rst    vss    vss
    MPCN   pmos 1   0.13 clkn   clk    vdd    vdd
    MNCN   nmos 0.5 0.13 clkn   clk    vss    vss
    MPG0   pmos 2   0.13 clkg_m clkn   vdd    vdd
    MPG1   pmos 2   0.13 clkg   rst    clkg_m vdd
    MNG0   nmos 1   0.13 clkg   clkn   vss    vss
    MNG1   nmos 1   0.13 clkg   rst    vss    vss
}

# Mirror pairs from the tail outwards: the StrongARM, the buffers, then the SR latch. The q side's devices
# with their gates on vss mirror the reset devices of the qb side, so both outputs see the same load.
set pairs {
    MINP MINN  MLN1 MLN2  MLP1 MLP2  MPRX MPRY  MPRA MPRB
    MPBA1 MPBB1  MNBA1 MNBB1  MPBA2 MPBB2  MNBA2 MNBB2
    MPQ1 MPQB1  MNQ0 MNQB0  MPQ2 MPQB2  MNQ1 MNQB1  MPQ0 MPQB0  MNQ2 MNQB2
}

# Clock gate beyond the SR latch, half at each end
set left_end {MPCN MNCN MPG0}
set right_end {MPG1 MNG0 MNG1}

# Channel tracks from the top. A pair shares its tracks, one net left and the other right of the axis.
# The cross-coupled nets reach both sides, so each of them changes track at the axis (its right-hand
# part is NET_r) and both nets of a pair see the same neighbours. clkg runs below those tracks, because a
# clock drop beside a change of track couples more into one net of the pair than into the other.
set order {clk clkn clkg_m vdd {a b_r} {b a_r} vss {qb q_r} {q qb_r} rst clkg tail {x y} {inp inn} {an bn}
    {set clr} {q_p qb_p} {q_n qb_n}}
set crossed {a b q qb}
set ports {inp inn clk rst q qb vdd vss}
set spans {tail x y a b a_r b_r an bn set clr q qb q_r qb_r q_p qb_p q_n qb_n inp inn clkg clkn clkg_m}

foreach {name type width length drain gate source body} $devices {
    set device($name) [list $type $width $length $drain $gate $source $body]
}

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

proc span {name} {
    return [expr {1.02 + [lindex $::device($name) 2] + 0.38}]
}

# One single-finger device with its top on y = 0. A mirrored one has its drain on the left, its gate drop
# on the right and its body tap on the left. A centred one takes its gate drop on both sides.
proc device {name x mirrored {centred 0}} {
    lassign $::device($name) type width length drain gate source body
    if {$mirrored} {
        foreach terminal {drain gate source} {
            if {[lsearch $::crossed [set $terminal]] >= 0} {
                set $terminal [set $terminal]_r
            }
        }
    }
    set m [mos $name $type $width $length 1 $x [expr {-[height $width]}]]
    set middle [dict get $m middle]
    set gate_x [lindex [dict get $m gates] 0]

    # A 1 um finger leaves exactly room for the source and drain Metal2 between the gate line and the
    # top gate pad, 0.05 um beside it, so the via goes 0.215 um below the finger's centre
    if {$width == 1.0} {
        set middle [expr {[dict get $m y0] + 0.875}]
    }

    # The top gate pad's own Metal2 is under the minimum area at L = 0.5 um
    if {$length >= 0.42} {
        set y1 [dict get $m y1]
        rect m2 [expr {$gate_x - 0.105}] [expr {$y1 - 0.515}] [expr {$gate_x + 0.105}] [expr {$y1 + 0.2}]
    }
    set x0 [dict get $m x0]
    set x1 [dict get $m x1]
    lassign [dict get $m strips] left right
    if {$mirrored} {
        lassign [list $drain $source $x0 [expr {$x1 + 0.6}]] left_net right_net corner out
    } else {
        lassign [list $source $drain $x1 [expr {$x0 - 0.6}]] left_net right_net corner out
    }

    if {$width < 1.0} {
        sideways $m $width $left_net $gate $right_net
    } else {
        foreach strip [list $left $right] net [list $left_net $right_net] {
            sd_stack $strip $middle
            drop $net $strip $middle
        }
        gate_line [dict get $m gates] [dict get $m gate_bottom] $out $gate
        if {$centred} {
            gate_line [dict get $m gates] [dict get $m gate_bottom] [expr {$x1 + 0.6}] $gate
        }
    }
    body_stack $corner [dict get $m y1] $body
}

# A crossed pair changes tracks at x: the upper net steps down on Metal3, the lower one steps up over it
# on Metal5
proc crossover {upper lower x} {
    set high $::bus($upper)
    set low $::bus($lower)
    drop $upper $x $low
    drop ${upper}_r $x $low
    feed $lower [expr {$x - 1.0}] [expr {$high + 0.2}]
    feed ${lower}_r [expr {$x + 1.0}] [expr {$high + 0.2}]
    rect m5 [expr {$x - 1.2}] [expr {$high - 0.2}] [expr {$x + 1.2}] [expr {$high + 0.2}]
}

# Start
cellname rename (UNNAMED) comparator
random seed 1
box values 0um 0um 0um 0um
set gap 2.0

# Left half up to the tail, whose gate is the axis
set x 0.0
set left_half $left_end
for {set k [expr {[llength $pairs] - 2}]} {$k >= 0} {incr k -2} {
    lappend left_half [lindex $pairs $k]
}
foreach name $left_half {
    device $name $x 0
    set at($name) $x
    set x [expr {$x + [span $name] + $gap}]
}
device MTAIL $x 0 1
set at(MTAIL) $x
set axis [expr {$at(MTAIL) + [span MTAIL] / 2.0}]

# Right half, each device at the mirror place of its partner
foreach {inner outer} $pairs {
    set x [expr {2.0 * $axis - $at($inner) - [span $inner]}]
    device $outer $x 1
}
set x [expr {$x + [span $outer] + $gap}]
foreach name $right_end {
    device $name $x 1
    set x [expr {$x + [span $name] + $gap}]
}

# A track for every net
foreach net [lsort -unique [lmap item $drops {lindex $item 0}]] {
    if {[lsearch [concat {*}$order] $net] < 0} {
        error "net $net has no channel track"
    }
}
channel $order

# The tail's vss drop rises just left of the axis past q and qb
crossover a b $axis
crossover qb q [expr {$axis + 0.3}]

# Drops and buses
set left -4.0
route $order $left 0.4 $spans

# clkg reaches the clock gate at the right end only. Its bus goes as far out on the left, so the drops of
# each pair cross it on both sides alike.
set reaches [lmap item $drops {expr {[lindex $item 0] eq "clkg" ? [lindex $item 1] : [continue]}}]
rect m4 [expr {2.0 * $axis - [tcl::mathfunc::max {*}$reaches] - 0.3}] [expr {$bus(clkg) - 0.3}] \
    [tcl::mathfunc::min {*}$reaches] [expr {$bus(clkg) + 0.3}]

# Port labels at the left end of each bus
labels $ports $ports $left

select top cell
gds write comparator
quit -noprompt
