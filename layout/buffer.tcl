# buffer layout, drawn headless by Magic from the project's root (make layout)

set out build/layout
file mkdir $out
drc off
load buffer

# Units: generator, W, L, then the nets of the left strip, the gate and the right strip.
# Names follow the sheet's instances, and a matched group keeps one orientation. Each side of
# the input pair is two units, so that the pair can be a common centroid.
set unit {
    dummy_mirror  {pfet_01v8 4 10 vdd vdd vdd}
    bias          {pfet_01v8 4 10 ibias ibias vdd}
    source_stack  {pfet_01v8 4 10 bias_n ibias vdd}
    source_gate   {pfet_01v8 4 10 gate_p ibias vdd}
    dummy_load    {pfet_01v8_lvt 8 10 vdd vdd vdd}
    load_diode    {pfet_01v8_lvt 8 10 load load vdd}
    load_out      {pfet_01v8_lvt 8 10 gate_p load vdd}
    rise_diode    {pfet_01v8_lvt 8 10 rise rise vdd}
    rise_out      {pfet_01v8_lvt 8 10 gate_p rise vdd}
    hold          {pfet_01v8_lvt 0.42 8 gate_p ready vdd}
    nor_p_en      {pfet_01v8 0.42 1 vdd en nor_stack}
    nor_p_ready   {pfet_01v8 0.42 1 nor_stack ready pull}
    ready_inv_p   {pfet_01v8 0.42 1 vdd ready ready_n}
    wait_set      {pfet_01v8 0.42 1 vdd ready bias_wait}
    release_p     {pfet_01v8 0.42 1 vdd bias_wait release}
    hold_gate_p   {pfet_01v8 0.42 1 vdd release gate_p}
    hold_bias_p   {pfet_01v8 0.42 4 vdd release bias_p}
    dummy_ploop   {pfet_01v8_lvt 4 2.5 vdd vdd vdd}
    pdiode_high   {pfet_01v8_lvt 4 2.5 stack_p stack_p vdd}
    pdiode_low    {pfet_01v8_lvt 4 2.5 bias_p bias_p stack_p}
    float_p       {pfet_01v8_lvt 4 2.5 gate_n bias_p gate_p}
    out_p         {pfet_01v8_lvt 4 2.5 out gate_p vdd}
    dummy_n       {nfet_01v8 4 6 vss vss vss}
    ndiode_low    {nfet_01v8 4 6 nref nref vss}
    ndiode_high   {nfet_01v8 4 6 bias_n bias_n nref}
    float_n       {nfet_01v8 4 6 gate_p bias_n gate_n}
    out_n         {nfet_01v8 4 6 out gate_n vss}
    tail          {nfet_01v8 4 6 tail nref vss}
    sink_stack    {nfet_01v8 4 6 bias_p nref vss}
    sink_gate     {nfet_01v8 4 6 gate_n nref vss}
    fall_diode    {nfet_01v8 4 6 fall fall vss}
    fall_rise     {nfet_01v8 4 6 rise bias_n fall}
    fall_gate     {nfet_01v8 4 6 gate_p bias_n fall}
    dummy_pair    {nfet_01v8_lvt 2 5 vss vss vss}
    pair_n        {nfet_01v8_lvt 2 5 drain_n inn tail}
    pair_p        {nfet_01v8_lvt 2 5 drain_p inp tail}
    dummy_cascode {nfet_01v8_lvt 6 3 vss vss vss}
    casc_n        {nfet_01v8_lvt 6 3 drain_n load load}
    casc_p        {nfet_01v8_lvt 6 3 drain_p load gate_p}
    nor_n_en      {nfet_01v8 0.42 1 vss en pull}
    nor_n_ready   {nfet_01v8 0.42 1 pull ready vss}
    ready_inv_n   {nfet_01v8 0.42 1 ready_n ready vss}
    release_n     {nfet_01v8 0.42 1 release bias_wait vss}
    wait_clear    {nfet_01v8 0.42 6 bias_wait nref vss}
    hold_nref     {nfet_01v8 0.42 4 vss ready_n nref}
    hold_gate_n   {nfet_01v8 0.42 4 vss ready_n gate_n}
    pull          {nfet_01v8 0.42 4 vss pull out}
}

# MIM capacitors: side, top plate, bottom plate. The column east of the buses holds them from the
# vss strap up in this order, and track hangs from the vdd strap over the pMOS rows.
set capacitors {
    rise   {15.6 rise vss}
    cc_n0  {26 gate_n out}
    cc_n1  {26 gate_n out}
    cc_p   {14 gate_p out}
    fall   {22 fall vdd}
    track  {15.6 gate_p vdd}
}

# Rows from the bottom, in groups whose rows share one channel height. The nMOS of the output
# hold and of the power-down NOR open the pair's row from the west, so that their control lines
# stop short of the pair's gate tracks. The hold's pMOS open the loop's row from the west.
set ngroups {
    {{dummy_n tail sink_stack sink_gate sink_stack tail fall_diode fall_rise fall_gate fall_diode dummy_n}}
    {{dummy_n ndiode_low ndiode_high out_n out_n float_n out_n out_n out_n ndiode_high ndiode_low dummy_n}}
    {{ready_inv_n release_n wait_clear hold_nref hold_gate_n nor_n_en nor_n_ready dummy_pair pair_n pair_p pair_p pair_n dummy_pair dummy_cascode casc_n casc_p dummy_cascode pull}}
}
set pgroups {
    {{ready_inv_p wait_set release_p hold_gate_p hold_bias_p dummy_ploop pdiode_high pdiode_low out_p out_p float_p out_p out_p out_p pdiode_low pdiode_high dummy_ploop}}
    {{dummy_load load_diode load_out rise_out rise_diode dummy_load hold nor_p_en nor_p_ready}}
    {{dummy_mirror bias source_stack source_gate source_stack bias dummy_mirror}
     {dummy_mirror bias bias dummy_mirror}}
}

# Buses east of the rows, from the rows outwards; every other net that needs one runs west.
# The ports on the west edge get the outermost buses there.
set eastward {gate_n gate_p rise fall inn out}
set westward {ibias ready en inp}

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

proc pin {net layer x y} {
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    port make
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
        set pad [expr {[string index $model 0] eq "n" ? 0.16 : 0.205}]
        lappend strips [list $left [expr {$x - 0.145}] $y] [list $right [expr {$x + $l + 0.145}] $y]
        lappend gates [list $gate [expr {$x + $l / 2.0}] [expr {$y + $w + $pad + $::half}]]
    }
    return [list $strips $gates]
}

# Tracks packed from the left: {net {track x1 x2}}, where a net with a bus runs to it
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
            set high $low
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
        foreach name $names x [columns $names] {
            lassign [dict get $::unit $name] model w l
            # the generator takes the cell's corner, which lies this far from the channel's
            lassign [expr {[string index $model 0] eq "n" ? {0.29 0.13} : {0.47 0.31}}] dx dy
            box [um [expr {$x - $dx}]] [um [expr {$base - $dy}]] [um [expr {$x - $dx}]] [um [expr {$base - $dy}]]
            magic::gencell sky130::sky130_fd_pr__$model x[incr ::serial] w $w l $l nf 1 m 1 \
                guard 0 topc 1 botc 0 full_metal 1
        }
        lassign [terminals $names $base] strips gates
        channel $strips $below [expr {$base - 0.7}] -$::pitch
        channel $gates $above [expr {$base + $tall + 0.9}] $::pitch
        set y [expr {$base + $tall + 0.9 + $over * $::pitch + 1.2}]
    }
    return $y
}

# Buses: every net that more than one channel uses, the supplies and the ports
set seen {}
foreach names [concat {*}$ngroups {*}$pgroups] {
    foreach side [terminals $names 0] {
        foreach net [lsort -unique [lmap term $side {lindex $term 0}]] {dict incr seen $net}
    }
}
set inner [lmap net [lsort [dict keys $seen]] {
    if {[dict get $seen $net] < 2 || $net in [concat $eastward $westward vss vdd]} continue
    set net
}]
set right [expr {[tcl::mathfunc::max {*}[lmap names [concat {*}$ngroups {*}$pgroups] {width $names}]] + 2.4}]
set bus {}
foreach net [concat $inner vss vdd $westward] {dict set bus $net [expr {-3.6 - [dict size $bus]}]}
foreach net $eastward {dict set bus $net [expr {$right + 1.2 + [lsearch $eastward $net]}]}
set reach {}
set serial 0

# nMOS in one p-tap ring, tied to vss where the vss tracks cross it
set taps [dict create vss -1.765]
set strip 0
set top 1.5
foreach group $ngroups {set top [rows $group $top psd psc]}
set top [expr {$top - 0.4}]
tapring psd psc -2.4 0 $right [expr {$top + 0.9}]

# pMOS in one n-well with its n-tap ring, tied to vdd
set well [expr {$top + 2.4}]
set taps [dict create vdd -1.765]
set strip 0
set top [expr {$well + 1.9}]
foreach group $pgroups {set top [rows $group $top nsd nsc]}
set top [expr {$top - 0.4}]
tapring nsd nsc -2.4 [expr {$well + 0.4}] $right [expr {$top + 0.9}]
rect nwell -2.8 $well [expr {$right + 0.4}] [expr {$top + 1.3}]

# A capacitor with its cell's corner at x y; returns the height of its middle
proc capacitor {name x y} {
    lassign [dict get $::capacitors $name] side
    dict set ::place $name [list $x $y [expr {$x + $side + 1.86}] [expr {$y + $side + 0.4}]]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c$name w $side l $side
    incr ::serial
    expr {$y + ($side + 0.4) / 2.0}
}

proc edge {name side} {
    lindex [dict get $::place $name] [lsearch {west south east north} $side]
}

# Column from the vss strap up. Each top plate reaches its bus on metal4 at its middle, and bottom
# plates of one net are joined on metal3. Plates of two nets keep 1.2 um apart (capm.2b).
set bottom -1.5
set column [expr {$right + 2.2 + [llength $eastward]}]
set above {rise 2.0 cc_p 1.5}
set place {}
set y $bottom
foreach name {rise cc_n0 cc_n1 cc_p fall} {
    set middle [capacitor $name $column $y]
    set plate [lindex [dict get $capacitors $name] 1]
    rect metal4 [expr {[dict get $bus $plate] - 0.2}] [expr {$middle - 0.2}] [expr {$column + 1.0}] [expr {$middle + 0.2}]
    square via3 [dict get $bus $plate] $middle 0.32
    dict lappend reach $plate $middle
    set y [expr {[edge $name north] + ([dict exists $above $name] ? [dict get $above $name] : 1.0)}]
}
set east [edge cc_n0 east]
set joint [expr {[dict get $bus out] - 0.2}]
rect metal3 $joint [edge cc_n0 south] $east [edge cc_n1 north]
rect metal3 $joint [edge cc_n0 south] [edge cc_p east] [edge cc_p north]
dict lappend reach out [edge cc_n0 south] [edge cc_p north]

# track over the pMOS rows, flipped so that its top plate faces the gate_p bus
set side [lindex [dict get $capacitors track] 0]
set ceiling [expr {max([edge fall north], $top + 2.3 + $side + 0.4)}]
set middle [capacitor track [expr {$right - $side - 1.86}] [expr {$ceiling - $side - 0.4}]]
select cell ctrack
sideways
select clear
rect metal4 [expr {$right - 3.0}] [expr {$middle - 0.2}] [expr {[dict get $bus gate_p] + 0.2}] [expr {$middle + 0.2}]
square via3 [dict get $bus gate_p] $middle 0.32
dict lappend reach gate_p $middle
if {[edge fall north] < $ceiling} {rect metal3 $column [edge fall north] [edge fall east] $ceiling}

# inn out to the east edge above rise
set inn [expr {[edge rise north] + 1.0}]
rect metal4 [expr {[dict get $bus inn] - 0.2}] [expr {$inn - 0.2}] $east [expr {$inn + 0.2}]
square via3 [dict get $bus inn] $inn 0.32
dict lappend reach inn $inn

# Buses on metal3; the supplies run into their straps, the west ports out to the edge on metal4
set west [expr {[tcl::mathfunc::min {*}[dict values $bus]] - 1.2}]
set pins {}
foreach {net x} $bus {
    set low [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.3}]
    if {$net eq "vss"} {set low $bottom}
    if {$net eq "vdd"} {set high $ceiling}
    if {$net in $westward} {
        # ready and en reach down to the same channel, so one pin steps below the other
        set low [expr {$low - 1.0}]
        while {[lsearch -exact [lmap y $pins {expr {abs($y - $low - 0.2) < 1.0}}] 1] >= 0} {
            set low [expr {$low - 1.0}]
        }
        set y [expr {$low + 0.2}]
        lappend pins $y
        square via3 $x $y 0.32
        rect metal4 $west [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        pin $net metal4 [expr {$west + 0.2}] $y
    }
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# Supply straps along the bottom and the top, inn and out on the east edge
rect metal3 $west [expr {$bottom - 2.0}] $east $bottom
rect metal3 $west $ceiling $east [expr {$ceiling + 2.0}]
box [um $west] [um $ceiling] [um $east] [um [expr {$ceiling + 2.0}]]
label vdd c metal3
port make
box [um $west] [um [expr {$bottom - 2.0}]] [um $east] [um $bottom]
label vss c metal3
port make
pin inn metal4 [expr {$east - 0.2}] $inn

# out on the metal4 strip that the generator draws over cc_n0's bottom plate
pin out metal4 [expr {$east - 0.26}] [expr {[edge cc_n0 south] + 13.2}]

puts [format "buffer: %d devices, %.1f um by %.1f um" $serial [expr {$east - $west}] \
    [expr {$ceiling - $bottom + 4.0}]]
gds write $out/buffer.gds
quit -noprompt
