# ladder layout, drawn headless by Magic from the project's root (make layout)

set out build/layout
file mkdir $out
drc off
load ladder

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# sides of a ring, less those named in open (left right bottom top)
proc ring {layer x1 y1 x2 y2 inset width {open {}}} {
    lassign [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]] a b c d
    if {"bottom" ni $open} {rect $layer $a $b $c [expr {$b + $width}]}
    if {"top" ni $open} {rect $layer $a [expr {$d - $width}] $c $d}
    if {"left" ni $open} {rect $layer $a $b [expr {$a + $width}] $d}
    if {"right" ni $open} {rect $layer [expr {$c - $width}] $b $c $d}
}

# Magic can't stack mcon on a tap contact, so the two run side by side. A side left open
# has no metal1, so that wires on metal1 can cross it.
proc tapring {diff contact x1 y1 x2 y2 {open {}}} {
    ring $diff $x1 $y1 $x2 $y2 0 0.9
    ring locali $x1 $y1 $x2 $y2 0 0.9
    ring $contact $x1 $y1 $x2 $y2 0.15 0.17
    ring metal1 $x1 $y1 $x2 $y2 0.45 0.37 $open
    ring mcon $x1 $y1 $x2 $y2 0.55 0.17 $open
}

set serial 0
proc device {model x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model x[incr ::serial] {*}$args
}

# metal2 from (x1, y) to (x2, y), metal3 from (x, y1) to (x, y2)
proc wire2 {x1 x2 y} {rect metal2 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.16}]}
proc wire3 {x y1 y2} {rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]}

# Channels: one metal2 track per net, packed from the bottom. A terminal {net x y mcon} gets a metal1
# stub from y to its track; a point {net x} only stretches the track (vias, buses, edges).
proc spans {items} {
    set span {}
    foreach item $items {
        lassign $item net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    return $span
}

proc pack {items {fixed {}}} {
    set span [spans $items]
    set result $fixed
    set ends {}
    foreach {net place} $fixed {dict set ends $place [expr {[lindex [dict get $span $net] 1] + 0.25}]}
    foreach {net edges} [lsort -stride 2 -real -index {1 0} $span] {
        if {[dict exists $result $net]} continue
        lassign $edges low high
        set track 0
        while {[dict exists $ends $track] && [dict get $ends $track] > $low - 0.8} {incr track}
        dict set ends $track [expr {$high + 0.25}]
        dict set result $net $track
    }
    return $result
}

proc count {assignment} {expr {[tcl::mathfunc::max {*}[dict values $assignment]] + 1}}

proc channel {terms points y0 {fixed {}}} {
    set span [spans [concat $terms $points]]
    set tracks {}
    foreach {net track} [pack [concat $terms $points] $fixed] {
        lassign [dict get $span $net] low high
        set y [expr {$y0 + 0.6 * $track}]
        dict set tracks $net $y
        rect metal2 [expr {$low - 0.25}] [expr {$y - 0.16}] [expr {$high + 0.25}] [expr {$y + 0.16}]
    }
    foreach term $terms {
        lassign $term net x from mcon
        set y [dict get $tracks $net]
        set near [expr {$mcon eq "" ? 0.1 : 0.15}]
        set low [expr {$y < $from ? $y - 0.16 : $from - $near}]
        set high [expr {$y < $from ? $from + $near : $y + 0.16}]
        rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
        square via1 $x $y 0.26
        if {$mcon ne ""} {square mcon $x $from 0.17}
    }
    return $tracks
}

# String pieces from the schematic, top first
set pieces {}
set netlist [open cells/ladder/ladder.spice]
foreach line [split [read $netlist] \n] {
    if {[regexp {^xr(\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 l=([0-9.]+)} $line -> name a b length]} {
        lappend pieces [list $name $a $b $length]
    }
}
close $netlist

# The top and bottom pieces are snakes of the generator, with fingers about as long as the tap
# pieces. Magic extracts such a snake as its fingers plus 0.13 um for each bend and 1.2 um for its
# ends, so the finger follows from the schematic's length. It is rounded to 10 nm, because the
# generator draws a finger from its middle on Magic's 5 nm grid. The bottom snake has an even count,
# so that both its ends are at the bottom.
set fingers {top 27 bottom 114}

# every column at the snakes' own pitch, 0.35 um of poly 0.48 um apart
set pitch 0.83
set xstring 28.0
set ystring 8.3
proc column {index} {expr {$::xstring + $::pitch * $index}}
proc half {length} {expr {round(($length - 0.16) / 0.01) * 0.005}}

set next 1
set ends {}
foreach piece $pieces {
    lassign $piece name a b length
    set x [column $next]
    if {[dict exists $fingers $name]} {
        set nx [dict get $fingers $name]
        set finger [expr {round(100 * (($length - 1.2 + 0.13) / $nx - 0.13)) / 100.0}]
        set half [expr {$finger / 2.0}]
        device res_xhigh_po_0p35 [expr {$x - 0.175}] [expr {$ystring - $half - 2.68}] w 0.35 l $finger nx $nx snake 1 guard 0
        set last [column [expr {$next + $nx - 1}]]
        set top [list $last [expr {$ystring + $half + 0.59}] [expr {$ystring + $half + 2.61}]]
        set bottom [list $x [expr {$ystring - $half - 2.61}] [expr {$ystring - $half - 0.59}]]
        set back [expr {$nx % 2 ? $top : [lreplace $bottom 0 0 $last]}]
        lappend ends $a $bottom $b $back

        # the generator leaves a snake's ends on li
        foreach end [list $bottom $back] {
            lassign $end xe low high
            rect metal1 [expr {$xe - 0.125}] $low [expr {$xe + 0.125}] $high
            rect mcon [expr {$xe - 0.085}] [expr {$low + 0.06}] [expr {$xe + 0.085}] [expr {$high - 0.06}]
        }
        incr next $nx
    } else {
        set half [half $length]
        device res_xhigh_po_0p35 [expr {$x - 0.175}] [expr {$ystring - $half - 2.16}] w 0.35 l $length guard 0
        set top [list $x [expr {$ystring + $half + 0.025}] [expr {$ystring + $half + 2.13}]]
        set bottom [list $x [expr {$ystring - $half - 2.13}] [expr {$ystring - $half - 0.025}]]

        # neighbours meet at the same end, so the ends alternate along the string
        if {[lindex $ends end 1] > $ystring} {
            lappend ends $a $top $b $bottom
        } else {
            lappend ends $a $bottom $b $top
        }
        incr next
    }
}

# dummies at both ends, as long as the first tap piece
set dummy [lindex $pieces 1 3]
set half [half $dummy]
foreach place [list 0 $next] {
    device res_xhigh_po_0p35 [expr {[column $place] - 0.175}] [expr {$ystring - $half - 2.16}] w 0.35 l $dummy guard 0
}

set stringleft [expr {$xstring - 0.175 - 2.1}]
set stringright [expr {[column $next] + 0.175 + 2.1}]
set stringtop [expr {2 * $ystring}]
set width [expr {$stringright + 0.5}]
tapring psd psc $stringleft 0 $stringright $stringtop

# dummies and the bottom piece's far end to the ring
foreach place [list 0 $next] edge [list [expr {$stringleft + 0.45}] [expr {$stringright - 0.45}]] {
    set x [column $place]
    foreach y [list [expr {$ystring - $half - 1.0}] [expr {$ystring + $half + 1.0}]] {
        rect metal1 $x [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
    }
}
set x [lindex $ends end 0]
rect metal1 [expr {$x - 0.125}] [expr {$ystring - $half - 1.25}] [column $next] [expr {$ystring - $half - 0.75}]

# Junctions: a metal1 bridge, with a via up to metal2 where the tap leaves
set taps {}
for {set i 1} {$i < [llength $ends] / 4} {incr i} {
    lassign [lrange $ends [expr {4 * $i - 2}] [expr {4 * $i + 1}]] net one same other
    lassign $one x1 low1 high1
    lassign $other x2 low2 high2
    set y [expr {(max($low1, $low2) + min($high1, $high2)) / 2.0}]
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal1 [expr {$x1 - 0.125}] [expr {$y - 0.25}] [expr {$x2 + 0.125}] [expr {$y + 0.25}]
    square via1 $x $y 0.26
    dict set taps $net [list $x $y]
}

# Feedforward cap left of the string: its metal3 plate (c1) is top, its metal4 plate (c0) tap16
set xmim 0
set ymim 0.5
device cap_mim_m3_1 $xmim $ymim w 22 l 22
lassign [lindex $ends 1] x low high
set y [expr {($low + $high) / 2.0}]
set xv [expr {$xmim + 24.6}]
square metal1 $x $y 0.32
square via1 $x $y 0.26
wire2 $xv $x $y
square via2 $xv $y 0.28
rect metal3 [expr {$xmim + 23.0}] [expr {$y - 0.2}] [expr {$xv + 0.2}] [expr {$y + 0.2}]
box [um $xmim] [um [expr {$y - 0.2}]] [um [expr {$xmim + 0.4}]] [um [expr {$y + 0.2}]]
label top c metal3
port make

# Switch tree, root first, so that fb is near the block's edge
proc order {level index} {
    if {$level == 0} {return {}}
    set result [list [list $level [expr {2 * $index}]] [list $level [expr {2 * $index + 1}]]]
    concat $result [order [expr {$level - 1}] [expr {2 * $index}]] [order [expr {$level - 1}] [expr {2 * $index + 1}]]
}
proc node {level index} {
    if {$level == 0} {return tap$index}
    if {$level == 5} {return fb}
    return tree${level}_$index
}
set gates [order 5 0]
set spacing 1.4
set leaves [lsearch -all -index 0 $gates 1]

# The tree's first column is placed so that taps 0 to 15 fan out to the left and 16 to 31 to the
# right, which takes 16 tracks.
set offsets {}
foreach place $leaves {
    set index [lindex $gates $place 1]
    dict set offsets $index [expr {[lindex [dict get $taps tap$index] 0] - $spacing * $place}]
}
set x0 [expr {round(50 * ([dict get $offsets 15] + [dict get $offsets 16])) / 100.0}]

# Fan-out: metal2 up from each junction, metal3 across and on up to the tree. Tracks rise with the
# tap on the left and fall on the right, so that no tap's climb crosses another's track on metal3.
set fan0 [expr {$stringtop + 1.2}]
set climb {}
foreach place $leaves {
    set index [lindex $gates $place 1]
    lassign [dict get $taps tap$index] x y
    set xt [expr {$x0 + $spacing * $place}]
    set yt [expr {$fan0 + 0.8 * ($xt <= $x ? $index : 31 - $index)}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.2}]
    square via2 $x $yt 0.28
    rect metal3 [expr {min($x, $xt) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $xt) + 0.2}] [expr {$yt + 0.2}]
    dict set climb tap$index [list $xt $yt]
}
set fantop [expr {$fan0 + 0.8 * 15}]

# Columns {x w l left gate right}: nMOS and pMOS of each transmission gate, then the NAND2s
set ncolumns {}
set pcolumns {}
set x $x0
foreach gate $gates {
    lassign $gate level child
    set bit [expr {$level - 1}]
    set a [node [expr {$level - 1}] $child]
    set b [node $level [expr {$child / 2}]]
    lassign [expr {$child % 2 ? [list t$bit t${bit}b] : [list t${bit}b t$bit]}] en enb
    lappend ncolumns [list $x 1 0.5 $a $en $b]
    lappend pcolumns [list $x 1 0.15 $a $enb $b]
    set x [expr {$x + $spacing}]
}

# Each code pin's NAND2 with en: the pin's nMOS on top of en's in the stack, the two pMOS side by side.
# The pMOS sit 0.65 um right of the nMOS, because their strips belong to other nets than the strips
# below them, and strips in line would meet in the channel between the rows.
set xnand [expr {$x + 0.6}]
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$xnand + 5.2 * $bit}]
    set xen [expr {$x + 2.6}]
    lappend ncolumns [list $x 0.42 1 t${bit}b t$bit stack$bit] [list $xen 0.42 1 stack$bit en vss]
    lappend pcolumns [list [expr {$x + 0.65}] 0.42 1 t${bit}b t$bit vdd] [list [expr {$xen + 0.65}] 0.42 1 t${bit}b en vdd]
}
set xend [expr {$xen + 0.65}]

# Buses on metal3 right of the NAND2s: the code lines, en and the pull-downs' gate
set buses {}
foreach net {t0b t1b t2b t3b t4b t0 t1 t2 t3 t4 en sink_gate} {
    dict set buses $net [expr {$xend + 3.6 + 0.9 * [dict size $buses]}]
}
set reach {}
proc reach {net y} {dict lappend ::reach $net $y}

# Pulls' nMOS in their own ring right of the fan-out: the diode, then the pull-downs of t0 to t3,
# gates on top, strips down to a channel
set pulls {{10 sink_gate} {12 t0} {12 t1} {12 t2} {12 t3}}
set pullleft [expr {$x0 + $spacing * ([llength $gates] - 1) + 4.0}]
set pullbottom [expr {$stringtop + 0.6}]
set yrow [expr {$pullbottom + 0.9 + 3.6}]
set x [expr {$pullleft + 1.5}]
set terms [list [list vss [expr {$pullleft + 0.635}] [expr {$pullbottom + 0.635}] {}]]
foreach unit $pulls {
    lassign $unit l drain
    device nfet_01v8 $x [expr {$yrow - 0.13}] w 4 l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
    lappend terms [list vss [expr {$x + 0.145}] $yrow {}]
    set xr [expr {$x + $l + 0.435}]
    if {$drain eq "sink_gate"} {
        rect metal1 [expr {$xr - 0.115}] [expr {$yrow + 3.9}] [expr {$xr + 0.115}] [expr {$yrow + 4.3}]
    } else {
        lappend terms [list $drain $xr $yrow {}]
    }
    set xlast [expr {$x + $l + 0.27}]
    set x [expr {$x + $l + 1.08}]
}
set ybar [expr {$yrow + 4.275}]
rect metal1 [expr {$pullleft + 1.81}] [expr {$ybar - 0.115}] $xlast [expr {$ybar + 0.115}]
set xsink [dict get $buses sink_gate]
square metal1 [expr {$xsink + 0.6}] $ybar 0.32
square via1 [expr {$xsink + 0.6}] $ybar 0.26
wire2 $xsink [expr {$xsink + 0.6}] $ybar
square via2 $xsink $ybar 0.28
reach sink_gate $ybar
set points {}
foreach net {t0 t1 t2 t3} {lappend points [list $net [dict get $buses $net]]}
set tracks [channel $terms $points [expr {$pullbottom + 1.6}]]
foreach net {t0 t1 t2 t3} {
    square via2 [dict get $buses $net] [dict get $tracks $net] 0.28
    reach $net [dict get $tracks $net]
}
set pulltop [expr {$ybar + 1.6}]
tapring psd psc $pullleft $pullbottom $stringright $pulltop

# nMOS of the tree and the NAND2s in one p-tap ring, open on top where their strips leave,
# gates down to their channel
set nbottom [expr {max($fantop + 0.8, $pulltop + 0.6)}]
set nleft [expr {$x0 - 2.6}]
set nright [expr {[lindex [dict values $buses] end] + 1.5}]
set terms {}
foreach unit $ncolumns {
    lassign $unit x w l left gate right
    lappend terms [list $gate $x 0 {}]
}
set points {}
foreach {net x} $buses {
    if {$net ne "sink_gate"} {lappend points [list $net $x]}
}
foreach net {t0 t1 t2 t3 t4 en} {lappend points [list $net [expr {$width - 0.25}]]}
set g1 [expr {$nbottom + 1.6}]
set yn [expr {$g1 + 0.6 * ([count [pack [concat $terms $points]]] - 1) + 1.1}]
set terms {}
foreach unit $ncolumns {
    lassign $unit x w l left gate right
    device nfet_01v8 [expr {$x - $l / 2.0 - 0.29}] [expr {$yn - 0.44}] w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
    lappend terms [list $gate $x [expr {$yn - 0.275}] {}]
}
set tracks [channel $terms $points $g1]
foreach {net x} $buses {
    if {$net eq "sink_gate"} continue
    square via2 $x [dict get $tracks $net] 0.28
    reach $net [dict get $tracks $net]
}
foreach net {t0 t1 t2 t3 t4 en} {
    set y [dict get $tracks $net]
    box [um [expr {$width - 0.4}]] [um [expr {$y - 0.16}]] [um $width] [um [expr {$y + 0.16}]]
    label $net c metal2
    port make
}
set ntop [expr {$yn + 1.6}]
tapring psd psc $nleft $nbottom $nright [expr {$ntop + 0.9}] top

# tap16 to the cap's metal4 plate, along the bottom of the nMOS ring
lassign [dict get $climb tap16] x16
set xm [expr {$xmim + 11.2}]
set ym [expr {$nbottom + 1.0}]
rect metal4 [expr {$xm - 0.2}] [expr {$ymim + 11.0}] [expr {$xm + 0.2}] [expr {$ym + 0.2}]
rect metal4 [expr {$xm - 0.2}] [expr {$ym - 0.2}] [expr {$x16 + 0.2}] [expr {$ym + 0.2}]
square via3 $x16 $ym 0.32

# Middle channel: the strips of both rows, the taps from below, and fb out to the left edge
# between two vss shields. The pMOS row's place follows from the channel's tracks.
set ymid [expr {$ntop + 0.9 + 0.7}]
set ytie [expr {$ntop + 0.265}]
set terms {}
foreach unit $ncolumns {
    lassign $unit x w l left gate right
    lappend terms [list $left [expr {$x - $l / 2.0 - 0.145}] [expr {$yn + $w}] {}]
    lappend terms [list $right [expr {$x + $l / 2.0 + 0.145}] [expr {$yn + $w}] {}]
}
lappend terms [list vss [expr {$xend + 1.3}] $ytie mcon]
lappend terms [list shield_low [expr {$x0 - 1.2}] $ytie mcon] [list shield_high [expr {$x0 - 1.2}] $ytie mcon]
set points {}
foreach net {fb shield_low shield_high} {
    lappend points [list $net 0.25] [list $net [expr {$x0 + $spacing + 0.6}]]
}
foreach {net place} $climb {lappend points [list $net [lindex $place 0]]}
for {set bit 0} {$bit < 5} {incr bit} {lappend points [list t${bit}b [dict get $buses t${bit}b]]}
set pterms {}
foreach unit $pcolumns {
    lassign $unit x w l left gate right
    lappend pterms [list $left [expr {$x - $l / 2.0 - 0.145}]] [list $right [expr {$x + $l / 2.0 + 0.145}]]
}
lappend pterms [list vdd [expr {$xend + 2.0}]]
set fixed {shield_low 0 fb 1 shield_high 2}
set wellbottom [expr {$ymid + 0.6 * ([count [pack [concat $terms $pterms $points] $fixed]] - 1) + 0.8}]
set yp [expr {$wellbottom + 0.9 + 0.6}]
foreach term [lrange $pterms 0 end-1] {lappend terms [list {*}$term $yp {}]}
lappend terms [list vdd [expr {$xend + 2.0}] [expr {$wellbottom + 0.635}] mcon]
set tracks [channel $terms $points $ymid $fixed]
foreach {net place} $climb {
    lassign $place x y
    set top [dict get $tracks $net]
    wire3 $x $y $top
    square via2 $x $top 0.28
}
for {set bit 0} {$bit < 5} {incr bit} {
    square via2 [dict get $buses t${bit}b] [dict get $tracks t${bit}b] 0.28
    reach t${bit}b [dict get $tracks t${bit}b]
}
set y [dict get $tracks fb]
box 0 [um [expr {$y - 0.16}]] [um 0.4] [um [expr {$y + 0.16}]]
label fb c metal2
port make

# pMOS of the tree and the NAND2s, gates up to their channel
set terms {}
foreach unit $pcolumns {
    lassign $unit x w l left gate right
    device pfet_01v8 [expr {$x - $l / 2.0 - 0.47}] [expr {$yp - 0.31}] w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
    lappend terms [list $gate $x [expr {$yp + $w + 0.32}] {}]
}
set points {}
foreach {net x} $buses {
    if {$net ne "sink_gate"} {lappend points [list $net $x]}
}
set g2 [expr {$yp + 1 + 0.32 + 1.1}]
set tracks [channel $terms $points $g2]
foreach {net x} $buses {
    if {$net eq "sink_gate"} continue
    square via2 $x [dict get $tracks $net] 0.28
    reach $net [dict get $tracks $net]
}

# Pull-up of t4, then the feed of the diode: seven pMOS in series each, gates on ibias, vdd at the left
set step 20.08
set xfirst [expr {$stringright - 1.5 - 0.18 - 19.58 - 6 * $step}]
set xlast [expr {$xfirst + 6 * $step + 19.615}]
set xgate [expr {$xfirst - 0.6}]
set yrow [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1.5}]
set ibias {}
foreach end {t4 sink_gate} {
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$xfirst + $k * $step}]
        device pfet_01v8 $x [expr {$yrow - 0.31}] w 4 l 19 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
        if {$k > 0} {rect metal1 [expr {$x - 0.58}] [expr {$yrow + 1.8}] [expr {$x + 0.44}] [expr {$yrow + 2.2}]}
    }
    set ymiddle [expr {$yrow + 2.0}]
    rect metal1 [expr {$nleft + 0.45}] [expr {$ymiddle - 0.2}] [expr {$xfirst + 0.44}] [expr {$ymiddle + 0.2}]
    square metal1 $xlast $ymiddle 0.32
    square via1 $xlast $ymiddle 0.26
    wire2 [dict get $buses $end] $xlast $ymiddle
    square via2 [dict get $buses $end] $ymiddle 0.28
    reach $end $ymiddle
    set ygate [expr {$yrow + 4.32}]
    rect metal1 [expr {$xgate - 0.13}] [expr {$ygate - 0.115}] [expr {$xlast - 0.165}] [expr {$ygate + 0.115}]
    square metal1 $xgate $ygate 0.32
    square via1 $xgate $ygate 0.26
    lappend ibias $ygate
    set yrow [expr {$ygate + 1.4}]
}
rect metal2 [expr {$xgate - 0.16}] [expr {[lindex $ibias 0] - 0.16}] [expr {$xgate + 0.16}] [expr {[lindex $ibias 1] + 0.16}]
wire2 0.25 $xgate [lindex $ibias 0]
box 0 [um [expr {[lindex $ibias 0] - 0.16}]] [um 0.4] [um [expr {[lindex $ibias 0] + 0.16}]]
label ibias c metal2
port make

# n-tap ring and well around every pMOS, open below where the strips leave
set welltop [expr {[lindex $ibias 1] + 0.9}]
tapring nsd nsc $nleft $wellbottom $stringright [expr {$welltop + 0.9}] bottom
rect nwell [expr {$nleft - 0.4}] [expr {$wellbottom - 0.4}] [expr {$stringright + 0.4}] [expr {$welltop + 1.3}]

foreach {net x} $buses {
    wire3 $x [tcl::mathfunc::min {*}[dict get $reach $net]] [tcl::mathfunc::max {*}[dict get $reach $net]]
}

# Rails: the p-tap rings' sides down to the string's ring and the vss strap, vdd along the top
set x [expr {$nleft + 0.635}]
rect metal1 [expr {$x - 0.185}] 0 [expr {$x + 0.185}] [expr {$nbottom + 0.9}]
set x [expr {$stringright - 0.635}]
rect metal1 [expr {$x - 0.185}] [expr {$stringtop - 0.9}] [expr {$x + 0.185}] [expr {$pullbottom + 0.9}]
set x [expr {$nright - 0.635}]
rect metal1 [expr {$x - 0.185}] [expr {$pulltop - 0.9}] [expr {$x + 0.185}] [expr {$nbottom + 0.9}]
set height [expr {$welltop + 1.4}]
foreach net {vss vdd} y [list 0 [expr {$height - 1.4}]] {
    rect metal1 0 $y $width [expr {$y + 1.4}]
    box 0 [um $y] [um $width] [um [expr {$y + 1.4}]]
    label $net c metal1
    port make
}

puts [format "ladder: %d devices, %.1f um by %.1f um" $serial $width $height]
gds write $out/ladder.gds
quit -noprompt
