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

# OTA1 nets by their names in integrator 1
proc ota {net} {
    if {[info exists ::ota_net($net)]} {
        return $::ota_net($net)
    }
    return xota_$net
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

set split [expr {[llength $ota_switches] / 2}]
foreach {name nwidth pwidth length a b en enb} [lrange $ota_switches 0 [expr {$split - 1}]] {
    set x [expr {[tgate $name $nwidth $pwidth $length 1 $x $row_top [ota $a] [ota $b] [ota $en] [ota $enb]] + 2.0}]
}

# Input pair in the middle of the OTA
set middle [expr {[llength $ota_devices] / 18}]
set index 0
foreach {name type width length fingers drain gate source body} $ota_devices {
    if {$index == $middle} {
        set x [expr {$x + 1.5}]
        lassign $ota_pair pname pwidth pfingers plength drain_a drain_b gate_a gate_b tail
        set x [expr {[pair $pname $pwidth $pfingers $plength $x $row_top [ota $drain_a] [ota $drain_b] \
            [ota $gate_a] [ota $gate_b] [ota $tail]] + 3.5}]
    }
    set x [expr {[single $name $type $width $length $fingers $x $row_top \
        [ota $drain] [ota $gate] [ota $source] [ota $body]] + 2.0}]
    incr index
}

foreach {name nwidth pwidth length a b en enb} [lrange $ota_switches $split end] {
    set x [expr {[tgate $name $nwidth $pwidth $length 1 $x $row_top [ota $a] [ota $b] [ota $en] [ota $enb]] + 2.0}]
}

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
set ax [expr {$row_right / 2.0 - 18 * $pitch_x / 2.0}]
set ay [expr {$channel_top + 9.0}]

proc corner {r c} {
    return [list [expr {$::ax + ($c + 1) * $::pitch_x}] [expr {$::ay + ($r + 1) * $::pitch_y}]]
}

proc centre_x {c} {
    return [expr {$::ax + ($c + 1) * $::pitch_x + $::plate / 2.0}]
}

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

for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 16} {incr c} {
        lassign [corner $r $c] cx cy
        if {$c < 16 && [same $r $c $r [expr {$c + 1}] 0]} {
            rect m6 [expr {$cx + 13.0}] [expr {$cy + 3.0}] [expr {$cx + $pitch_x + 1.0}] [expr {$cy + 11.06}]
        }
        if {$c < 16 && [same $r $c $r [expr {$c + 1}] 1]} {
            rect m5 [expr {$cx + $plate}] $cy [expr {$cx + $pitch_x}] [expr {$cy + $plate}]
        }
        if {$r < 8 && ($c < 0 || $c > 15)} {
            rect m6 [expr {$cx + 3.0}] [expr {$cy + 13.0}] [expr {$cx + 11.06}] [expr {$cy + $pitch_y + 1.0}]
            rect m5 $cx [expr {$cy + $plate}] [expr {$cx + $plate}] [expr {$cy + $pitch_y}]
        }
    }
}

# Plate spines: bottom plates on Metal4 under the array, top plates on TopMetal2 over it
array set bottom_spine {outp {3 12} outn {4 11}}
array set top_spine {sump {3 12} sumn {4 11} topp {7} topn {8}}
array set offset {outp -4.0 outn -4.0 botap -6.0 botbp -4.5 botan 3.0 botbn 4.5}

set tabs {}
set spine_rows {}
for {set r 0} {$r <= 7} {incr r} {
    for {set c 0} {$c <= 15} {incr c} {
        lassign [plates $r $c] top bottom
        if {$c == 7 || $c == 8 || [lsearch $bottom_spine($bottom) $c] >= 0} {
            lappend tabs [list $bottom [expr {[centre_x $c] + $offset($bottom)}] $r]
        }
    }
}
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
    rect m4 [expr {$tx - 0.25}] [expr {$ay - 2.3}] [expr {$tx + 0.25}] [expr {$cy - 0.2}]
    square via4 $tx [expr {$ay - 2.0}] 0.2
    feed $net $tx [expr {$ay - 1.8}]
}

set band [expr {$ay - 6.0}]
foreach net [array names top_spine] {
    foreach c $top_spine($net) {
        set tx [centre_x $c]
        set highest -1
        for {set r 0} {$r <= 7} {incr r} {
            if {[lindex [plates $r $c] 0] eq $net} {
                lassign [corner $r $c] cx cy
                square via6 $tx [expr {$cy + $plate / 2.0}] 2.0
                set highest [expr {$cy + $plate / 2.0}]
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

# CMFB capacitors on both sides of the array
set half [expr {[llength $ota_caps] / 2}]
set x $ax
foreach {name side top_net bottom_net} [lrange $ota_caps 0 [expr {$half - 1}]] {
    set x [expr {$x - $side - 7.2}]
}
foreach {name side top_net bottom_net} [lrange $ota_caps 0 [expr {$half - 1}]] {
    set x [expr {$x + [mim $name $side $x $ay [ota $top_net] [ota $bottom_net]] + 6.0}]
}
set x [expr {$ax + 18 * $pitch_x + 6.0}]
foreach {name side top_net bottom_net} [lrange $ota_caps $half end] {
    set x [expr {$x + [mim $name $side $x $ay [ota $top_net] [ota $bottom_net]] + 6.0}]
}

# Dummies tied to vss, both plates
set tx [centre_x -1]
rect m6 [expr {$tx - 0.82}] [expr {$ay - 3.0}] [expr {$tx + 0.82}] [expr {$ay + 2.0}]
rect m5 [expr {$tx - 0.7}] [expr {$ay - 2.8}] [expr {$tx + 0.7}] $ay
square via5 $tx [expr {$ay - 2.1}] 1.0
feed vss $tx [expr {$ay - 2.8}]

# Drops, feeds and buses
set left [expr {min($ax, -2.0) - 2.0}]
route $order $left 0.6

# Port labels at the left end of each bus, and the inner nets that benches probe
labels [concat $ports {sump sumn xota_cmc}] $ports $left

select top cell
gds write int1
quit -noprompt
