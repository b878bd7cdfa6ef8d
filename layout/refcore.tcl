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
    m4  {n 2.1 9 a a vr2}
    dr  {n 1.2 10 vss vss vss}
    D   {n 2 5 vss vss vss}
    A   {n 2 5 a a s1}
    B   {n 2 5 a b s2}
    6   {n 2 5 b b s1}
    7   {n 2 5 vcore vcore s2}
}
set generator {n nfet_01v8 p pfet_01v8 l pfet_01v8_lvt}

# Start-up, sizes as in its sheet
set pullup {0.42 20}
set sense {2 1}
set sink {4 2}
set injector {1 20}
set readyup {0.42 20}
set readydown {1 1}
set delay {10 10}
set kick {14 14}
set lowsense {0.84 5}
set lowsink {4 9}
set lowextra {4 18}
set lowswitch {0.42 2}
set lowdown {0.42 8}
set lowclear {1 1}
set lowhold {1 1}

# Power-down, ready squared up and the vref_ok flag
set enable {0.42 0.5}
set kickoff {0.42 1}
set injectoff {1 1}
set mirroroff {0.42 4}
set readyoff {1 1}
set readyinput {0.42 4}
set readyoutup {0.84 0.5}
set readyoutdown {0.42 0.5}
set readylimit {0.42 20}
set readycap {9 9}
set flagsink {1 20}
set flagreset {0.42 1}
set flagmirror {1 4}
set flagcap {12 12}
set flaginput {0.42 4}
set flagup {0.84 0.5}
set flagdown {0.42 0.5}
foreach {name model size nets} {
    msu1 p pullup {pull1 vcore vdd}
    msu2 p pullup {pull2 vcore pull1}
    msu3 p pullup {pull3 vcore pull2}
    msu4 p pullup {kick vcore pull3}
    mrp p readyup {ready_ramp pgate vdd}
    mlow_sense l lowsense {vdd vcore supply_ok}
    mlow_up l lowswitch {supply_low supply_ok vdd}
    msv n sense {kick vcore sense}
    msd n sink {sense ngate vss}
    msi n injector {pgate kick inject}
    mrn n readydown {ready_ramp kick vss}
    mrc n delay {vss ready_ramp vss}
    mlow_sink n lowsink {supply_ok ngate vss}
    mlow_extra n lowextra {hysteresis ngate vss}
    mlow_hold n lowhold {supply_ok supply_low hysteresis}
    mlow_down n lowdown {supply_low supply_ok vss}
    mlow_clear n lowclear {ready_ramp supply_low vss}
    men_up p enable {vdd en enb}
    men_down n enable {enb en vss}
    mkick_off p kickoff {vdd en kick}
    minj_en n injectoff {inject en vss}
    mpgate_off p mirroroff {vdd en pgate}
    mngate_off n mirroroff {ngate enb vss}
    mready_off n readyoff {ready_ramp enb vss}
    mready_n_up p readyinput {vdd ready_ramp ready_n}
    mready_n_down n readyinput {ready_n ready_ramp vss}
    mready_limit p readylimit {vdd pgate ready_up}
    mready_up p readyoutup {ready_up ready_n ready}
    mready_down n readyoutdown {ready ready_n vss}
    mready_cap n readycap {vss ready vss}
    mok_sink n flagsink {ok_bias ngate vss}
    mok_mirror p flagmirror {vdd ok_bias ok_bias}
    mok_source1 p flagmirror {vdd ok_bias source2}
    mok_source2 p flagmirror {source2 ok_bias source1}
    mok_source3 p flagmirror {source1 ok_bias ok_ramp}
    mok_reset n flagreset {ok_ramp ready_n vss}
    mok_cap n flagcap {vss ok_ramp vss}
    mok_n_up p flaginput {vdd ok_ramp unsettled}
    mok_n_down n flaginput {unsettled ok_ramp vss}
    mflag_up_en p flagup {vdd enb flag}
    mflag_up_low p flagup {flag supply_low flag_low}
    mflag_up_ready p flagup {flag_low ready_low flag_ready}
    mflag_up_ok p flagup {flag_ready unsettled vref_ok}
    mready_low_up p flaginput {vdd ready ready_low}
    mflag_down_ok n flagdown {vref_ok unsettled vss}
    mflag_down_en n flagdown {vref_ok enb vss}
    mflag_down_low n flagdown {vref_ok supply_low vss}
    mflag_down_ready n flagdown {vref_ok ready_low vss}
    mready_low_down n flaginput {ready_low ready vss}
} {
    dict set unit $name [concat $model [set $size] $nets]
}

# MR1 and MR2 interleaved unit by unit, each unit from node k to node k+1; M4 sits past the
# far dummy, beside the top of MR2
set resistors {dr}
for {set k 0} {$k < 5} {incr k} {
    foreach stack {1 2} top {vr1 vr2} {
        set nodes [list $top mr${stack}n1 mr${stack}n2 mr${stack}n3 mr${stack}n4 vss]
        dict set unit mr$stack$k [list n 1.2 10 [lindex $nodes $k] vcore [lindex $nodes $k+1]]
        lappend resistors mr$stack$k
    }
}
lappend resistors dr m4

# M3 (A) with M6 and M5 (B) with M7, bottom line first: each pair's centroid is its single unit's cell
set centroid {AAABAB ABAABA AA6BAB BAB7BA ABABBB BABABB}
set array [list [split DDDDDDDD ""]]
foreach line $centroid {lappend array [split D${line}D ""]}
lappend array [split DDDDDDDD ""]

# Rows beside the array, from the bottom, and the pMOS rows
set sinks {dn mb ms1 mb mb ms2 mb msd dn}
set mirror_n {{dn m2u m2l m2u m1 m2u m2l m2u dn} {dn m2u m2u m2u m2u dn mok_sink mready_cap}}
set startup_n {mlow_down mlow_hold mlow_sink mlow_sink mlow_sink mlow_extra mlow_clear}
# msv ends the start-up row so that vcore's track in the last channel clears the control row's nets
set startup_caps {mrc mok_cap msv}
set control_n {men_down mngate_off mready_off mready_n_down mready_down mready_low_down mok_reset mok_n_down
    mflag_down_ok mflag_down_en mflag_down_low mflag_down_ready mrn msi minj_en}
set startup_p {mlow_sense mlow_up mrp msu4 msu3 msu2 msu1}
set mirror_p {{dp mp4 mp2 mp6 mp1 mp4 dp} {dp mp4 mp1 mp7 mp2 mp4 dp}}
set control_p {men_up mkick_off mpgate_off mready_n_up mready_limit mready_up mok_mirror mok_source1 mok_source2 mok_source3 mok_n_up mflag_up_en
    mflag_up_low mflag_up_ready mflag_up_ok mready_low_up}

# Buses on metal3: west of the block for the rows beside the array, east of the array for its nets.
# supply_ok takes the innermost bus and so the shortest tracks, since its capacitance slows the sense
# in a short supply dip.
set west {supply_ok pgate ngate m2mid vr1 sense kick ready_ramp supply_low
    en ok_ramp vref_ok enb ready_n ready unsettled ok_bias ready_low}
set east {vcore a b s1 s2}

# Drawing
set gap 0.5
set pitch 0.5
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

# Vias stacked from a ring's metal1 up to metal3, or metal4, each level with its own pad
proc tie {x y top} {
    set layers [expr {$top eq "metal4" ? {metal2 metal3} : {metal2}}]
    foreach layer $layers {square $layer $x $y 0.6}
    foreach via {via1 via2 via3} size {0.26 0.28 0.32} layer {metal2 metal3 metal4} {
        square $via $x $y $size
        if {$layer eq $top} break
    }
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

# {net x y} of the strips and the gates of a row whose channels start at x0, base
proc terminals {names x0 base} {
    set strips {}
    set gates {}
    foreach name $names x [columns $names] {
        lassign [dict get $::unit $name] model w l left gate right
        set x [expr {$x0 + $x}]
        set pad [expr {$model eq "n" ? 0.16 : 0.205}]
        lappend strips [list $left [expr {$x - 0.145}] $base] [list $right [expr {$x + $l + 0.145}] $base]
        lappend gates [list $gate [expr {$x + $l / 2.0}] [expr {$base + $w + $pad + $::half}]]
    }
    return [list $strips $gates]
}

# Tracks packed from the left: {net {track x1 x2}}. A net with a bus reaches it, an exit the block's
# edge. Nets fed only from below take the lowest tracks and nets fed only from above the highest,
# so that leads from rows on different grids never pass each other.
proc tracks {below above exits} {
    set span {}
    set side {}
    foreach terms [list $below $above] weight {1 2} {
        foreach term $terms {
            lassign $term net x
            set low $x
            set high $x
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] low high
            } elseif {[dict exists $::bus $net]} {
                set low [dict get $::bus $net]
                set high $low
            }
            if {$net in $exits} {set high $::edge}
            dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            dict set side $net [expr {[dict exists $side $net] ? [dict get $side $net] | $weight : $weight}]
        }
    }
    set result {}
    set used 0
    foreach group {1 3 2} {
        set ends {}
        foreach {net edges} [lsort -stride 2 -real -index {1 0} $span] {
            if {[dict get $side $net] != $group} continue
            lassign $edges low high
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] > $low - 0.9} {incr track}
            if {$track == [llength $ends]} {lappend ends $high} else {lset ends $track $high}
            dict set result $net [list [expr {$used + $track}] [expr {$low - 0.3}] \
                [expr {$net in $exits ? $::edge : $high + 0.3}]]
        }
        incr used [llength $ends]
    }
    return $result
}

proc count {assignment} {
    set most 0
    foreach {net place} $assignment {set most [expr {max($most, [lindex $place 0] + 1)}]}
    return $most
}

proc wired {terms} {lsearch -all -inline -not -index 0 $terms $::supply}

# One channel: a metal2 track per net from the first at y0, metal1 down or up from each terminal.
# The supply goes on locali straight to the tap at ytap instead, which keeps it out of the tracks.
# A terminal marked m3 comes down on metal3 to a via2.
proc channel {terms assignment y0 ytap exits} {
    set leads {}
    foreach term $terms {
        lassign $term net x from kind
        if {$net eq $::supply} {
            rect locali [expr {$x - 0.085}] [expr {min($from, $ytap) - 0.1}] \
                [expr {$x + 0.085}] [expr {max($from, $ytap) + 0.1}]
            continue
        }
        set y [expr {$y0 + $::pitch * [lindex [dict get $assignment $net] 0]}]
        if {$kind eq "m3"} {
            rect metal3 [expr {$x - 0.2}] [expr {min($y, $from) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $from) + 0.2}]
            square via2 $x $y 0.28
            continue
        }
        set low [expr {min($y, $from)}]
        set high [expr {max($y, $from)}]
        rect metal1 [expr {$x - $::half}] [expr {$low - $::half}] [expr {$x + $::half}] [expr {$high + $::half}]
        square via1 $x $y 0.26
        foreach lead $leads {
            lassign $lead other xo lowo higho
            if {$other ne $net && abs($x - $xo) < 0.46 && $low < $higho + 0.46 && $lowo < $high + 0.46} {
                error "refcore: the leads of $net and $other meet at x $x"
            }
        }
        lappend leads [list $net $x $low $high]
    }
    foreach {net place} $assignment {
        lassign $place track x1 x2
        set y [expr {$y0 + $::pitch * $track}]
        rect metal2 $x1 [expr {$y - $::half}] $x2 [expr {$y + $::half}]
        if {[dict exists $::bus $net]} {
            square via2 [dict get $::bus $net] $y 0.28
            dict lappend ::reach $net $y
        }
        if {$net in $exits} {
            box [um [expr {$::edge - 0.5}]] [um [expr {$y - $::half}]] [um $::edge] [um [expr {$y + $::half}]]
            label $net e metal2
            port make
        }
    }
}

# Tap strip across a channel, tied to the ring at the ends that reach it
proc strip {x1 x2 y} {
    rect $::diff $x1 $y $x2 [expr {$y + 0.6}]
    rect locali $x1 $y $x2 [expr {$y + 0.6}]
    rect $::contact [expr {max($x1 + 0.3, -1.2)}] [expr {$y + 0.215}] \
        [expr {min($x2 - 0.3, $::right - 1.2)}] [expr {$y + 0.385}]
}

# Rows side by side on one base, over one channel that takes their strips and the gates of the
# rows below. floor is the top of what lies under the channel and tap the extent of its tap strip,
# or {} where a ring's side is the tap. Returns the base, then each row's top and gates.
# With no rows it draws a region's last channel and returns where the ring begins.
proc level {pieces below floor tap {exits {}} {least 0}} {
    set strips {}
    foreach {x names} $pieces {lappend strips {*}[lindex [terminals $names $x 0] 0]}
    set assignment [tracks [wired $below] [wired $strips] $exits]
    set count [expr {max([count $assignment], $least)}]
    set y0 [expr {$floor + ([llength $below] ? 0.8 : 0.7)}]
    set last [expr {$y0 + ($count - 1) * $::pitch}]
    if {![llength $pieces]} {
        set ceiling [expr {max($last + 0.7, $floor + 1.2)}]
        channel $below $assignment $y0 $ceiling $exits
        return $ceiling
    }
    set base [expr {max($last + 0.5, $floor + ([llength $tap] ? 1.7 : 0.9))}]
    set result [list $base]
    set strips {}
    foreach {x0 names} $pieces {
        set top $base
        foreach name $names x [columns $names] {
            lassign [dict get $::unit $name] model w l
            set x [expr {$x0 + $x}]
            # the generator takes the cell's corner, which lies this far from the channel's
            lassign [expr {$model eq "n" ? {0.29 0.13} : {0.47 0.31}}] dx dy
            box [um [expr {$x - $dx}]] [um [expr {$base - $dy}]] [um [expr {$x - $dx}]] [um [expr {$base - $dy}]]
            magic::gencell sky130::sky130_fd_pr__[dict get $::generator $model] x[incr ::serial] \
                w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
            set top [expr {max($top, $base + $w)}]
        }
        lassign [terminals $names $x0 $base] s g
        lappend strips {*}$s
        lappend result $top $g
    }
    if {[llength $tap]} {
        strip {*}$tap [expr {$base - 1.05}]
        set ytap [expr {$base - 0.75}]
    } else {
        set ytap [expr {$floor - 0.1}]
    }
    channel [concat $below $strips] $assignment $y0 $ytap $exits
    return $result
}

# Places across: the rows beside the array from x 0, the array east of them, the east buses past it
set beside [tcl::mathfunc::max {*}[lmap names [list $sinks {*}$mirror_n] {width $names}]]
set xarray [expr {$beside + 0.58 + 1.5}]
set xeast [expr {max($xarray + [width [lindex $array 0]], [width $resistors]) + 1.5}]
set bus {}
foreach net $west {dict set bus $net [expr {-2.0 - 0.8 * [dict size $bus]}]}
foreach net $east k [lsearch -all $east *] {dict set bus $net [expr {$xeast + 0.8 * $k}]}
set right [expr {$xeast + 0.8 * [llength $east] + 0.5}]
set edge [expr {$right + 0.4}]
set westend [expr {$beside + 0.79}]
set eastbegin [expr {$xarray - 0.79}]
set reach {}
set serial 0

# nMOS in one p-tap ring: the resistor row, then the sinks and the mirror rows beside the array,
# then the start-up row with its capacitors at the east end and the control row over its west part
set supply vss
set diff psd
set contact psc
lassign [level [list 0 $resistors] {} 0.9 {}] base top gates
lassign [level [list 0 $sinks $xarray [lindex $array 0]] $gates $top [list -2.4 $right] ibias] \
    base west_top west_gates east_top east_gates
foreach names $mirror_n {
    lassign [level [list 0 $names] $west_gates $west_top [list -2.4 $westend]] base west_top west_gates
}
set xcaps [expr {$beside - [width $startup_caps]}]
if {max([width $startup_n], [width $control_n]) + 2.0 > $xcaps} {
    error "refcore: the start-up rows run into their capacitors"
}
lassign [level [list 0 $startup_n $xcaps $startup_caps] $west_gates $west_top [list -2.4 $westend]] \
    base west_top west_gates caps_top caps_gates
set ykick $base
lassign [level [list 0 $control_n] $west_gates $west_top [list -2.4 [expr {[width $control_n] + 0.79}]]] \
    base west_top west_gates

# Kick capacitor over the flag's gate capacitor, since the two do not fit side by side: bottom plate
# up on metal3 to the kick track above, top plate up on metal4 to the n-tap ring (vdd)
set xkick [expr {$xcaps + [lindex [columns $startup_caps] [lsearch $startup_caps mok_cap]]}]
box [um $xkick] [um $ykick] [um $xkick] [um $ykick]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ck w [lindex $kick 0] l [lindex $kick 1]
set side [expr {[lindex $kick 1] + 0.4}]
set caps_top [expr {max($caps_top, $ykick + $side)}]
lappend caps_gates [list kick [expr {$xkick + $side + 1.2}] [expr {$ykick + $side - 0.2}] m3]

# The array: every channel inside it gets the same tracks, so that its rows keep one pitch
set least 0
foreach lower [lrange $array 0 end-1] upper [lrange $array 1 end] {
    set gates [wired [lindex [terminals $lower $xarray 0] 1]]
    set strips [wired [lindex [terminals $upper $xarray 0] 0]]
    set least [expr {max($least, [count [tracks $gates $strips {}]])}]
}
foreach names [lrange $array 1 end] {
    lassign [level [list $xarray $names] $east_gates $east_top [list $eastbegin $right] {} $least] \
        base east_top east_gates
}
set ceiling [level {} [concat $west_gates $caps_gates $east_gates] \
    [expr {max($west_top, $caps_top, $east_top)}] {} vcore]
tapring psd psc -2.4 0 $right [expr {$ceiling + 0.9}]

# pMOS in one n-well with its n-tap ring: the start-up row, the mirror, then the control row
set supply vdd
set diff nsd
set contact nsc
set well [expr {$ceiling + 0.9 + 1.5}]
lassign [level [list 0 $startup_p] {} [expr {$well + 1.3}] {}] base top gates
foreach names $mirror_p {
    lassign [level [list 0 $names] $gates $top [list -2.4 $right]] base top gates
}
lassign [level [list 0 $control_p] $gates $top [list -2.4 $right] {ready vref_ok}] base top gates
set ceiling [level {} $gates $top {} en]
tapring nsd nsc -2.4 [expr {$well + 0.4}] $right [expr {$ceiling + 0.9}]
rect nwell -2.8 $well $edge [expr {$ceiling + 1.3}]

set xtie [expr {$xkick + $side / 2.0}]
set ytie [expr {$well + 0.4 + 0.635}]
rect metal4 [expr {$xtie - 0.4}] [expr {$ykick + $side - 1.0}] [expr {$xtie + 0.4}] [expr {$ytie + 0.4}]
tie $xtie $ytie metal4

# Buses
foreach {net x} $bus {
    set ys [dict get $reach $net]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# vss along the bottom and vdd along the top, on metal3 over the rings' sides
proc strap {net y1 y2 yvia} {
    rect metal3 -2.4 $y1 $::right $y2
    for {set x -1.5} {$x < $::right - 1.0} {set x [expr {$x + 10.0}]} {tie $x $yvia metal3}
    box [um -2.4] [um $y1] [um $::right] [um $y2]
    label $net c metal3
    port make
}
set height [expr {$ceiling + 1.3}]
strap vss 0 0.9 0.635
strap vdd $ceiling $height [expr {$ceiling + 0.265}]

set left [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 0.3}]
puts [format "refcore: %d devices, %.1f um by %.1f um" [expr {$serial + 1}] [expr {$edge - $left}] $height]
gds write $out/refcore.gds
quit -noprompt
