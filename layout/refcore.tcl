# refcore layout, drawn headless by Magic from the project's root (make layout)

set out build/layout
file mkdir $out
drc off
load refcore

# Units: model W L, then the nets of the left strip, the gate and the right strip.
# The kit's generator puts source and drain on two metal1 strips beside the channel and
# the gate contact above it, so each row takes its strips down and its gates up to metal2.
set unit {
    dp  {p 4 16 vdd vdd vdd}
    mp1 {p 4 16 ngate pgate vdd}
    mp2 {p 4 16 pgate pgate vdd}
    mp4 {p 4 16 a pgate vdd}
    mp6 {p 4 16 b pgate vdd}
    mp7 {p 4 16 vcore pgate vdd}
    dn  {n 4 9 vss vss vss}
    m1  {n 4 9 ngate ngate vss}
    m2u {n 4 9 pgate ngate m2mid}
    m2l {n 4 9 m2mid ngate vr1}
    mb  {n 4 9 ibias ngate vss}
    ms1 {n 4 9 s1 ngate vss}
    ms2 {n 4 9 s2 ngate vss}
    m4  {n 2 9 a a vr2}
    dr  {n 1.2 10 vss vss vss}
    D   {n 2 5 vss vss vss}
    A   {n 2 5 a a s1}
    B   {n 2 5 a b s2}
    6   {n 2 5 b b s1}
    7   {n 2 5 vcore vcore s2}
}

# Start-up, sizes as in its sheet
set pullup {0.42 20}
set sense {2 1}
set sink {4 2}
set injector {1 20}
set readyup {0.42 20}
set readydown {1 1}
set delay {10 10}
set kick {14 14}
foreach {name model size nets} {
    msu1 p pullup {pull1 vcore vdd}
    msu2 p pullup {pull2 vcore pull1}
    msu3 p pullup {pull3 vcore pull2}
    msu4 p pullup {kick vcore pull3}
    mrp p readyup {ready pgate vdd}
    msv n sense {kick vcore sense}
    msd n sink {sense ngate vss}
    msi n injector {pgate kick vss}
    mrn n readydown {ready kick vss}
    mrc n delay {vss ready vss}
} {
    dict set unit $name [concat $model [set $size] $nets]
}

# MR1 and MR2 interleaved unit by unit, each unit from node k to node k+1
set resistors {dr}
for {set k 0} {$k < 5} {incr k} {
    foreach stack {1 2} top {vr1 vr2} {
        set nodes [list $top mr${stack}n1 mr${stack}n2 mr${stack}n3 mr${stack}n4 vss]
        dict set unit mr$stack$k [list n 1.2 10 [lindex $nodes $k] vcore [lindex $nodes $k+1]]
        lappend resistors mr$stack$k
    }
}
lappend resistors dr

# M3 (A) with M6 and M5 (B) with M7, bottom line first: each pair's centroid is its single unit's cell
set centroid {AAABAB ABAABA AA6BAB BAB7BA ABABBB BABABB}

# Groups of rows from the bottom. Rows of a group get one pitch, so that the centroids hold.
set array [list [split DDDDDDDD ""]]
foreach line $centroid {lappend array [split D${line}D ""]}
lappend array [split DDDDDDDD ""]
set ngroups [list {{dn mb ms1 mb m4 mb ms2 mb dn}} $array [list $resistors] \
    {{dn m2u m2u m2l m2u m2u m1 m2u m2u m2l m2u m2u dn}} {{msv msd mrn msi mrc}}]
set pgroups {
    {{dp mp4 mp2 mp6 mp1 mp4 dp} {dp mp4 mp1 mp7 mp2 mp4 dp}}
    {{mrp msu4 msu3 msu2 msu1}}
}
set ports {vss vdd vcore ibias ready}

# Drawing
set gap 0.5
set pitch 0.6
set half 0.16

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc ring {layer x1 y1 x2 y2 inset width} {
    lassign [list [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]] a b c d
    rect $layer $a $b $c [expr {$b + $width}]
    rect $layer $a [expr {$d - $width}] $c $d
    rect $layer $a $b [expr {$a + $width}] $d
    rect $layer [expr {$c - $width}] $b $c $d
}

# Magic can't stack mcon on a tap contact, so the two run side by side
proc tapring {diff contact x1 y1 x2 y2} {
    ring $diff $x1 $y1 $x2 $y2 0 0.9
    ring locali $x1 $y1 $x2 $y2 0 0.9
    ring $contact $x1 $y1 $x2 $y2 0.15 0.17
    ring metal1 $x1 $y1 $x2 $y2 0.45 0.37
    ring mcon $x1 $y1 $x2 $y2 0.55 0.17
}

proc columns {names} {
    set x 0
    set result {}
    foreach name $names {
        lassign [dict get $::unit $name] model w l
        lappend result $x
        set x [expr {$x + $l + 0.58 + $::gap}]
    }
    return $result
}

proc width {names} {
    set last [lindex $names end]
    expr {[lindex [columns $names] end] + [lindex [dict get $::unit $last] 2]}
}

# {net x y} of the strips and the gates of a row whose channels start at y
proc terminals {names y} {
    set strips {}
    set gates {}
    foreach name $names x [columns $names] {
        lassign [dict get $::unit $name] model w l left gate right
        set pad [expr {$model eq "n" ? 0.16 : 0.205}]
        lappend strips [list $left [expr {$x - 0.145}] $y] [list $right [expr {$x + $l + 0.145}] $y]
        lappend gates [list $gate [expr {$x + $l / 2.0}] [expr {$y + $w + $pad + $::half}]]
    }
    return [list $strips $gates]
}

# Tracks packed from the left: {net {track x1 x2}}, where a net with a bus starts at it
proc tracks {terms} {
    set span {}
    foreach term $terms {
        lassign $term net x
        set low $x
        set high $x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] low high
        } elseif {[dict exists $::bus $net]} {
            set low [dict get $::bus $net]
        }
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    }
    set ends {}
    set result {}
    foreach {net edges} [lsort -stride 2 -real -index {1 0} $span] {
        lassign $edges low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] > $low - 0.6} {incr track}
        if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
        dict set result $net [list $track [expr {$low - 0.3}] [expr {$high + 0.3}]]
    }
    return $result
}

proc count {assignment} {
    set most 0
    foreach {net place} $assignment {set most [expr {max($most, [lindex $place 0] + 1)}]}
    return $most
}

# One channel: a metal2 track per net at y0 + step * track, metal1 down or up from each terminal
proc channel {terms assignment y0 step} {
    foreach {net place} $assignment {
        lassign $place track x1 x2
        set y [expr {$y0 + $step * $track}]
        rect metal2 $x1 [expr {$y - $::half}] $x2 [expr {$y + $::half}]
        foreach term $terms {
            lassign $term name x from
            if {$name ne $net} continue
            rect metal1 [expr {$x - $::half}] [expr {min($y, $from) - $::half}] \
                [expr {$x + $::half}] [expr {max($y, $from) + $::half}]
            square via1 $x $y 0.26
        }
        if {[dict exists $::taps $net]} {square via1 [dict get $::taps $net] $y 0.26}
        if {[dict exists $::bus $net]} {
            square via2 [dict get $::bus $net] $y 0.28
            dict lappend ::reach $net $y
        }
    }
}

# A group of rows with their channels from y up, a tap strip below every row but a region's first; returns the top
proc rows {group y diff contact} {
    set under 0
    set over 0
    set tall 0
    foreach names $group {
        lassign [terminals $names 0] strips gates
        set under [expr {max($under, [count [tracks $strips]])}]
        set over [expr {max($over, [count [tracks $gates]])}]
        foreach name $names {set tall [expr {max($tall, [lindex [dict get $::unit $name] 1])}]}
    }
    foreach names $group {
        if {$::strip} {
            rect $diff -2.4 [expr {$y - 1.3}] $::right [expr {$y - 0.7}]
            rect locali -2.4 [expr {$y - 1.3}] $::right [expr {$y - 0.7}]
            rect $contact -1.2 [expr {$y - 1.085}] [expr {$::right - 1.2}] [expr {$y - 0.915}]
        }
        set ::strip 1
        lassign [terminals $names 0] strips gates
        set below [tracks $strips]
        set above [tracks $gates]
        set base [expr {$y + 0.5 + ($under - 1) * $::pitch + 0.7}]
        lappend ::bases $base
        foreach name $names x [columns $names] {
            lassign [dict get $::unit $name] model w l
            # the generator takes the cell's corner, which lies this far from the channel's
            lassign [expr {$model eq "n" ? {0.29 0.13} : {0.47 0.31}}] dx dy
            box [um [expr {$x - $dx}]] [um [expr {$base - $dy}]] [um [expr {$x - $dx}]] [um [expr {$base - $dy}]]
            magic::gencell sky130::sky130_fd_pr__${model}fet_01v8 x[incr ::serial] w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 0 full_metal 1
        }
        lassign [terminals $names $base] strips gates
        channel $strips $below [expr {$base - 0.7}] -$::pitch
        channel $gates $above [expr {$base + $tall + 0.9}] $::pitch
        set y [expr {$base + $tall + 0.9 + $over * $::pitch + 1.2}]
    }
    return $y
}

# Buses: the ports, then every net that more than one channel uses
set seen {}
foreach names [concat {*}$ngroups {*}$pgroups] {
    foreach side [terminals $names 0] {
        foreach net [lsort -unique [lmap term $side {lindex $term 0}]] {dict incr seen $net}
    }
}
set bus {}
foreach net [concat $ports [lsort [dict keys $seen]]] {
    if {[dict exists $bus $net] || ([lsearch $ports $net] < 0 && [dict get $seen $net] < 2)} continue
    dict set bus $net [expr {-3.6 - [dict size $bus]}]
}
set reach {}
set bases {}
set serial 0

# nMOS in one p-tap ring, tied to vss where the vss tracks cross it
set right [expr {[tcl::mathfunc::max {*}[lmap names [concat {*}$ngroups {*}$pgroups] {width $names}]] + 2.4}]
set taps [dict create vss -1.765]
set strip 0
set top 1.5
foreach group $ngroups {set top [rows $group $top psd psc]}
set top [expr {$top - 0.4}]
tapring psd psc -2.4 0 $right [expr {$top + 0.9}]

# Kick capacitor beside the start-up row: top plate to vdd and bottom plate to kick, both on metal4
set x [expr {[width {msv msd mrn msi mrc}] + 2.0}]
set y [expr {[lindex $bases end] - 0.2}]
box [um $x] [um $y] [um $x] [um $y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ck w [lindex $kick 0] l [lindex $kick 1]
set vdd [dict get $bus vdd]
set side [lindex $kick 0]
set middle [expr {$side / 2.0}]
rect metal4 [expr {$vdd - 0.2}] [expr {$y + $middle - 0.2}] [expr {$x + $middle}] [expr {$y + $middle + 0.2}]
square via3 $vdd [expr {$y + $middle}] 0.32
rect metal4 [expr {$x + $side + 1.36}] [expr {$y + $side}] [expr {$x + $side + 1.84}] [expr {$y + $side + 1.5}]
rect metal4 [expr {[dict get $bus kick] - 0.2}] [expr {$y + $side + 1.1}] [expr {$x + $side + 1.84}] [expr {$y + $side + 1.5}]
square via3 [dict get $bus kick] [expr {$y + $side + 1.3}] 0.32
dict lappend reach vdd [expr {$y + $middle}]
dict lappend reach kick [expr {$y + $side + 1.3}]

# pMOS in one n-well with its n-tap ring, tied to vdd
set well [expr {$top + 2.4}]
set taps [dict create vdd -1.765]
set strip 0
set top [expr {$well + 1.9}]
foreach group $pgroups {set top [rows $group $top nsd nsc]}
set top [expr {$top - 0.4}]
tapring nsd nsc -2.4 [expr {$well + 0.4}] $right [expr {$top + 0.9}]
rect nwell -2.8 $well [expr {$right + 0.4}] [expr {$top + 1.3}]

# Buses on metal3, each port's out to the nearer edge of the block
set bottom -1.5
set ceiling [expr {$top + 1.3}]
foreach {net x} $bus {
    set low [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        if {$low - $bottom < $ceiling - $high} {set low $bottom} else {set high $ceiling}
        set end [expr {$low == $bottom ? $bottom : $ceiling - 0.4}]
    }
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {[lsearch $ports $net] >= 0} {
        box [um [expr {$x - 0.2}]] [um $end] [um [expr {$x + 0.2}]] [um [expr {$end + 0.4}]]
        label $net c metal3
        port make
    }
}

set left [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 0.2}]
puts [format "refcore: %d devices, %.1f um by %.1f um" [expr {$serial + 1}] \
    [expr {$right + 0.4 - $left}] [expr {$ceiling - $bottom}]]
gds write $out/refcore.gds
quit -noprompt
