# ============================================================================
# rovsig_integ1.tcl                  First integrator layout, Magic
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#       layout/rovsig_integ1.tcl  (run from build/gds; writes rovsig_integ1.gds)

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

# ----------------------------------------------------------------------------
# Generated device geometry
# ----------------------------------------------------------------------------
# Offsets of the kit generator's drawing, read from its output: the column
# pitch is L + 0.38 um (0.51 um at minimum length), PMOS sit 0.31 um inside
# their own well, and gates are contacted on top only so that every source
# and drain column can run straight down to its track.
proc geometry {model l w nf} {
    set short [expr {$l < 0.2}]
    set pitch [expr {$short ? 0.51 : $l + 0.38}]
    set cw    [expr {$short ? 0.26 : 0.30}]
    if {$model eq "sg13_lv_nmos"} {
        set ox [expr {$short ? 0.02 : 0.0}]
        set cb 0.25
        set pad [expr {$w + 0.295}]
        set height [expr {$w + 0.55}]
        set edge 0.0
    } else {
        set ox [expr {$short ? 0.33 : 0.31}]
        set cb 0.38
        set pad [expr {$w + 0.425}]
        set height [expr {$w + 0.68}]
        set edge 0.31
    }
    set width [expr {$nf * $pitch + $cw + 2 * $edge + ($short && $model eq "sg13_lv_nmos" ? 0.04 : 0.0)}]
    return [dict create pitch $pitch cw $cw ox $ox cb $cb pad $pad height $height width $width]
}

# ----------------------------------------------------------------------------
# Finger patterns
# ----------------------------------------------------------------------------
# A run of finger pairs on a shared source, each pair {drain gate} around its
# own drain column, with a dummy at each end whose every terminal is on the
# source. An odd last finger {drain gate} ends on its drain, and its dummy is
# tied to that drain.
proc pairs {source units {odd {}}} {
    set cols [list $source $source]
    set gates [list $source]
    foreach unit $units {
        lassign $unit drain gate
        lappend cols $drain $source
        lappend gates $gate $gate
    }
    if {[llength $odd]} {
        lassign $odd drain gate
        lappend cols $drain $drain
        lappend gates $gate $drain
    } else {
        lappend cols $source
        lappend gates $source
    }
    return [list $cols $gates]
}

# Spreads the minority unit through the majority one, symmetrically.
proc spread {major minor nmajor nminor} {
    set total [expr {$nmajor + $nminor}]
    set seq {}
    for {set i 0} {$i < $total} {incr i} { lappend seq $major }
    for {set k 0} {$k < $nminor} {incr k} {
        set i [expr {int(($k + 0.5) * $total / double($nminor))}]
        lset seq $i $minor
    }
    return $seq
}

# ----------------------------------------------------------------------------
# Spines and tracks
# ----------------------------------------------------------------------------
# Every net runs vertically on Metal3 spines. Each row gives each of its nets
# one Metal2 track, which reaches every spine of that net.
set spines [dict create]
set spinespan [dict create]
set spinewidth [dict create]

proc spine {net x {width 0.6}} {
    global spines spinewidth
    dict lappend spines $net $x
    dict set spinewidth $net,$x $width
}

proc reach {net y} {
    global spinespan
    if {[dict exists $spinespan $net]} {
        lassign [dict get $spinespan $net] lo hi
        dict set spinespan $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set spinespan $net [list $y $y]
    }
}

proc track {net y xlo xhi width} {
    global spines
    if {![dict exists $spines $net]} { error "no spine for net $net" }
    foreach x [dict get $spines $net] {
        set xlo [expr {min($xlo, $x - 0.5)}]
        set xhi [expr {max($xhi, $x + 0.5)}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        reach $net $y
    }
    set h [expr {$width / 2.0}]
    rect metal2 $xlo [expr {$y - $h}] $xhi [expr {$y + $h}]
}

proc draw_spines {ports} {
    global spines spinespan spinewidth
    dict for {net xs} $spines {
        if {![dict exists $spinespan $net]} { continue }
        lassign [dict get $spinespan $net] lo hi
        set isport [expr {[lsearch -exact $ports $net] >= 0}]
        foreach x $xs {
            set h [expr {[dict get $spinewidth $net,$x] / 2.0}]
            set top [expr {$hi + 0.3}]
            rect metal3 [expr {$x - $h}] [expr {$lo - 0.3}] [expr {$x + $h}] $top
        }
        if {$isport} {
            set x [lindex $xs 0]
            set h [expr {[dict get $spinewidth $net,$x] / 2.0}]
            pin $net metal3 [expr {$x - $h}] [expr {$lo - 0.3}] [expr {$x + $h}] [expr {$lo + 0.3}]
        }
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
proc tapstrip {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "ptap" : "ntap"}]
    rect $tap $x1 $y1 $x2 $y2
    rect ${tap}c [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    rect metal1 $x1 $y1 $x2 $y2
}

# A row is a list of segments {name model w l cols gates}, each one
# generated device whose diffusion the row shares with no other. Gate tracks
# lie above the devices and source-drain tracks below, over the row's tap.
set rowgap 2.6

proc row_width {segments} {
    global rowgap
    set total 0
    foreach segment $segments {
        lassign $segment name model w l cols gates
        set g [geometry $model $l $w [llength $gates]]
        set total [expr {$total + [dict get $g width] + $rowgap}]
    }
    return [expr {$total - $rowgap}]
}

proc row {kind ytop segments {supplywidth 0.8}} {
    global rowgap
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set gatenets {}
    set sdnets {}
    set tall 0
    foreach segment $segments {
        lassign $segment name model w l cols gates
        foreach net $gates { if {[lsearch -exact $gatenets $net] < 0} { lappend gatenets $net } }
        foreach net $cols { if {$net ne $supply && [lsearch -exact $sdnets $net] < 0} { lappend sdnets $net } }
        set g [geometry $model $l $w [llength $gates]]
        set tall [expr {max($tall, [dict get $g height])}]
    }

    # vertical plan, top down
    set gatey [dict create]
    set y [expr {$ytop - 2.0}]
    foreach net [lreverse $gatenets] {
        dict set gatey $net $y
        set y [expr {$y - 0.9}]
    }
    set ydev [expr {$y - 0.6 - $tall}]
    set sdy [dict create]
    set y [expr {$ydev - 0.9}]
    foreach net $sdnets {
        dict set sdy $net $y
        set y [expr {$y - 0.9}]
    }
    set ysupply [expr {$y - 0.3}]
    dict set sdy $supply $ysupply
    set ybottom [expr {$ysupply - 0.7}]
    set gaps {}

    # devices and their stubs
    set width [row_width $segments]
    set x [expr {-$width / 2.0}]
    set extent [dict create]
    foreach segment $segments {
        lassign $segment name model w l cols gates
        set nf [llength $gates]
        set g [geometry $model $l $w $nf]
        set x [snap $x]
        box ${x}um ${ydev}um ${x}um ${ydev}um
        magic::gencell sg13g2::$model $name w $w l $l nf $nf botc 0 topc 1 \
            viasrc 0 viadrn 0 viagate 0
        set pitch [dict get $g pitch]
        set cw [dict get $g cw]
        set ox [dict get $g ox]
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $cols $i]
            set cx [expr {$x + $ox + $i * $pitch}]
            set ty [dict get $sdy $net]
            set yb [expr {$ty - ($net eq $supply ? 0.4 : 0.2)}]
            rect metal1 $cx $yb [expr {$cx + $cw}] [expr {$ydev + [dict get $g cb] + 0.2}]
            if {$net ne $supply} {
                rect via1 $cx [expr {$ty - 0.13}] [expr {$cx + $cw}] [expr {$ty + 0.13}]
                dict lappend extent $net $cx [expr {$cx + $cw}]
            }
        }
        for {set i 0} {$i < $nf} {incr i} {
            set net [lindex $gates $i]
            set gx [expr {$x + $ox + $i * $pitch + $cw / 2.0 + $pitch / 2.0 - 0.13}]
            set ty [dict get $gatey $net]
            rect metal1 $gx [expr {$ydev + [dict get $g pad]}] [expr {$gx + 0.26}] [expr {$ty + 0.2}]
            rect via1 $gx [expr {$ty - 0.13}] [expr {$gx + 0.26}] [expr {$ty + 0.13}]
            dict lappend extent g:$net $gx [expr {$gx + 0.26}]
        }
        set x [expr {$x + [dict get $g width] + $rowgap}]
        lappend gaps [expr {$x - $rowgap / 2.0}]
    }
    set gaps [lrange $gaps 0 end-1]

    # tracks
    set xl [expr {-$width / 2.0 - 1.0}]
    set xr [expr {$width / 2.0 + 1.0}]
    dict for {key xs} $extent {
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[string match g:* $key]} {
            set net [string range $key 2 end]
            track $net [dict get $gatey $net] $lo $hi 0.4
        } elseif {$key ne $supply} {
            track $key [dict get $sdy $key] $lo $hi 0.4
        }
    }
    track $supply $ysupply $xl $xr $supplywidth

    # taps: one strip under the supply track, one over the gate tracks and
    # one column in every gap, so that no device is over 20 um from a tie
    set ytop2 [expr {$ytop - 0.7}]
    track $supply $ytop2 $xl $xr $supplywidth
    set tapx [list [expr {$xl + 0.1}]]
    foreach gap $gaps { lappend tapx [expr {$gap - 0.3}] }
    lappend tapx [expr {$xr - 0.7}]
    foreach ty [list $ysupply $ytop2] {
        tapstrip $kind $xl [expr {$ty - 0.3}] $xr [expr {$ty + 0.3}]
    }
    foreach tx $tapx {
        tapstrip $kind $tx [expr {$ysupply + 0.3}] [expr {$tx + 0.6}] [expr {$ytop2 - 0.3}]
    }
    foreach ty [list $ysupply $ytop2] {
        for {set tx [expr {$xl + 1.0}]} {$tx < $xr - 1.0} {set tx [expr {$tx + 4.0}]} {
            rect via1 $tx [expr {$ty - 0.13}] [expr {$tx + 0.26}] [expr {$ty + 0.13}]
        }
    }
    if {$kind eq "p"} {
        rect nwell [expr {$xl - 0.6}] [expr {$ysupply - 0.9}] [expr {$xr + 0.6}] [expr {$ytop2 + 0.9}]
    }
    return $ybottom
}

# ----------------------------------------------------------------------------
# Booster capacitors
# ----------------------------------------------------------------------------
# An 8 um cap_cmim whose top plate leaves on a TopMetal1 tab below it and
# whose bottom plate leaves on a Metal5 tab beside it, each dropped by a via
# stack onto its own Metal3 spine.
proc stack {x y top} {
    rect via4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    if {$top} {
        rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}

proc boostcap {name x y topnet bottomnet {drop 11.4}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w 8 l 8
    rect metal6 [expr {$x + 3.6}] [expr {$y - 4.4}] [expr {$x + 5.6}] [expr {$y + 1.6}]
    stack [expr {$x + 4.6}] [expr {$y - 3.4}] 1
    rect metal5 [expr {$x + 8.6}] [expr {$y + 3.6}] [expr {$x + 12.4}] [expr {$y + 5.6}]
    stack [expr {$x + $drop}] [expr {$y + 4.6}] 0
    reach $topnet [expr {$y - 3.4}]
    reach $bottomnet [expr {$y + 4.6}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
set n sg13_lv_nmos
set p sg13_lv_pmos

# switches, outer to centre on the P side
set nswitch_p [list \
    [list bdp  $n 4 4    {VSS BDP}  {BDP}] \
    [list bmp  $n 4 4    {VSS GBP}  {BDP}] \
    [list s1pn $n 8 0.13 {INP BSP}  {P1D}] \
    [list rppn $n 2 0.13 {REFP BSP} {SELP}] \
    [list rnpn $n 6 0.13 {REFN BSP} {SELN}] \
    [list s2pn $n 4 0.13 {VCMI TSP} {P1}] \
    [list c1pn $n 1 0.13 {OUTP RTP} {P1}] \
    [list c3pn $n 1 0.13 {VOCM RTP} {P2}] \
    [list c2pn $n 1 0.13 {CMC RBP}  {P1}] \
    [list c4pn $n 1 0.13 {VBP RBP}  {P2}] \
    [list s4pn $n 4 0.13 {TSP VGN}  {P2}] \
    [list rgpn $n 1 0.13 {VCMI VGN} {RST}]]
set nswitch_n [list \
    [list bdn  $n 4 4    {VSS BDN}  {BDN}] \
    [list bmn  $n 4 4    {VSS GBN}  {BDN}] \
    [list s1nn $n 8 0.13 {INN BSN}  {P1D}] \
    [list rpnn $n 2 0.13 {REFP BSN} {SELN}] \
    [list rnnn $n 6 0.13 {REFN BSN} {SELP}] \
    [list s2nn $n 4 0.13 {VCMI TSN} {P1}] \
    [list c1nn $n 1 0.13 {OUTN RTN} {P1}] \
    [list c3nn $n 1 0.13 {VOCM RTN} {P2}] \
    [list c2nn $n 1 0.13 {CMC RBN}  {P1}] \
    [list c4nn $n 1 0.13 {VBP RBN}  {P2}] \
    [list s4nn $n 4 0.13 {TSN VGP}  {P2}] \
    [list rgnn $n 1 0.13 {VCMI VGP} {RST}]]
set pswitch_p [list \
    [list bsp  $p 8 2    {BTP GBP BTP BDP BTP} {FOLDP FOLDP VBNC VBNC}] \
    [list s1pp $p 16 0.13 {INP BSP}  {P1DB}] \
    [list rppp $p 8 0.13 {REFP BSP} {SELPB}] \
    [list rnpp $p 2 0.13 {REFN BSP} {SELNB}] \
    [list s2pp $p 2 0.13 {VCMI TSP} {P1B}] \
    [list c1pp $p 1 0.13 {OUTP RTP} {P1B}] \
    [list c3pp $p 1 0.13 {VOCM RTP} {P2B}] \
    [list c2pp $p 1 0.13 {CMC RBP}  {P1B}] \
    [list c4pp $p 1 0.13 {VBP RBP}  {P2B}] \
    [list s4pp $p 2 0.13 {TSP VGN}  {P2B}] \
    [list rgpp $p 1 0.13 {VCMI VGN} {RSTB}]]
set pswitch_n [list \
    [list bsn  $p 8 2    {BTN GBN BTN BDN BTN} {FOLDN FOLDN VBNC VBNC}] \
    [list s1np $p 16 0.13 {INN BSN}  {P1DB}] \
    [list rpnp $p 8 0.13 {REFP BSN} {SELNB}] \
    [list rnnp $p 2 0.13 {REFN BSN} {SELPB}] \
    [list s2np $p 2 0.13 {VCMI TSN} {P1B}] \
    [list c1np $p 1 0.13 {OUTN RTN} {P1B}] \
    [list c3np $p 1 0.13 {VOCM RTN} {P2B}] \
    [list c2np $p 1 0.13 {CMC RBN}  {P1B}] \
    [list c4np $p 1 0.13 {VBP RBN}  {P2B}] \
    [list s4np $p 2 0.13 {TSN VGP}  {P2B}] \
    [list rgnp $p 1 0.13 {VCMI VGP} {RSTB}]]

# mirror of a segment list, each device's columns reversed
proc mirror {segments} {
    set out {}
    foreach segment [lreverse $segments] {
        lassign $segment name model w l cols gates
        lappend out [list $name $model $w $l [lreverse $cols] [lreverse $gates]]
    }
    return $out
}

set rows {}
lappend rows [list n [concat $nswitch_p \
    [list [list roun $n 4 0.13 {OUTP OUTN OUTP OUTN OUTP} {RST RST RST RST}]] \
    [mirror $nswitch_n]]]
lappend rows [list p [concat $pswitch_p \
    [list [list roup $p 4 0.13 {OUTP OUTN OUTP OUTN OUTP OUTN OUTP OUTN OUTP} \
        {RSTB RSTB RSTB RSTB RSTB RSTB RSTB RSTB}]] \
    [mirror $pswitch_n]]]

# tail, its CMFB part, local reference diode and booster tails
set units [list {BTP VBP} {NBL VBP}]
foreach u [spread C T 12 6] {
    lappend units [expr {$u eq "C" ? {TAIL CMC} : {TAIL VBP}}]
}
lappend units {NBL VBP} {BTN VBP}
lassign [pairs VDD $units] cols gates
lappend rows [list p [list [list tail $p 10 1 $cols $gates]]]

# input pair, ABBA across the row
set units {}
for {set k 0} {$k < 12} {incr k} {
    lappend units {FOLDN VGP} {FOLDP VGN} {FOLDP VGN} {FOLDN VGP}
}
lassign [pairs TAIL $units] cols gates
lappend rows [list p [list [list pair $p 20 1.2 $cols $gates]]]

# PMOS sources and their diode, four rows with the sides alternating
foreach first {UPP UPN UPP UPN} {
    set other [expr {$first eq "UPP" ? "UPN" : "UPP"}]
    set seq {}
    for {set k 0} {$k < 21} {incr k} { lappend seq [expr {$k % 2 ? $other : $first}] }
    set seq [linsert $seq 5 PBL]
    set seq [linsert $seq 17 PBL]
    set units {}
    foreach d $seq { lappend units [list $d PBL] }
    lassign [pairs VDD $units] cols gates
    lappend rows [list p [list [list src$first[llength $rows] $p 10 4 $cols $gates]]]
}

# PMOS cascodes and the cascode bias diode
set units {}
for {set k 0} {$k < 38} {incr k} { lappend units {OUTP PCL} }
lassign [pairs UPP $units] colsp gatesp
set units {}
for {set k 0} {$k < 38} {incr k} { lappend units {OUTN PCL} }
lassign [pairs UPN $units] colsn gatesn
lappend rows [list p [list \
    [list casp $p 10 0.5 $colsp $gatesp] \
    [list lc   $p 10 0.5 {VDD PCL} {PCL}] \
    [list casn $p 10 0.5 [lreverse $colsn] [lreverse $gatesn]]]]

# NMOS sinks and local diodes, four rows
set sinkrows {
    {{FOLDP 6} {FOLDN 5} {NBL 1} {PCL 1}}
    {{FOLDN 6} {FOLDP 6} {PBL 1}}
    {{FOLDP 6} {FOLDN 6} {NBL 1}}
    {{FOLDN 6} {FOLDP 5} {PBL 1} {PCL 1}}
}
set k 0
foreach spec $sinkrows {
    set counts [dict create]
    foreach item $spec { dict set counts [lindex $item 0] [lindex $item 1] }
    set a [lindex $spec 0 0]
    set b [lindex $spec 1 0]
    set seq [spread $a $b [dict get $counts $a] [dict get $counts $b]]
    set extras [lrange $spec 2 end]
    set mid [expr {[llength $seq] / 2}]
    foreach item $extras { set seq [linsert $seq $mid [lindex $item 0]] }
    set units {}
    foreach d $seq { lappend units [list $d NBL] }
    if {$k == 3} {
        lassign [pairs VSS $units {PCL NBL}] cols gates
    } else {
        lassign [pairs VSS $units] cols gates
    }
    lappend rows [list n [list [list sink$k $n 10 8 $cols $gates]]]
    incr k
}

# NMOS cascodes
set units {}
for {set k 0} {$k < 18} {incr k} { lappend units {OUTP GBP} }
lassign [pairs FOLDP $units] colsp gatesp
set units {}
for {set k 0} {$k < 18} {incr k} { lappend units {OUTN GBN} }
lassign [pairs FOLDN $units] colsn gatesn
lappend rows [list n [list \
    [list ncasp $n 5 0.5 $colsp $gatesp] \
    [list ncasn $n 5 0.5 [lreverse $colsn] [lreverse $gatesn]]]]

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
proc caps_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Rectangle and its image about x = 0
proc caps_both {layer x1 y1 x2 y2} {
    caps_rect $layer $x1 $y1 $x2 $y2
    caps_rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Cuts are queued and painted after all metal, so that no later metal
# rectangle can replace a contact tile.
proc caps_cut {type x y {mirror 1}} {
    global caps_cuts
    lappend caps_cuts [list $type $x $y]
    if {$mirror} {
        lappend caps_cuts [list $type [expr {-$x}] $y]
    }
}

proc caps_flush {} {
    global caps_cuts
    foreach cut $caps_cuts {
        lassign $cut type x y
        set h [expr {$type eq "via5" ? 0.31 : 0.15}]
        caps_rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set caps_cuts {}
}

# Left edge of column k on the right-hand side (k = 5 is the dummy ring)
proc caps_colx {k} {
    set x 3.0
    foreach gap {4 3 4 7 13} i {1 2 3 4 5} {
        if {$i > $k} break
        set x [expr {$x + 11.2 + $gap}]
    }
    return $x
}

# Bottom edge of row r (rows 0 and 15 are the dummy ring)
proc caps_rowy {r} {
    set gaps {2 3 2 2 2 2 2 4.4 2 2 2 2 2 3 19.2}
    set y 12.0
    for {set i 0} {$i < $r} {incr i} {
        set y [expr {$y + 11.2 + [lindex $gaps $i]}]
    }
    return $y
}

# Group of the left-hand site (k, r); the right-hand image swaps P and N
proc caps_site {k r} {
    if {$k == 5 || $r == 0 || $r == 15} { return D }
    switch $k {
        3 {
            if {$r <= 6} { return CDP }
            if {$r >= 9} { return CDN }
            return D
        }
        4 {
            if {$r == 1}             { return CRP }
            if {$r <= 6}             { return CS1P }
            if {$r >= 9 && $r <= 13} { return CS1N }
            return D
        }
        default {
            if {$k == 0 && $r == 1}  { return CSP }
            if {$k == 0 && $r == 14} { return D }
            return [expr {$r <= 7 ? "CI1P" : "CI1N"}]
        }
    }
}

# Three-layer swap of two tracks at x = 0. The net on the upper-left track
# stays on the wire layer, and the net on the lower-left track dips.
proc caps_twist {wire dip cut lo w gap xs vx dw} {
    set hi  [expr {$lo + $w + $gap}]
    set jw  [expr {$w / 2.0}]
    set mid [expr {$lo + $w + $gap / 2.0}]
    set lc  [expr {$lo + $jw}]
    set hc  [expr {$hi + $jw}]
    set d   [expr {$dw / 2.0}]

    caps_rect $wire [expr {-$xs}] $hi $jw [expr {$hi + $w}]
    caps_rect $wire [expr {-$jw}] $lo $jw [expr {$hi + $w}]
    caps_rect $wire [expr {-$jw}] $lo $xs [expr {$lo + $w}]

    caps_rect $dip [expr {-$vx - $d}] [expr {$lc - $d}] [expr {-$vx + $d}] [expr {$mid + $d}]
    caps_rect $dip [expr {-$vx - $d}] [expr {$mid - $d}] [expr {$vx + $d}] [expr {$mid + $d}]
    caps_rect $dip [expr {$vx - $d}] [expr {$mid - $d}] [expr {$vx + $d}] [expr {$hc + $d}]
    caps_cut $cut [expr {-$vx}] $lc 0
    caps_cut $cut $vx $hc 0
}

# Dummy plates shorted through one TopVia1 on a tab (dir: right or down)
proc caps_tab {x0 y0 dir} {
    switch $dir {
        down {
            set xc [expr {$x0 + 5.6}]
            caps_both metal6 [expr {$xc - 0.82}] [expr {$y0 - 1.6}] [expr {$xc + 0.82}] [expr {$y0 + 1.8}]
            caps_both metal5 [expr {$xc - 0.82}] [expr {$y0 - 1.6}] [expr {$xc + 0.82}] $y0
            caps_cut via5 $xc [expr {$y0 - 0.97}]
        }
        right {
            caps_both metal6 [expr {$x0 + 9.4}] [expr {$y0 + 7.5}] [expr {$x0 + 13.42}] [expr {$y0 + 9.14}]
            caps_both metal5 [expr {$x0 + 11.2}] [expr {$y0 + 7.5}] [expr {$x0 + 13.4}] [expr {$y0 + 9.14}]
            caps_cut via5 [expr {$x0 + 12.76}] [expr {$y0 + 8.32}]
        }
    }
}

# Via stack from TopMetal1 down to a Metal3 pin
proc caps_stack {x y} {
    caps_both metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    caps_both metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    caps_cut via5 $x $y
    caps_cut via4 $x $y
    caps_cut via3 $x $y
}

proc caps_pin {name x1 x2 y2} {
    caps_rect metal3 $x1 0 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c metal3
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
proc draw_caps {} {
    global caps_cuts
    set caps_cuts {}
    set u 11.2

    # Fixed coordinates of the left half (um)
    set fan    12.0                      ;# bottom of the dummy ring
    set y1     [caps_rowy 1]
    set y7     [caps_rowy 7]
    set y8     [caps_rowy 8]
    set y9     [caps_rowy 9]
    set y14    [caps_rowy 14]
    set top    [expr {$y14 + $u}]        ;# floor of the top channel
    set yc     [expr {($y1 + $top) / 2}] ;# array centre
    set t1     {-79.54 -77.90}           ;# sampling column, TopMetal1 tracks
    set t2     {-86.10 -84.46}
    set s5     {-82.82 -81.18}           ;# shield between TSP and TSN
    set b1     {-89.20 -88.20}           ;# sampling column, Metal4 tracks
    set b2     {-87.60 -86.60}
    set shd4   {-64.86 -63.22}           ;# shield beside the coupling column
    set shd3   {-46.42 -44.78}           ;# shield beside the integrating block
    set op4    {-62.80 -61.80}           ;# output trunks beside the coupling column
    set on4    {-61.20 -60.20}

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------
    set index [dict create]
    for {set k 0} {$k <= 5} {incr k} {
        set xr [caps_colx $k]
        for {set r 0} {$r <= 15} {incr r} {
            set left [caps_site $k $r]
            set right [string map {P N N P} $left]
            set y [caps_rowy $r]
            foreach g [list $left $right] x [list [expr {-$xr - $u}] $xr] {
                dict incr index $g
                box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
                magic::gencell sg13g2::cap_cmim X${g}_[dict get $index $g] w 10 l 10
            }
        }
    }

    # --------------------------------------------------------------------------
    # Integrating blocks
    # --------------------------------------------------------------------------
    foreach {first last} {1 7 8 14} {
        for {set k 0} {$k <= 2} {incr k} {
            set x [expr {-[caps_colx $k] - $u}]
            for {set r $first} {$r <= $last} {incr r} {
                set g [caps_site $k $r]
                if {![string match CI1* $g]} continue
                set y [caps_rowy $r]
                if {$k < 2 && [caps_site [expr {$k + 1}] $r] eq $g} {
                    set xo [expr {-[caps_colx [expr {$k + 1}]] - $u}]
                    caps_both metal6 [expr {$xo + 9.4}] [expr {$y + 6}] [expr {$x + 1.8}] [expr {$y + 7.64}]
                    caps_both metal5 [expr {$xo + $u}] [expr {$y + 2}] $x [expr {$y + 4}]
                }
                if {$r < $last && [caps_site $k [expr {$r + 1}]] eq $g} {
                    set yo [caps_rowy [expr {$r + 1}]]
                    caps_both metal6 [expr {$x + 6}] [expr {$y + 9.4}] [expr {$x + 7.64}] [expr {$yo + 1.8}]
                    caps_both metal5 [expr {$x + 2}] [expr {$y + $u}] [expr {$x + 4}] $yo
                }
            }
        }
    }

    # --------------------------------------------------------------------------
    # Summing-node crossing
    # --------------------------------------------------------------------------
    # VGN stays on TopMetal1, VGP passes below it on Metal4 under a grounded
    # Metal5 patch, so the two summing nodes never face each other directly.
    caps_rect metal6 -5.44 [expr {$yc - 4.0}]  -3.80 [expr {$yc + 0.84}]
    caps_rect metal6 -5.44 [expr {$yc - 0.80}]  5.44 [expr {$yc + 0.84}]
    caps_rect metal6  3.80 [expr {$yc - 0.80}]  5.44 [expr {$yc + 4.0}]

    caps_rect metal6 -4.40 [expr {$yc + 3.39}] -1.46 [expr {$yc + 5.03}]
    caps_rect metal6  1.46 [expr {$yc - 5.03}]  4.40 [expr {$yc - 3.39}]
    caps_rect metal5 -2.40 [expr {$yc + 3.90}] -1.78 [expr {$yc + 4.52}]
    caps_rect metal5  1.78 [expr {$yc - 4.52}]  2.40 [expr {$yc - 3.90}]
    caps_rect metal4 -2.40 [expr {$yc - 0.31}] -1.78 [expr {$yc + 4.52}]
    caps_rect metal4 -2.40 [expr {$yc - 0.31}]  2.40 [expr {$yc + 0.31}]
    caps_rect metal4  1.78 [expr {$yc - 4.52}]  2.40 [expr {$yc + 0.31}]
    caps_cut via5 -2.09 [expr {$yc + 4.21}] 0
    caps_cut via4 -2.09 [expr {$yc + 4.21}] 0
    caps_cut via5  2.09 [expr {$yc - 4.21}] 0
    caps_cut via4  2.09 [expr {$yc - 4.21}] 0

    caps_rect metal5 -2.40 [expr {$yc - 1.40}]  2.40 [expr {$yc + 1.40}]
    caps_rect metal5 -0.40 [expr {$yc - 7.95}]  0.40 [expr {$yc + 7.95}]
    caps_cut via5 0 [expr {$yc - 7.64}] 0
    caps_cut via5 0 [expr {$yc + 7.64}] 0

    # Centre shields, joined through the patch
    caps_rect metal6 -0.82 [expr {$fan + 4.78}] 0.82 [expr {$yc - 7.0}]
    caps_rect metal6 -0.82 [expr {$yc + 7.0}]   0.82 [expr {$y14 + 9.14}]
    caps_rect metal6 -4.80 [expr {$y14 + 7.5}]  4.80 [expr {$y14 + 9.14}]
    caps_both metal5 -3.00 [expr {$y14 + 7.5}] -1.50 [expr {$y14 + 9.14}]
    caps_cut via5 -2.25 [expr {$y14 + 8.32}]

    # --------------------------------------------------------------------------
    # Sense capacitors
    # --------------------------------------------------------------------------
    caps_rect metal5 -3.0 [expr {$y1 + 1.5}] 3.0 [expr {$y1 + 3.5}]
    caps_cut via4 0 [expr {$y1 + 2.5}] 0
    caps_rect metal4 -0.5 4.1 0.5 [expr {$y1 + 3.0}]

    # Top plate onto the bottom plate of the integrating unit above
    set y2 [caps_rowy 2]
    caps_both metal6 -10.00 [expr {$y1 + 9.9}]   -8.36 [expr {$y2 - 0.90}]
    caps_both metal5  -9.49 [expr {$y2 - 1.84}]  -8.87 $y2
    caps_cut via5 -9.18 [expr {$y2 - 1.53}]

    # --------------------------------------------------------------------------
    # Summing-node and output trunks
    # --------------------------------------------------------------------------
    caps_both metal6 -20.00 [expr {$y1 + 6}]    -15.38 [expr {$y1 + 7.64}]
    caps_both metal6 -17.02 3.78                -15.38 [expr {$y1 + 7.64}]
    caps_stack -16.2 4.6

    caps_both metal5 -31.40 [expr {$y1 + 2}]    -30.40 [expr {$y1 + 4}]
    caps_both metal4 -31.40 7.0                 -30.40 [expr {$y1 + 3.5}]
    caps_both metal4 [lindex $op4 0] 7.0        -30.40 8.0
    caps_cut via4 -30.9 [expr {$y1 + 3}]
    caps_cut via3 -30.9 7.5

    # --------------------------------------------------------------------------
    # Coupling column
    # --------------------------------------------------------------------------
    caps_both metal6 [lindex $shd4 0] [expr {$fan + 4.78}] [lindex $shd4 1] [expr {$y14 + 9.14}]
    caps_both metal6 [lindex $shd3 0] [expr {$fan + 4.78}] [lindex $shd3 1] [expr {$y14 + 10}]
    caps_both metal4 [lindex $op4 0] 7.0                 [lindex $op4 1] [expr {$top + 3.6}]
    caps_both metal4 [lindex $on4 0] [expr {$y1 + 1.5}]  [lindex $on4 1] [expr {$top + 2.0}]

    set x [expr {-[caps_colx 3] - $u}]
    set xp [expr {([lindex $op4 0] + [lindex $op4 1]) / 2}]
    set xn [expr {([lindex $on4 0] + [lindex $on4 1]) / 2}]
    for {set r 1} {$r <= 14} {incr r} {
        set y [caps_rowy $r]
        switch [caps_site 3 $r] {
            CDP     { set upper $xp ; set lower $xn }
            CDN     { set upper $xn ; set lower $xp }
            default { caps_tab $x $y right ; continue }
        }
        caps_both metal6 [expr {$x - 1.54}] [expr {$y + 4.78}] [expr {$x + 1.0}] [expr {$y + 6.42}]
        caps_both metal5 [expr {$upper - 0.5}] [expr {$y + 5.29}] [expr {$x - 0.6}] [expr {$y + 5.91}]
        caps_cut via5 [expr {$x - 0.91}] [expr {$y + 5.6}]
        caps_cut via4 $upper [expr {$y + 5.6}]
        caps_both metal5 [expr {$lower - 0.5}] [expr {$y + 1.5}] $x [expr {$y + 3.5}]
        caps_cut via4 $lower [expr {$y + 2.5}]
    }

    # --------------------------------------------------------------------------
    # Sampling column
    # --------------------------------------------------------------------------
    set x [expr {-[caps_colx 4] - $u}]
    set xb1 [expr {([lindex $b1 0] + [lindex $b1 1]) / 2}]
    set xb2 [expr {([lindex $b2 0] + [lindex $b2 1]) / 2}]
    for {set r 1} {$r <= 14} {incr r} {
        set y [caps_rowy $r]
        switch [caps_site 4 $r] {
            CS1P    { set track $xb1 }
            D       { caps_tab $x $y right ; continue }
            default { set track $xb2 }
        }
        caps_both metal6 [lindex $t1 0] [expr {$y + 4.78}] [expr {$x + 1.8}] [expr {$y + 6.42}]
        caps_both metal5 [expr {$track - 0.5}] [expr {$y + 1.5}] $x [expr {$y + 3.5}]
        caps_cut via4 $track [expr {$y + 2.5}]
    }

    # TSP steps aside where RTP and TSN take the inner track
    caps_both metal6 [lindex $t1 0] 3.78                [lindex $t1 1] [expr {$y1 + 6.42}]
    caps_both metal6 [lindex $t1 0] [expr {$y1 + 9.5}]  [lindex $t1 1] [expr {$y7 + 6.42}]
    caps_both metal6 [lindex $t1 0] [expr {$y9 + 4.78}] [lindex $t1 1] [expr {$top + 11.64}]
    caps_both metal6 [lindex $t2 0] 6.4                 [lindex $t2 1] [expr {$y1 + 11.14}]
    caps_both metal6 [lindex $t2 0] [expr {$y7 + 4.78}] [lindex $t2 1] [expr {$top + 18.2}]
    caps_both metal6 [lindex $t2 0] [expr {$y1 + 9.5}]  [lindex $t1 1] [expr {$y1 + 11.14}]
    caps_both metal6 [lindex $t2 0] [expr {$y7 + 4.78}] [lindex $t1 1] [expr {$y7 + 6.42}]

    # Shield between TSP and TSN, grounded on the dummy of row 8
    caps_both metal6 [lindex $s5 0] [expr {$y8 + 4.78}] [lindex $s5 1] [expr {$top + 14.92}]
    caps_both metal6 [lindex $s5 0] [expr {$y8 + 4.78}] [expr {$x + 1.8}] [expr {$y8 + 6.42}]

    caps_both metal4 [lindex $b1 0] 2.0                 [lindex $b1 1] [expr {$top + 6.8}]
    caps_both metal4 [lindex $b2 0] 4.1                 [lindex $b2 1] [expr {$y1 + 3.5}]
    caps_both metal4 [lindex $b2 0] [expr {$y9 + 1.5}]  [lindex $b2 1] [expr {$top + 5.2}]

    # --------------------------------------------------------------------------
    # Top channel
    # --------------------------------------------------------------------------
    # Track pairs from the floor up: outputs, bottom plates, top plates.
    # Each pair swaps sides in a twist at x = 0.
    caps_both metal4 [lindex $on4 0] [expr {$top + 1.0}]   -1.20 [expr {$top + 2.0}]
    caps_both metal4 [lindex $op4 0] [expr {$top + 2.6}]   -1.20 [expr {$top + 3.6}]
    caps_both metal4 [lindex $b2 0]  [expr {$top + 4.2}]   -1.20 [expr {$top + 5.2}]
    caps_both metal4 [lindex $b1 0]  [expr {$top + 5.8}]   -1.20 [expr {$top + 6.8}]
    caps_both metal6 [lindex $t1 0]  [expr {$top + 10.0}]  -2.46 [expr {$top + 11.64}]
    caps_both metal6 [lindex $s5 0]  [expr {$top + 13.28}] -2.46 [expr {$top + 14.92}]
    caps_both metal6 [lindex $t2 0]  [expr {$top + 16.56}] -2.46 [expr {$top + 18.2}]
    caps_twist metal4 metal3 via3 [expr {$top + 1.0}]  1.0  0.6  1.2  1.5  0.5
    caps_twist metal4 metal3 via3 [expr {$top + 4.2}]  1.0  0.6  1.2  1.5  0.5
    caps_twist metal6 metal5 via5 [expr {$top + 10.0}] 1.64 4.92 2.46 3.09 0.62

    foreach k {1 2} {
        set x [expr {-[caps_colx $k] - $u}]
        caps_both metal5 [expr {$x + 5}] [expr {$top - 0.5}] [expr {$x + 6.2}] [expr {$top + 2.0}]
        caps_cut via4 [expr {$x + 5.6}] [expr {$top + 1.5}]
    }

    # --------------------------------------------------------------------------
    # Dummy ring
    # --------------------------------------------------------------------------
    set y15 [caps_rowy 15]
    set x5 [expr {-[caps_colx 5] - $u}]
    for {set r 0} {$r < 15} {incr r} {
        set y [caps_rowy $r]
        set yo [caps_rowy [expr {$r + 1}]]
        caps_both metal5 [expr {$x5 + 4}]    [expr {$y + $u}]   [expr {$x5 + 7.2}]  $yo
        caps_both metal6 [expr {$x5 + 4.78}] [expr {$y + 9.4}]  [expr {$x5 + 6.42}] [expr {$yo + 1.8}]
    }
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {-[caps_colx $k] - $u}]
        set xo [expr {-[caps_colx [expr {$k + 1}]] - $u}]
        caps_both metal5 [expr {$xo + $u}]   [expr {$fan + 7.5}]  $x [expr {$fan + 9.5}]
        caps_both metal5 [expr {$xo + $u}]   [expr {$y15 + 2}]    $x [expr {$y15 + 4}]
        caps_both metal6 [expr {$xo + 9.4}]  [expr {$y15 + 4.78}] [expr {$x + 1.8}] [expr {$y15 + 6.42}]
        if {$k != 0 && $k != 4} {
            caps_both metal6 [expr {$xo + 9.4}] [expr {$fan + 4.78}] [expr {$x + 1.8}] [expr {$fan + 6.42}]
        }
    }
    caps_rect metal5 -3.0 [expr {$fan + 7.5}]  3.0 [expr {$fan + 9.5}]
    caps_rect metal5 -3.0 [expr {$y15 + 2}]    3.0 [expr {$y15 + 4}]
    caps_rect metal6 -4.8 [expr {$fan + 4.78}] 4.8 [expr {$fan + 6.42}]
    caps_rect metal6 -4.8 [expr {$y15 + 4.78}] 4.8 [expr {$y15 + 6.42}]

    # TopMetal1 of the bottom row is cut by the trunks, so each unit there
    # gets its own tab.
    for {set k 0} {$k <= 5} {incr k} {
        caps_tab [expr {-[caps_colx $k] - $u}] $fan down
    }

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------
    # TSP, RTP and VGN arrive on TopMetal1, the others on Metal4.
    caps_both metal6 -92.54 6.4 [lindex $t2 1] 8.04
    caps_stack -91.72 7.22
    caps_stack -78.72 4.6
    caps_both metal4 [lindex $b2 0] 4.1 -84.72 5.1
    caps_cut via3 -85.22 4.6
    caps_both metal4 -98.72 2.0 [lindex $b1 1] 3.0
    caps_cut via3 -98.22 2.5
    caps_cut via3 0 4.6 0

    foreach xc {-23.8 -8.6} {
        caps_both metal4 [expr {$xc - 0.5}] 10.53 [expr {$xc + 0.5}] 11.53
        caps_cut via4 $xc 11.03
        caps_cut via3 $xc 11.03
    }

    caps_flush

    foreach {p n x1 x2 y2} {
        BSP  BSN  -99.22 -97.22  3.0
        TSP  TSN  -92.72 -90.72  7.72
        RBP  RBN  -86.22 -84.22  5.1
        RTP  RTN  -79.72 -77.72  5.1
        OUTP OUTN -32.40 -29.40  8.0
        VSS  VSS  -24.80 -22.80  11.53
        VGN  VGP  -17.20 -15.20  5.1
        VSS  VSS   -9.60  -7.60  11.53
    } {
        caps_pin $p $x1 $x2 $y2
        caps_pin $n [expr {-$x2}] [expr {-$x1}] $y2
    }
    caps_pin CMC -1.0 1.0 5.1
    return
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
set ports {VDD VSS INP INN REFP REFN VCMI VOCM VBP VBNC P1 P1B P1D P1DB P2 P2B
    SELP SELPB SELN SELNB RST RSTB FOLDP FOLDN OUTP OUTN VGP VGN CMC}

# capacitor array pins, centre out
set cappins [list \
    BSP   -98.22 2 \
    TSP   -91.72 2 \
    RBP   -85.22 2 \
    RTP   -78.72 2 \
    OUTP  -30.90 3 \
    VSS   -23.80 2 \
    VGN   -16.20 2 \
    VSS    -8.60 2 \
    CMC     0.00 2 \
    VSS     8.60 2 \
    VGP    16.20 2 \
    VSS    23.80 2 \
    OUTN   30.90 3 \
    RTN    78.72 2 \
    RBN    85.22 2 \
    TSN    91.72 2 \
    BSN    98.22 2]
set shared {TAIL NBL PBL PCL VBP VBNC VOCM VCMI REFP REFN VDD VSS
    P1 P1B P1D P1DB P2 P2B SELP SELPB SELN SELNB RST RSTB}
set left  [concat {FOLDP UPP BTP BDP GBP INP} $shared]
set right [concat {FOLDN UPN BTN BDN GBN INN} $shared]

set half 0
foreach r $rows { set half [expr {max($half, [row_width [lindex $r 1]] / 2.0)}] }
set edge [expr {$half + 3.0}]
foreach net $left {
    set w [expr {$net eq "VDD" || $net eq "VSS" ? 1.6 : 0.6}]
    set edge [expr {$edge + $w / 2.0}]
    spine $net [snap [expr {-$edge}]] $w
    set edge [expr {$edge + $w / 2.0 + 0.8}]
}
set edge [expr {$half + 3.0}]
foreach net $right {
    set w [expr {$net eq "VDD" || $net eq "VSS" ? 1.6 : 0.6}]
    set edge [expr {$edge + $w / 2.0}]
    spine $net [snap $edge] $w
    set edge [expr {$edge + $w / 2.0 + 0.8}]
}
set outer [expr {$edge + 1.0}]
set boostx [list -75.0 65.8]
spine GBP -70.4
spine VSS -63.6
spine GBN 70.4

# The right cap's bottom plate drops 1.2 um further in along its tab, so
# that its VSS spine clears the 2 um RTN pin by 1.42 um (Mn.e asks 0.24).
spine VSS 76.0
foreach {net x w} $cappins {
    spine $net $x $w
    reach $net 0
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
load rovsig_integ1 -silent
draw_caps

set y -6.0
foreach r $rows {
    lassign $r kind segments
    set y [expr {[row $kind $y $segments] - 2.5}]
}
boostcap cbp [lindex $boostx 0] [expr {$y - 9.2}] GBP VSS
boostcap cbn [lindex $boostx 1] [expr {$y - 9.2}] GBN VSS 10.2

draw_spines $ports
gds write rovsig_integ1.gds
quit -noprompt
