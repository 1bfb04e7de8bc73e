# Integrator 1 drawn with the kit's sg13g2 generators. Magic writes int1.gds in its working folder.

# OTA1 sizes (xschem/ota1.sch): name, type, total width, length, fingers, drain, gate, source, body
set ota_devices {
    MPT  pmos 144 3   16 tail   vbp    vdd   vdd
    MPS1 pmos 72  3   8  srca   vbp    vdd   vdd
    MPC1 pmos 100 1   10 outn   vbpc   srca  vdd
    MPB1 pmos 9   3   1  boosta vbp    vdd   vdd
    MNB1 nmos 4   2   1  boosta folda  vss   vss
    MNC1 nmos 20  1   2  outn   boosta folda vss
    MNS1 nmos 28.8 8  4  folda  cmc    vss   vss
    MNT  nmos 0.5 0.3 1  cmc    rst    vbn   vss
    MNS2 nmos 28.8 8  4  foldb  cmc    vss   vss
    MNC2 nmos 20  1   2  outp   boostb foldb vss
    MNB2 nmos 4   2   1  boostb foldb  vss   vss
    MPB2 pmos 9   3   1  boostb vbp    vdd   vdd
    MPC2 pmos 100 1   10 outp   vbpc   srcb  vdd
    MPS2 pmos 72  3   8  srcb   vbp    vdd   vdd
}

# Input pair: total width and fingers of each side, length, drains, gates, tail
set ota_pair {MPI 144 16 2 folda foldb inp inn tail}

# CMFB switches as transmission gates: name, NMOS width, PMOS width, length, ends, gates
set ota_switches {
    R1 3 6 0.3 topa vcm  ph1 ph1b
    R2 3 6 0.3 bota vbn  ph1 ph1b
    F1 3 6 0.3 topa outp ph2 ph2b
    F2 3 6 0.3 bota cmc  ph2 ph2b
    F3 3 6 0.3 topb outn ph2 ph2b
    F4 3 6 0.3 botb cmc  ph2 ph2b
    R3 3 6 0.3 topb vcm  ph1 ph1b
    R4 3 6 0.3 botb vbn  ph1 ph1b
}

# CMFB capacitors: name, side, top plate, bottom plate
set ota_caps {
    CC1 18   outp cmc
    CS1 12.9 topa bota
    CS2 12.9 topb botb
    CC2 18   outn cmc
}

# OTA1 ports as wired in integrator 1
array set ota_net {inp sumn inn sump outp outp outn outn vcm vcm vbp vbp vbpc vbpc vbnc vbnc vbn vbn
    ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b rst rst vdd vdd vss vss}

# Transmission gate leaves: NMOS and PMOS finger width, length, fingers
array set leaf {tgate {2 4 0.3 1} tgate_x3 {2 4 0.3 3} tgate_x4 {2 4 0.3 4}}

# Integrator switches: name, leaf, a, b, en, enb
set p_switches {
    xstvp tgate_x4 topp  vcmi  ph1 ph1b
    xstsp tgate_x4 topp  sump  ph2 ph2b
    xsbip tgate_x3 botbp vinp  sin sinb
    xsbcp tgate_x3 botbp vcm   scm scmb
    xsbpp tgate_x3 botbp vrefp sdp sdpb
    xsbnp tgate_x3 botbp vrefn sdn sdnb
    xsatp tgate    botap vrefp stp stpb
    xsaup tgate    botap vrefn stn stnb
    xsaip tgate    botap vinp  sin sinb
    xsapp tgate    botap vrefp sdp sdpb
    xsanp tgate    botap vrefn sdn sdnb
    xrop  tgate    outp  vcm   rst rstb
    xrsp  tgate    sump  vcmi  rst rstb
}
set n_switches {
    xrsn  tgate    sumn  vcmi  rst rstb
    xron  tgate    outn  vcm   rst rstb
    xsann tgate    botan vrefp sdn sdnb
    xsapn tgate    botan vrefn sdp sdpb
    xsain tgate    botan vinn  sin sinb
    xsaun tgate    botan vrefp stn stnb
    xsatn tgate    botan vrefn stp stpb
    xsbnn tgate_x3 botbn vrefp sdn sdnb
    xsbpn tgate_x3 botbn vrefn sdp sdpb
    xsbcn tgate_x3 botbn vcm   scm scmb
    xsbin tgate_x3 botbn vinn  sin sinb
    xstsn tgate_x4 topn  sumn  ph2 ph2b
    xstvn tgate_x4 topn  vcmi  ph1 ph1b
}

set ports {vinp vinn vrefp vrefn vcm vcmi outp outn ph1 ph1b ph2 ph2b sin sinb scm scmb stp stpb stn stnb
    sdp sdpb sdn sdnb rst rstb vbp vbpc vbnc vbn vdd vss}

# Capacitor array: 8 by 16 units of both sides in rows p n n p p n n p, Cs1 in columns 7 and 8
set unit 12.86
set plate 14.06
set pitch_x 14.66
set pitch_y 15.46
set p_rows {0 3 4 7}
set rows 8
set columns 16

# Group A, two Cs1 units a side placed point-symmetric about the array centre
set group_a {3,7 4,8 2,8 5,7}

# Drawing helpers
source [file join [file dirname [info script]] draw.tcl]

# Input pair in one row of fingers, pairs of fingers ordered A B B A so both sides share a centroid
proc pair {name width fingers length x top drain_a drain_b gate_a gate_b tail} {
    set finger [expr {double($width) / $fingers}]
    set m [mos $name pmos $finger $length [expr {2 * $fingers}] $x [expr {$top - [height $finger]}] 0 0]
    set gates_a {}
    set gates_b {}
    set k 0
    foreach strip [dict get $m strips] {
        sd_stack $strip [dict get $m middle]
        if {$k % 2 == 0} {
            drop $tail $strip [dict get $m middle]
        } elseif {[lsearch {0 3} [expr {($k / 2) % 4}]] >= 0} {
            drop $drain_a $strip [dict get $m middle]
        } else {
            drop $drain_b $strip [dict get $m middle]
        }
        incr k
    }
    set k 0
    foreach gate [dict get $m gates] {
        if {[lsearch {0 3} [expr {($k / 2) % 4}]] >= 0} {
            lappend gates_a $gate
            gate_via $gate [dict get $m gate_top] down
        } else {
            lappend gates_b $gate
            gate_via $gate [dict get $m gate_bottom] up
        }
        incr k
    }
    gate_line $gates_a [dict get $m gate_top] [expr {[dict get $m x1] + 0.6}] $gate_a
    gate_line $gates_b [dict get $m gate_bottom] [expr {$x - 0.6}] $gate_b
    body_stack $x [dict get $m y1] $tail
    return [dict get $m x1]
}

# Start
cellname rename (UNNAMED) int1
random seed 1
box values 0um 0um 0um 0um

# Device row, tops on y = 0
set x 0.0
set row_top 0.0

foreach {name kind a b en enb} $p_switches {
    lassign $leaf($kind) nfinger pfinger length fingers
    set x [expr {[tgate $name $nfinger $pfinger $length $fingers $x $row_top $a $b $en $enb] + 2.0}]
}

set x [ota_row $x $row_top]

foreach {name kind a b en enb} $n_switches {
    lassign $leaf($kind) nfinger pfinger length fingers
    set x [expr {[tgate $name $nfinger $pfinger $length $fingers $x $row_top $a $b $en $enb] + 2.0}]
}
set row_right [expr {$x - 2.0}]

# Channel tracks, array nets on top with the two summing nodes farthest apart
set order {sump outp topp botap botbp botbn botan topn outn sumn}
foreach net [concat $ports [lsort -unique [lmap item $drops {lindex $item 0}]]] {
    if {[lsearch $order $net] < 0} {
        lappend order $net
    }
}
set channel_top [channel $order]

# Array above the channel, centred on the device row
set ax [expr {$row_right / 2.0 - ($columns + 2) * $pitch_x / 2.0}]
set ay [expr {$channel_top + 9.0}]

# Top and bottom plate nets of a unit, none for a dummy
proc plates {r c} {
    if {$r < 0 || $r > 7 || $c < 0 || $c > 15} {
        return {}
    }
    set side [expr {[lsearch $::p_rows $r] >= 0 ? "p" : "n"}]
    if {$c == 7 || $c == 8} {
        set group [expr {[lsearch $::group_a $r,$c] >= 0 ? "a" : "b"}]
        return [list top$side bot$group$side]
    }
    return [list sum$side out$side]
}

set first 1
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 16} {incr c} {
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
straps 13.0 3.0 11.06

# Plate spines: bottom plates on Metal4 under the array, top plates on TopMetal2 over it
array set bottom_spine {outp {3 12} outn {4 11}}
array set top_spine {sump {3 12} sumn {4 11} topp {7} topn {8}}
array set offset {outp -4.0 outn -4.0 botap -6.0 botbp -4.5 botan 3.0 botbn 4.5}

set tabs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        lassign [plates $r $c] top bottom
        if {$c == 7 || $c == 8 || [lsearch $bottom_spine($bottom) $c] >= 0} {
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
gds write int1
quit -noprompt
