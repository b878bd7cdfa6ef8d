# amitrimref layout: the drawn core, buffer and ladder placed side by side and wired, drawn headless
# by Magic from the project's root (make layout)

set out build/layout
drc off

# The blocks' GDS is copied through as read, so that the macro holds the very cells that passed alone
gds readonly true
set blocks {refcore buffer ladder}
foreach block $blocks {gds read $out/$block.gds}

# Nets between the blocks and the pins that each joins. A gap's trunks are taken in this order
# from the buffer outwards; in a channel the shielded nets lie furthest from the blocks.
# The buffer has its en pin just above inp, so en takes the trunk nearest the buffer and crosses
# vcore's short entry once, rather than running beside vcore across the gap.
set nets {
    en      {refcore.en buffer.en ladder.en}
    vcore   {refcore.vcore buffer.inp}
    ready   {refcore.ready buffer.ready}
    vref    {buffer.out ladder.top}
    fb      {buffer.inn ladder.fb}
    ibias   {refcore.ibias buffer.ibias ladder.ibias}
    vref_ok {refcore.vref_ok}
}
set shielded {vcore fb}

# Macro pins, inputs at the east edge and outputs at the bottom
set inputs {t0 t1 t2 t3 t4 en}
set outputs {vref vref_ok}

# Sizes
set ring 3.0
set apart 1.8
set clear 3.0
set pitch 1.0
set strap 2.0
set reach 1.5

proc um {value} {format %.3fum [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Vias from one metal to another at x y, each cut with its pads, over a square of at least size
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 {0.26 0.4 0.4} via2 {0.28 0.4 0.5} via3 {0.32 0.5 0.5} via4 {1.18 1.4 1.6}}
proc stack {from to x y {size 0}} {
    set low [lsearch $::metals $from]
    set high [lsearch $::metals $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $::cuts via[expr {$level + 1}]] cut below above
        square [lindex $::metals $level] $x $y [expr {max($below, $size)}]
        square [lindex $::metals $level+1] $x $y [expr {max($above, $size)}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex [dict get $::cuts via[expr {$level + 1}]] 0]
        square via[expr {$level + 1}] $x $y [expr {max($cut, $size - 0.4)}]
    }
}

proc label_box {net layer x1 y1 x2 y2 {port ""}} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    if {$port ne ""} {
        port make
        lassign $port class use
        port class $class
        port use $use
    }
}

# Each block's outline and pins {layer x1 y1 x2 y2}, read from the cell itself
box 0 0 1um 1um
set scale [lindex [box values] 2]
proc microns {values} {lmap value $values {expr {double($value) / $::scale}}}

set outline {}
set pins {}
set ports {
    refcore {vdd vss vcore ibias ready en vref_ok}
    buffer {vdd vss inp inn out ibias ready en}
    ladder {vdd vss top fb t0 t1 t2 t3 t4 ibias en}
}
foreach block $blocks {
    load $block
    select top cell
    dict set outline $block [microns [box values]]
    foreach name [dict get $ports $block] {
        set layer ""
        findlabel $name
        select area
        foreach found [lindex [what -list] 1] {
            lassign $found text type cell
            if {$text eq $name && $cell eq ""} {set layer $type}
        }
        select clear
        if {$layer eq ""} {error "$block has no label $name"}
        dict set pins $block.$name [list $layer {*}[microns [box values]]]
    }
}

# Placement: bottoms level, each block at x with its flips {x flipx flipy}
proc frame {block} {
    lassign [dict get $::outline $block] left bottom right top
    lassign [dict get $::place $block] x
    list $x $::base [expr {$x + $right - $left}] [expr {$::base + $top - $bottom}]
}

proc placed {block x y} {
    lassign [dict get $::outline $block] left bottom right top
    lassign [dict get $::place $block] px flipx flipy
    list [expr {$flipx ? $px + $right - $x : $px + $x - $left}] [expr {$flipy ? $::base + $top - $y : $::base + $y - $bottom}]
}

# A pin in the macro: {layer x1 y1 x2 y2 edge}, where edge is the side of its block nearest its middle
proc where {pin} {
    set block [lindex [split $pin .] 0]
    lassign [dict get $::pins $pin] layer x1 y1 x2 y2
    lassign [placed $block $x1 $y1] a b
    lassign [placed $block $x2 $y2] c d
    lassign [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]] x1 y1 x2 y2
    lassign [frame $block] left bottom right top
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set sides [list west [expr {$x - $left}] south [expr {$y - $bottom}] east [expr {$right - $x}] north [expr {$top - $y}]]
    list $layer $x1 $y1 $x2 $y2 [lindex [lsort -stride 2 -index 1 -real $sides] 0]
}

proc middle {pin} {
    lassign [where $pin] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# The core is flipped so that vcore leaves it on the sides nearest the buffer's input
set base 0
dict set place refcore {0 0 0}
dict set place buffer {0 0 0}
dict set place ladder {0 0 0}
lassign [middle refcore.vcore] x y
lassign [frame refcore] left bottom right top
lassign [middle buffer.inp] - target
dict set place refcore [list 0 [expr {$x - $left < $right - $x}] [expr {abs($top + $bottom - $y - $target) < abs($y - $target)}]]

# Each pin's place in the floorplan: a channel below or above the blocks, a gap between two, or the
# strip east of the ladder
proc route {pin} {
    set block [lindex [split $pin .] 0]
    set edge [lindex [where $pin] 5]
    switch -- $block/$edge {
        refcore/south - buffer/south - ladder/south {return bottom}
        refcore/north - buffer/north - ladder/north {return top}
        refcore/east - buffer/west {return left}
        buffer/east - ladder/west {return right}
        ladder/east {return east}
    }
    error "$pin lies on the $edge side of $block, which the top does not reach"
}

# Tracks: in each gap from the buffer outwards, in each channel and east of the ladder from the
# blocks outwards
proc slots {net} {expr {$net in $::shielded ? [list shield $net shield] : [list $net]}}
set tracks {bottom {} top {} left {} right {} east {}}
set uses {}
foreach {net members} $nets {
    set places [lsort -unique [lmap pin $members {route $pin}]]
    set gaps [lmap spot $places {expr {$spot in {left right east} ? $spot : [continue]}}]
    set channels [lmap spot $places {expr {$spot in {bottom top} ? $spot : [continue]}}]
    if {[llength $channels] > 1} {error "$net has pins above and below the blocks"}
    # a net in two gaps is joined below the blocks
    if {$channels eq "" && [llength $gaps] > 1} {set channels bottom}
    dict set uses $net [list $channels $gaps]
    foreach gap $gaps {dict lappend tracks $gap {*}[slots $net]}
}
foreach channel {bottom top} {
    foreach pass {0 1} {
        foreach {net members} $nets {
            if {[lindex [dict get $uses $net] 0] eq $channel && ($net in $shielded) == $pass} {
                dict lappend tracks $channel {*}[slots $net]
            }
        }
    }
}
proc count {place} {llength [dict get $::tracks $place]}

# Floorplan from the left: rings, core, gap, buffer, gap, ladder, east tracks, rings
set inner [expr {2 * $ring + $apart}]
set x [expr {$inner + $clear}]
dict set place refcore [lreplace [dict get $place refcore] 0 0 $x]
set straps [list [expr {[lindex [frame refcore] 2] + $clear}]]
set x [expr {[lindex $straps 0] + $strap + $clear + ([count left] - 1) * $pitch + $clear}]
dict set place buffer [list $x 0 0]
set x [expr {[lindex [frame buffer] 2] + $clear + ([count right] - 1) * $pitch + $clear}]
lappend straps $x
dict set place ladder [list [expr {$x + $strap + $clear}] 0 0]
set x [expr {[lindex [frame ladder] 2] + $clear}]
if {[count east]} {set x [expr {$x + ([count east] - 1) * $pitch + $clear}]}
set width [expr {ceil(10 * ($x + $inner)) / 10.0}]

proc track {place index} {
    set at [expr {$index * $::pitch}]
    switch $place {
        left {expr {[lindex [frame buffer] 0] - $::clear - $at}}
        right {expr {[lindex [frame buffer] 2] + $::clear + $at}}
        east {expr {[lindex [frame ladder] 2] + $::clear + $at}}
        bottom {expr {$::base - $::clear - $at}}
        top {expr {$::tall + $::clear + $at}}
    }
}

set base [expr {$inner + $clear + max([count bottom] - 1, 0) * $pitch + $clear}]
set tall [tcl::mathfunc::max {*}[lmap block $blocks {lindex [frame $block] 3}]]
set height [expr {ceil(10 * ($tall + $clear + max([count top] - 1, 0) * $pitch + $clear + $inner)) / 10.0}]

load amitrimref
foreach block $blocks {
    lassign [frame $block] x y
    lassign [dict get $place $block] - flipx flipy
    box [um $x] [um $y] [um $x] [um $y]
    getcell $block
    identify x$block
    if {$flipx} {sideways}
    if {$flipy} {upsidedown}
    select clear
}

# Supply rings, vdd outside, with a vss strap in each gap. vdd gets no strap between the blocks,
# since vcore or fb crosses each gap.
foreach net {vdd vss} inset [list 0 [expr {$ring + $apart}]] {
    set x1 $inset
    set y1 $inset
    set x2 [expr {$width - $inset}]
    set y2 [expr {$height - $inset}]
    rect metal5 $x1 $y1 $x2 [expr {$y1 + $ring}]
    rect metal5 $x1 [expr {$y2 - $ring}] $x2 $y2
    rect metal4 $x1 $y1 [expr {$x1 + $ring}] $y2
    rect metal4 [expr {$x2 - $ring}] $y1 $x2 $y2
    foreach x [list $x1 [expr {$x2 - $ring}]] {
        foreach y [list $y1 [expr {$y2 - $ring}]] {
            rect via4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $ring - 0.2}] [expr {$y + $ring - 0.2}]
        }
    }
    dict set rails $net [list [expr {$y1 + $ring / 2.0}] [expr {$y2 - $ring / 2.0}]]
}
lassign [dict get $rails vss] low high
foreach x $straps {
    rect metal4 $x [expr {$ring + $apart}] [expr {$x + $strap}] [expr {$height - $ring - $apart}]
    foreach y [list $low $high] {
        rect via4 [expr {$x + 0.2}] [expr {$y - $ring / 2.0 + 0.2}] [expr {$x + $strap - 0.2}] [expr {$y + $ring / 2.0 - 0.2}]
    }
}

# The vss pin is the first strap run out to the bottom edge, the vdd pin the top of its ring
set x [lindex $straps 0]
rect metal4 $x 0 [expr {$x + $strap}] $low
label_box vss metal4 $x 0 [expr {$x + $strap}] $ring {inout ground}
label_box vdd metal5 0 [expr {$height - $ring}] $width $height {inout power}

# Each block's supplies out to the rails, with vias to metal3 just outside the block. A long strap on
# metal3 gets one plate down to its rail, because a narrower stub that ends near an edge of the block's
# own metal3 makes a notch that met3.3c flags.
foreach block $blocks {
    foreach net {vdd vss} {
        lassign [where $block.$net] layer x1 y1 x2 y2 edge
        if {$edge ni {south north}} {error "$block has its $net pin on the $edge side"}
        set span [expr {$x2 - $x1}]
        set count [expr {max(1, int($span / 20.0))}]
        set size [expr {min($layer eq "metal3" ? 2.0 : 1.0, $span)}]
        set sign [expr {$edge eq "south" ? -1 : 1}]
        set rail [lindex [dict get $rails $net] [expr {$edge eq "north"}]]
        set from [expr {($y1 + $y2) / 2.0}]
        set exit [expr {[lindex [frame $block] [expr {$edge eq "south" ? 1 : 3}]] + $sign * $reach}]
        set signals {}
        foreach pin [concat {*}[dict values $nets]] {
            if {[string match $block.* $pin] && [lindex [where $pin] 5] eq $edge} {lappend signals $pin}
        }
        if {$layer eq "metal3" && $span > 4 && $signals eq ""} {
            rect metal3 $x1 $from $x2 $rail
        }
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$x1 + ($k + 0.5) * $span / $count}]
            set near 0
            foreach pin $signals {
                if {abs([lindex [middle $pin] 0] - $x) < $size / 2.0 + 1.0} {set near 1}
            }
            if {$near} continue
            set start $from
            if {$layer ne "metal3"} {
                vwire $layer $x $from $exit $size
                stack $layer metal3 $x $exit $size
                set start $exit
            }
            vwire metal3 $x $start $rail $size
            stack metal3 metal5 $x $rail $size
        }
    }
}

# A pin out of its block on its own layer and by vias to metal3, for a channel
proc down {pin y} {
    lassign [where $pin] layer x1 y1 x2 y2 edge
    set x [expr {($x1 + $x2) / 2.0}]
    set from [expr {($y1 + $y2) / 2.0}]
    set block [lindex [split $pin .] 0]
    set exit [expr {$edge eq "south" ? [lindex [frame $block] 1] - $::reach : [lindex [frame $block] 3] + $::reach}]
    if {$layer ne "metal3"} {
        vwire $layer $x $from $exit
        stack $layer metal3 $x $exit
        set from $exit
    }
    vwire metal3 $x $from $y
    stack metal3 metal2 $x $y
    return $x
}

# A pin out of its block sideways to a trunk at x, on metal2 or metal4: {y wire side size}
proc entry {pin} {
    lassign [where $pin] layer x1 y1 x2 y2 edge
    set block [lindex [split $pin .] 0]
    set wire [expr {$layer in {metal2 metal4} ? $layer : "metal2"}]
    list [expr {($y1 + $y2) / 2.0}] $wire [lindex [frame $block] [expr {$edge eq "west" ? 0 : 2}]] \
        [expr {min(0.4, max(0.3, $y2 - $y1))}]
}

proc across {pin x} {
    lassign [where $pin] layer x1 y1 x2 y2 edge
    lassign [entry $pin] y wire side size
    set from [expr {$edge eq "west" ? $x1 + 0.2 : $x2 - 0.2}]
    if {$layer ne $wire} {
        set exit [expr {$edge eq "west" ? $side - $::reach : $side + $::reach}]
        hwire $layer $from $exit $y $size
        stack $layer $wire $exit $y
        set from $exit
    }
    hwire $wire $from $x $y $size
    stack $wire metal3 $x $y
}

# vss down a shield on metal3 to the nearer rail
proc tie {x y place} {
    set rail [lindex [dict get $::rails vss] [expr {$place eq "top"}]]
    vwire metal3 $x $y $rail
    stack metal3 metal5 $x $rail
}

# Every entry {net wire y x1 x2}, so that a shield beside an entry keeps clear of its neighbours
set taken {}
foreach {net members} $nets {
    foreach pin $members {
        set gap [route $pin]
        if {$gap in {bottom top}} continue
        lassign [entry $pin] y wire side
        lappend taken [list $net $wire $y $side [track $gap [lsearch [dict get $tracks $gap] $net]]]
    }
}

proc neighbour {net wire y x1 x2} {
    foreach other $::taken {
        lassign $other name layer at a b
        if {$name ne $net && $layer eq $wire && abs($at - $y) < 0.8 &&
            max($x1, $x2) > min($a, $b) && min($x1, $x2) < max($a, $b)} {return $at}
    }
    return ""
}

# Inter-block nets: a bus in a channel, a trunk in each gap and the pins' stubs and entries
foreach {net members} $nets {
    lassign [dict get $uses $net] channel gaps
    set shield [expr {$net in $shielded}]
    set spread {}
    set bus ""
    if {$channel ne ""} {set bus [track $channel [lsearch [dict get $tracks $channel] $net]]}
    foreach pin $members {
        if {[route $pin] eq $channel} {lappend spread [down $pin $bus]}
    }
    foreach gap $gaps {
        set x [track $gap [lsearch [dict get $tracks $gap] $net]]
        lappend spread $x
        set reached [expr {$bus eq "" ? {} : $bus}]
        set entries {}
        foreach pin $members {
            if {[route $pin] ne $gap} continue
            across $pin $x
            lassign [entry $pin] y wire side
            lappend reached $y
            lappend entries [list $wire $side $y $x]
        }
        set low [tcl::mathfunc::min {*}$reached]
        set high [tcl::mathfunc::max {*}$reached]
        # as wide as the via pads, so that two entries close together leave no notch between pads (m3.2)
        vwire metal3 $x $low $high 0.5
        if {$bus ne ""} {stack metal2 metal3 $x $bus}
        if {$net in $outputs} {
            rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $low
            label_box $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0 {output signal}
        } elseif {$gap eq [lindex $gaps 0] && $net ni $inputs} {
            label_box $net metal3 [expr {$x - 0.2}] [expr {$high - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
        }
        if {!$shield} continue

        # Shields: a vss line either side of the trunk, from beyond its far end to the rail
        set toward [expr {$channel eq "top" ? "top" : "bottom"}]
        set far [expr {$toward eq "top" ? $low - $pitch : $high + $pitch}]
        foreach dx [list -$pitch $pitch] {tie [expr {$x + $dx}] $far $toward}
        foreach entry $entries {
            lassign $entry wire side y xt
            set near [expr {$side < $xt ? $xt - $pitch : $xt + $pitch}]
            set start [expr {$side < $xt ? $side + 0.5 : $side - 0.5}]
            foreach dy [list -$pitch $pitch] {
                set line [expr {$y + $dy}]

                # A line that would crowd a neighbouring entry moves midway between the two. The
                # drawing stops if that leaves under 0.3 um (met4.2) beside the line's via pads.
                set other [neighbour $net $wire $line $start $near]
                if {$other ne ""} {
                    if {abs($other - $y) < 0.4 + 2 * 0.3 + 0.5} {
                        error "no room for a shield of $net between entries at $y and $other"
                    }
                    set line [expr {($y + $other) / 2.0}]
                }
                hwire $wire $start $near $line
                stack $wire metal3 $near $line
            }
        }
    }

    # The bus, with a vss line either side where shielded
    if {$bus eq ""} continue
    set left [tcl::mathfunc::min {*}$spread]
    set right [tcl::mathfunc::max {*}$spread]
    hwire metal2 $left $right $bus
    if {!$shield} continue
    foreach dy [list -$pitch $pitch] {
        set y [expr {$bus + $dy}]
        hwire metal2 [expr {$left - $pitch}] [expr {$right + $pitch}] $y
        foreach gap $gaps {
            set x [track $gap [lsearch [dict get $tracks $gap] $net]]
            foreach dx [list -$pitch $pitch] {stack metal2 metal3 [expr {$x + $dx}] $y}
        }
    }
}

# Code pins and en straight out to the east edge
foreach name $inputs {
    lassign [where ladder.$name] layer x1 y1 x2 y2 edge
    if {$edge ne "east"} {error "ladder has $name on its $edge side"}
    set y [expr {($y1 + $y2) / 2.0}]
    rect $layer [expr {$x2 - 0.2}] $y1 $width $y2
    label_box $name $layer [expr {$width - 1.0}] $y1 $width $y2 {input signal}
}

lassign [dict get $place refcore] - flipx flipy
puts [format "amitrimref: %.1f um by %.1f um, core flipped %s" $width $height \
    [lindex {none sideways upside-down both} [expr {$flipx + 2 * $flipy}]]]
gds write $out/amitrimref.gds
lef write $out/amitrimref.lef -hide
quit -noprompt
