# Integrator 2 drawn with the kit's sg13g2 generators. Magic writes int2.gds in its working folder.

# OTA2 sizes (xschem/ota2.sch): name, type, total width, length, fingers, drain, gate, source, body
set ota_devices {
    MPT  pmos 32  1   4  tail   vbp    vdd   vdd
    MPS1 pmos 16  1   2  srca   vbp    vdd   vdd
    MPC1 pmos 32  1   4  outn   vbpc   srca  vdd
    MPB1 pmos 3.2 1   1  boosta vbp    vdd   vdd
    MNB1 nmos 2   1   1  boosta folda  vss   vss
    MNC1 nmos 8   1   2  outn   boosta folda vss
    MNS1 nmos 8   4   2  folda  cmc    vss   vss
    MNT  nmos 0.5 0.3 1  cmc    rst    vbn   vss
    MNS2 nmos 8   4   2  foldb  cmc    vss   vss
    MNC2 nmos 8   1   2  outp   boostb foldb vss
    MNB2 nmos 2   1   1  boostb foldb  vss   vss
    MPB2 pmos 3.2 1   1  boostb vbp    vdd   vdd
    MPC2 pmos 32  1   4  outp   vbpc   srcb  vdd
    MPS2 pmos 16  1   2  srcb   vbp    vdd   vdd
}

# Input pair: width and fingers of each side, length, drains, gates, tail
set ota_pair {MPI 10 2 1 folda foldb inp inn tail}

# CMFB switches as transmission gates: name, NMOS width, PMOS width, length, ends, gates
set ota_switches {
    R1 1 2 0.3 topa vcm  ph1 ph1b
    R2 1 2 0.3 bota vbn  ph1 ph1b
    F1 1 2 0.3 topa outp ph2 ph2b
    F2 1 2 0.3 bota cmc  ph2 ph2b
    F3 1 2 0.3 topb outn ph2 ph2b
    F4 1 2 0.3 botb cmc  ph2 ph2b
    R3 1 2 0.3 topb vcm  ph1 ph1b
    R4 1 2 0.3 botb vbn  ph1 ph1b
}

# CMFB capacitors: name, side, top plate, bottom plate
set ota_caps {
    CC1 8   outp cmc
    CS1 5.6 topa bota
    CS2 5.6 topb botb
    CC2 8   outn cmc
}

# OTA2 ports as wired in integrator 2
array set ota_net {inp sumn inn sump outp outp outn outn vcm vcm vbp vbp vbpc vbpc vbnc vbnc vbn vbn
    ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b rst rst vdd vdd vss vss}

# Integrator switches, all of the unit transmission gate (2 um NMOS, 4 um PMOS): name, a, b, en, enb
set p_switches {
    xstvp1 topp  vcmi  ph1  ph1b
    xstsp1 topp  sump  ph2  ph2b
    xsxip1 botxp x1p   ph1d ph1db
    xsxcp1 botxp vcm   ph2d ph2db
    xsrcp1 botrp vcm   ph1d ph1db
    xsrpp1 botrp vrefp sdp  sdpb
    xsrnp1 botrp vrefn sdn  sdnb
    xrop   outp  vcm   rst  rstb
    xrsp   sump  vcmi  rst  rstb
}
set n_switches {
    xrsn   sumn  vcmi  rst  rstb
    xron   outn  vcm   rst  rstb
    xsrnn1 botrn vrefp sdn  sdnb
    xsrpn1 botrn vrefn sdp  sdpb
    xsrcn1 botrn vcm   ph1d ph1db
    xsxcn1 botxn vcm   ph2d ph2db
    xsxin1 botxn x1n   ph1d ph1db
    xstsn1 topn  sumn  ph2  ph2b
    xstvn1 topn  vcmi  ph1  ph1b
}

set ports {x1p x1n vrefp vrefn vcm vcmi outp outn ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db sdp sdpb sdn sdnb
    rst rstb vbp vbpc vbnc vbn vdd vss}

# Capacitor array: 8 rows of 11 units, each row one side; i is Ci2, x is Cx2 and r is Cr2. The rows and
# columns are point-symmetric with the sides exchanged, so every kind of unit over both sides has its
# centroid at the array centre, and on each side Cx2 and Cr2 share a centroid.
set array_rows {
    p {i i i i x r x i i i i}
    n {i i i i x r x i i i i}
    n {i i i i i i i i i i i}
    p {i i i i x x x i i i i}
    n {i i i i x x x i i i i}
    p {i i i i i i i i i i i}
    p {i i i i x r x i i i i}
    n {i i i i x r x i i i i}
}
set rows [expr {[llength $array_rows] / 2}]
set columns 11
set unit 5.72
set plate 6.92
set pitch_x 7.52
set pitch_y 8.32

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Input pair as four fingers A B B A on two shared tail strips, so both sides share a centroid
proc pair {name width fingers length x top drain_a drain_b gate_a gate_b tail} {
    if {$fingers != 2} {
        error "$name: the A B B A pair takes two fingers a side"
    }
    set finger [expr {double($width) / $fingers}]
    set m [mos $name pmos $finger $length 4 $x [expr {$top - [height $finger]}] 0 0]
    foreach strip [dict get $m strips] net [list $drain_a $tail $drain_b $tail $drain_a] {
        sd_stack $strip [dict get $m middle]
        drop $net $strip [dict get $m middle]
    }
    lassign [dict get $m gates] a1 b1 b2 a2
    foreach gate [list $a1 $a2] {
        gate_via $gate [dict get $m gate_top] down
    }
    foreach gate [list $b1 $b2] {
        gate_via $gate [dict get $m gate_bottom] up
    }
    gate_line [list $a1 $a2] [dict get $m gate_top] [expr {[dict get $m x1] + 0.6}] $gate_a
    gate_line [list $b1 $b2] [dict get $m gate_bottom] [expr {$x - 0.6}] $gate_b
    body_stack $x [dict get $m y1] $tail
    return [dict get $m x1]
}

# Start
cellname rename (UNNAMED) int2
random seed 1
box values 0um 0um 0um 0um

# Device row, tops on y = 0
set x 0.0
set row_top 0.0

foreach {name a b en enb} $p_switches {
    set x [expr {[tgate $name 2 4 0.3 1 $x $row_top $a $b $en $enb] + 2.0}]
}

set x [ota_row $x $row_top]

foreach {name a b en enb} $n_switches {
    set x [expr {[tgate $name 2 4 0.3 1 $x $row_top $a $b $en $enb] + 2.0}]
}
set row_right [expr {$x - 2.0}]

# Channel tracks, array nets on top with the two summing nodes farthest apart
set order {sump outp topp botxp botrp botrn botxn topn outn sumn}
foreach net [concat $ports [lsort -unique [lmap item $drops {lindex $item 0}]]] {
    if {[lsearch $order $net] < 0} {
        lappend order $net
    }
}
set channel_top [channel $order]

# Array above the channel, centred on the device row, with a ring of dummies in row and column -1 and past the end
set ax [expr {$row_right / 2.0 - ($columns + 2) * $pitch_x / 2.0}]
set ay [expr {$channel_top + 9.0}]

# Kind of a unit (i, x or r), none for a dummy
proc kind {r c} {
    if {$r < 0 || $r >= $::rows || $c < 0 || $c >= $::columns} {
        return {}
    }
    return [lindex $::array_rows [expr {2 * $r + 1}] $c]
}

# Top and bottom plate nets of a unit, none for a dummy
proc plates {r c} {
    set kind [kind $r $c]
    if {$kind eq ""} {
        return {}
    }
    set side [lindex $::array_rows [expr {2 * $r}]]
    return [dict get [dict create i [list sum$side out$side] x [list top$side botx$side] \
        r [list top$side botr$side]] $kind]
}

set first 1
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        lassign [corner $r $c] cx cy
        box values [snap $cx]um [snap $cy]um [snap $cx]um [snap $cy]um
        if {$first} {
            magic::gencell sg13g2::cap_cmim unit w $unit l $unit doports 0
            select cell unit
            set unit_cell [lindex [what -list] 2 0 1]
            set first 0
        } else {
            getcell $unit_cell
        }
    }
}

# Straps between neighbours on the same plate nets; dummies form one ring
straps 5.9 1.5 5.42

# Plate spines: bottom plates on Metal4 under the array, top plates on TopMetal2 over it. Every Cx2 and Cr2
# unit has a bottom tab of its own; each run of Ci2 units in a row has one in a spine column.
array set bottom_spine {outp {1 8} outn {2 9}}
array set top_spine {sump {1 8} sumn {2 9} topp {4} topn {6}}
array set offset {outp -2.0 outn -2.0 botxp -2.4 botrp -1.2 botrn 1.2 botxn 2.4}

set tabs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        lassign [plates $r $c] top bottom
        if {[kind $r $c] ne "i" || [lsearch $bottom_spine($bottom) $c] >= 0} {
            lappend tabs [list $bottom [expr {[centre_x $c] + $offset($bottom)}] $r]
        }
    }
}
bottom_spines $tabs
top_spines top_spine

# CMFB capacitors on both sides of the array
cmfb_caps

# Dummies tied to vss, both plates
dummy_tie

# Drops, feeds and buses
set left [expr {min($ax, -2.0) - 2.0}]
route $order $left 0.6

# Port labels at the left end of each bus, and the inner nets that benches probe
labels [concat $ports {sump sumn xota_cmc}] $ports $left

select top cell
gds write int2
quit -noprompt
