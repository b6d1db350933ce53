# bandgap_core layout

source build/layout/core_sizes.tcl
set output [lindex $argv end]

drc off
snap internal
load bandgap_core
box values 0 0 0 0

# track and bus pitch, gap between strips, um
set track_pitch 1.0
set bus_pitch 3.0
set strip_gap 1.7

# drawing

proc snap5 {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap5 [expr {min($x1, $x2)}]]um [snap5 [expr {min($y1, $y2)}]]um \
        [snap5 [expr {max($x1, $x2)}]]um [snap5 [expr {max($y1, $y2)}]]um
    paint $layer
}

# Draw a straight wire whose ends reach half its width past both points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack vias from metal level `from` up to `to` (li is level 0)
proc stack {x y from to} {
    set cuts {mcon via1 via2 via3}
    set sizes {0.23 0.32 0.32 0.4}
    set metals {locali metal1 metal2 metal3 metal4}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {[lindex $sizes $level] / 2.0}]
        rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        if {$level > $from} {
            wire [lindex $metals $level] 0.5 $x $y $x $y
        }
    }
}

proc port_label {name layer x y index} {
    net_label $name $layer $x $y
    port make $index
}

# Name an inner net, so that benches can probe it in the extraction
proc net_label {name layer x y} {
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
}

# devices

# Generate each kind of device once with the kit's generator, then place copies
proc device_cell {gencell args} {
    global cell_of half_of
    set key [list $gencell {*}$args]
    if {![info exists cell_of($key)]} {
        set before [cellname list children bandgap_core]
        box values 0 0 0 0
        magic::gencell sky130::$gencell probe_instance {*}$args
        foreach cell [cellname list children bandgap_core] {
            if {[lsearch $before $cell] < 0} {set cell_of($key) $cell}
        }
        # Box values are in internal units of 5 nm
        select cell probe_instance
        set bounds [box values]
        set half_of($key) [list [expr {([lindex $bounds 2] - [lindex $bounds 0]) * 0.0025}] \
                               [expr {([lindex $bounds 3] - [lindex $bounds 1]) * 0.0025}]]
        delete
    }
    return $key
}

proc place {key name x y} {
    global cell_of
    getcell $cell_of($key) child 0 0 parent [snap5 $x]um [snap5 $y]um
    identify $name
}

proc half_width {key} {global half_of; return [lindex $half_of($key) 0]}
proc half_height {key} {global half_of; return [lindex $half_of($key) 1]}

proc high_po {width length} {
    set suffix [string map {. p} [format %.2f $width]]
    return [device_cell sky130_fd_pr__res_high_po_$suffix w $width l $length guard 0]
}

proc generic_po {width length} {
    return [device_cell sky130_fd_pr__res_generic_po w $width l $length guard 0]
}

proc pfet {width length} {
    return [device_cell sky130_fd_pr__pfet_01v8_lvt w $width l $length nf 1 guard 1 viagt 100]
}

# tracks and risers

# A block's tracks are horizontal metal2, one per net and side; its connections
# down or up to the tracks are metal3, and the buses between blocks are metal4.
proc new_block {} {
    global track_y track_ends
    array unset track_y
    array unset track_ends
}

proc endpoint {track x} {
    global track_ends
    lappend track_ends($track) $x
}

proc draw_tracks {} {
    global track_y track_ends
    foreach track [array names track_ends] {
        set xs [lsort -real $track_ends($track)]
        wire metal2 0.5 [lindex $xs 0] $track_y($track) [lindex $xs end] $track_y($track)
    }
}

# Join a terminal at (x, y) on metal1 to its track with a metal3 drop
proc drop {track x y} {
    global track_y
    stack $x $y 1 3
    wire metal3 0.5 $x $y $x $track_y($track)
    stack $x $track_y($track) 2 3
    endpoint $track $x
}

# Join every track of a net to its bus with one metal3 riser at x
proc riser {net x} {
    global track_y bus_y bus_ends
    set ys {}
    foreach track [array names track_y] {
        if {[lindex [split $track :] end] eq $net && [info exists ::track_ends($track)]} {
            lappend ys $track_y($track)
            endpoint $track $x
            stack $x $track_y($track) 2 3
        }
    }
    lappend ys $bus_y($net)
    set ys [lsort -real $ys]
    wire metal3 0.5 $x [lindex $ys 0] $x [lindex $ys end]
    stack $x $bus_y($net) 3 4
    lappend bus_ends($net) $x
}

# strip blocks

# Each strip is {key x top_net top_track bottom_net bottom_track}. Strips are
# centred on one line, and each end is joined by a metal1 stub to its track.
# Tracks named in order come first, in that order.
proc strip_block {strips base {order {}}} {
    global track_y track_pitch
    new_block
    set half 0
    foreach side {top bottom} {set keys($side) {}}
    foreach strip $strips {
        lassign $strip key x top_net top_track bottom_net bottom_track
        set half [expr {max($half, [half_height $key])}]
        foreach side {top bottom} track [list $top_track $bottom_track] {
            if {[lsearch $keys($side) $track] < 0} {lappend keys($side) $track}
        }
    }
    foreach side {top bottom} {
        set named {}
        foreach track $order {
            if {[lsearch $keys($side) $track] >= 0} {lappend named $track}
        }
        foreach track $keys($side) {
            if {$track ni $order} {lappend named $track}
        }
        set keys($side) $named
    }

    # Place tracks below and above the strips, the first nearest
    set centre [expr {$base + 1.5 + [llength $keys(bottom)] * $track_pitch + $half}]
    foreach side {bottom top} sign {-1 1} {
        set index 0
        foreach track $keys($side) {
            set offset($side:$track) [expr {$sign * ($half + 1.5 + $index * $track_pitch)}]
            incr index
        }
    }

    # Place strips and stub their ends to the tracks. The generator's end
    # contact is centred 1.05 um inside the strip's outline.
    foreach strip $strips {
        lassign $strip key x top_net top_track bottom_net bottom_track
        place $key strip_[incr ::strip_count] $x $centre
        foreach side {top bottom} sign {1 -1} net [list $top_net $bottom_net] track [list $top_track $bottom_track] {
            set y_end [expr {$centre + $sign * ([half_height $key] - 1.05)}]
            set y_track [expr {$centre + $offset($side:$track)}]
            set track_y($side:$net) $y_track
            wire metal1 0.5 $x $y_end $x $y_track
            stack $x $y_track 1 2
            endpoint $side:$net $x
        }
    }
    return [expr {$centre + $half + 1.5 + [llength $keys(top)] * $track_pitch}]
}

# Chain count strips in series from plus to minus, entering at side. Appends
# {net_at_top track_at_top net_at_bottom track_at_bottom} for each strip.
proc chain {name count plus minus side} {
    set result {}
    set net $plus
    set track $plus
    for {set index 1} {$index <= $count} {incr index} {
        if {$index == $count} {
            set next $minus
            set next_track $minus
        } else {
            set next $name.$index
            set next_track $name
        }
        if {$side eq "top"} {
            lappend result [list $net $track $next $next_track]
            set side bottom
        } else {
            lappend result [list $next $next_track $net $track]
            set side top
        }
        set net $next
        set track $next_track
    }
    return $result
}

# Spread groups of strips evenly over slots, the smallest group first; the
# last group fills what is left
proc spread {groups} {
    set total 0
    foreach {name count} $groups {incr total $count}
    set slots [lrepeat $total {}]
    set order [lsort -integer -stride 2 -index 1 [lrange $groups 0 end-2]]
    foreach {name count} $order {
        for {set index 0} {$index < $count} {incr index} {
            set ideal [expr {($index + 0.5) * $total / $count - 0.5}]
            for {set step 0} {$step < $total} {incr step} {
                set found 0
                foreach slot [list [expr {int(round($ideal + $step))}] [expr {int(round($ideal - $step))}]] {
                    if {$slot >= 0 && $slot < $total && [lindex $slots $slot] eq {}} {
                        lset slots $slot $name
                        set found 1
                        break
                    }
                }
                if {$found} break
            }
        }
    }
    set last [lindex $groups end-1]
    for {set slot 0} {$slot < $total} {incr slot} {
        if {[lindex $slots $slot] eq {}} {lset slots $slot $last}
    }
    return $slots
}

# Lay out a row of strips from per-group net lists taken in slot order
proc strips_in_order {slots key_of nets_of x0 pitch} {
    upvar $key_of keys $nets_of nets
    set strips {}
    set x $x0
    foreach group $slots {
        set next($group) [expr {[info exists next($group)] ? $next($group) + 1 : 0}]
        lappend strips [list $keys($group) $x {*}[lindex $nets($group) $next($group)]]
        set x [expr {$x + $pitch}]
    }
    return $strips
}

set dummy_nets [list vss vss vss vss]
set strip_count 0

# vertical plan

# Keep the vss bus between a and b, and out_1v0 apart from both, for less coupling
set bus_nets {a vss b s5 tap_a tap_b out_1v0}
set unit_key [high_po $UNIT_W $UNIT_L]
set unit_pitch [expr {2 * [half_width $unit_key] + $strip_gap}]

# unit strip block: R0, its trim segments and the output string

set groups [list R0 $R0_STRIPS R0F $R0F_STRIPS]
for {set bit 4} {$bit >= 0} {incr bit -1} {lappend groups RT$bit [expr {16 >> $bit}]}
lappend groups RS $STRING_STRIPS
set slots [concat D [spread $groups] D]

set nets(D) [lrepeat 2 $dummy_nets]
set nets(R0) [chain R0 $R0_STRIPS b r0f top]

# Give R0F its r0f end on the side where R0 ends, so r0f has one track
if {[lindex $nets(R0) end 2] eq "r0f"} {
    set nets(R0F) [lrepeat $R0F_STRIPS {s0 s0 r0f r0f}]
} else {
    set nets(R0F) [lrepeat $R0F_STRIPS {r0f r0f s0 s0}]
}
for {set bit 0} {$bit < 5} {incr bit} {
    set plus s$bit
    set minus s[expr {$bit + 1}]
    set nets(RT$bit) [lrepeat [expr {16 >> $bit}] \
        [expr {$bit % 2 ? [list $minus $minus $plus $plus] : [list $plus $plus $minus $minus]}]]
}
set nets(RS) [chain RS $STRING_STRIPS out_1v0 vss top]
set tap_node RS.[expr {$STRING_STRIPS - $STRING_TAP}]
set nets(RS) [string map [list "$tap_node " "out_0v6 "] $nets(RS)]
foreach group [concat D R0 R0F RT0 RT1 RT2 RT3 RT4 RS] {set keys($group) $unit_key}

set unit_x0 60.0
set unit_strips [strips_in_order $slots keys nets $unit_x0 $unit_pitch]
set unit_top [strip_block $unit_strips 0]
set unit_x1 [lindex [lindex $unit_strips end] 1]

# buses between the bottom and top rows of blocks
set channel [expr {$unit_top + 3.0}]
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {$channel + 1.0 + $index * $bus_pitch}]
    incr index
}
set channel_top [expr {$channel + 1.0 + [llength $bus_nets] * $bus_pitch + 2.0}]

# ports of the unit block
foreach net {s0 s1 s2 s3 s4 out_0v6} {
    foreach side {top bottom} {
        if {[info exists track_ends($side:$net)]} {
            set port_at($net) [list metal2 [lindex [lsort -real $track_ends($side:$net)] 0] $track_y($side:$net)]
            break
        }
    }
}
set index 0
foreach net {vss b out_1v0 s5} {riser $net [expr {$unit_x0 - 8.0 - $index * 2.0}]; incr index}
draw_tracks

# pnp array: blocks of Q1 with eight Q2 around it, a ring of dummies

# Each Q1 unit sits in the centre of a 3 x 3 block and the blocks form a
# square, so Q1 and Q2 share the array's centre and every Q1 unit has the same
# eight Q2 neighbours.
set blocks [expr {int(round(sqrt($Q1_UNITS)))}]
if {$blocks * $blocks != $Q1_UNITS} {
    error "the pnp array takes a square number of Q1 units, not $Q1_UNITS"
}
set side [expr {3 * $blocks + 2}]

# Step the kit's cell by its own array pitch, so neighbours share their
# collector rings. Offsets from the cell's corner: emitter centre 3.35 um, base
# ring 5.565 um, collector ring 6.32 um.
set pnp_pitch 6.44
set pnp_x0 [expr {$unit_x1 + 20.0}]
set pnp_y0 [expr {$unit_top - $side * $pnp_pitch - 2.0}]
set pnp_x1 [expr {$pnp_x0 + $side * $pnp_pitch}]
set bar_x [expr {$pnp_x0 - 1.5}]
new_block
for {set row 0} {$row < $side} {incr row} {
    set y [expr {$pnp_y0 + $row * $pnp_pitch}]
    for {set column 0} {$column < $side} {incr column} {
        set x [expr {$pnp_x0 + $column * $pnp_pitch}]
        if {min($row, $column, $side - 1 - $row, $side - 1 - $column) == 0} {
            set device QD
            set net vss
        } elseif {($row - 1) % 3 == 1 && ($column - 1) % 3 == 1} {
            set device Q1
            set net a
        } else {
            set device Q2
            set net s5
        }
        getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 child 0 0 parent [snap5 $x]um [snap5 $y]um
        identify ${device}_${row}_$column

        # Join the emitter to the line of its net over the row
        set track_y(e$row:$net) [expr {$y + [dict get {vss 2.3 s5 3.35 a 4.4} $net]}]
        stack [expr {$x + 3.35}] $track_y(e$row:$net) 1 2
        endpoint e$row:$net [expr {$x + 3.35}]

        # Contact the base and collector rings
        foreach offset {5.565 6.32} {stack [expr {$x + 3.35}] [expr {$y + $offset}] 0 1}
    }
    foreach offset {5.565 6.32} {
        wire metal1 0.3 $bar_x [expr {$y + $offset}] $pnp_x1 [expr {$y + $offset}]
    }
    stack $bar_x $track_y(e$row:vss) 1 2
}
wire metal1 0.6 $bar_x [expr {$pnp_y0 + 2.3}] $bar_x [expr {$pnp_y0 + ($side - 1) * $pnp_pitch + 6.32}]
riser vss [expr {$pnp_x0 - 3.5}]
riser s5 [expr {$pnp_x1 + 1.5}]
riser a [expr {$pnp_x1 + 3.5}]
draw_tracks

# R1A and R1B, both kinds of strip interleaved strip by strip

set generic_key [generic_po $R1_GENERIC_W $R1_GENERIC_L]
set high_key [high_po $R1_HIGH_W $R1_HIGH_L]
set halves {AT AB BT BB}
set half_nets {AT {a tap_a} AB {tap_a vss} BT {b tap_b} BB {tap_b vss}}

# Order each kind in quads ABCD DCBA, so every half shares one centroid
proc quads {halves count} {
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend order {*}[expr {$index % 2 ? [lreverse $halves] : $halves}]
    }
    return $order
}
set generic_order [quads $halves $R1_GENERIC_STRIPS]

# Spread the high_po strips evenly in mirrored pairs of slots. Each half takes
# whole pairs; with an odd count a half, the two pairs nearest the centre are
# split between the two halves of one leg, which leaves those centroids a
# fraction of a slot apart.
set high_each [expr {$R1_HIGH_STRINGS * $R1_HIGH_STRIPS}]
set high_count [expr {4 * $high_each}]
set total [expr {[llength $generic_order] + $high_count}]
set pairs [expr {$high_count / 2}]
set whole [expr {$pairs - ($high_each % 2 ? 2 : 0)}]
set pair_order [quads $halves [expr {$whole / 4}]]
for {set pair 0} {$pair < $pairs} {incr pair} {
    set slot [expr {int(round(($pair + 0.5) * $total / double($high_count) - 0.5))}]
    if {$pair < $whole} {
        set high_at($slot) [lindex $pair_order $pair]
        set high_at([expr {$total - 1 - $slot}]) [lindex $pair_order $pair]
    } else {
        set split [expr {$pair == $pairs - 1 ? {AT AB} : {BT BB}}]
        set high_at($slot) [lindex $split 0]
        set high_at([expr {$total - 1 - $slot}]) [lindex $split 1]
    }
}
set slots {}
set generic_index 0
for {set slot 0} {$slot < $total} {incr slot} {
    if {[info exists high_at($slot)]} {
        set half $high_at($slot)
        if {![info exists seen($half)]} {set seen($half) 0}
        lappend slots ${half}H[expr {1 + $seen($half) % $R1_HIGH_STRINGS}]
        incr seen($half)
    } else {
        lappend slots [lindex $generic_order $generic_index]G
        incr generic_index
    }
}
set slots [concat D $slots D]

foreach half $halves {
    lassign [dict get $half_nets $half] plus minus
    set nets(${half}G) [chain R1${half}G $R1_GENERIC_STRIPS $plus $minus bottom]
    set keys(${half}G) $generic_key
    for {set string 1} {$string <= $R1_HIGH_STRINGS} {incr string} {
        set nets(${half}H$string) [chain R1${half}H$string $R1_HIGH_STRIPS $plus $minus bottom]
        set keys(${half}H$string) $high_key
    }
}
set keys(D) $generic_key
set r1_pitch [expr {2 * [half_width $generic_key] + $strip_gap}]
set r1_x0 30.0
set r1_strips [strips_in_order $slots keys nets $r1_x0 $r1_pitch]

# Separate the tracks of the full nodes and of the taps by the strings' own
set r1_order {}
foreach half $halves {
    lassign [dict get $half_nets $half] plus minus
    if {$plus ni $r1_order} {lappend r1_order $plus}
    lappend r1_order R1${half}G
    for {set string 1} {$string <= $R1_HIGH_STRINGS} {incr string} {lappend r1_order R1${half}H$string}
    if {$minus ni $r1_order} {lappend r1_order $minus}
}
set r1_top [strip_block $r1_strips $channel_top $r1_order]
set r1_x1 [lindex [lindex $r1_strips end] 1]
# Keep the long tap risers apart, with vss between them
set index 0
foreach net {tap_a vss tap_b a b} {riser $net [expr {$r1_x0 - 6.0 - $index * 4.0}]; incr index}
draw_tracks

# mirror row: units, the sense half unit, cascodes and their replica

# Order the units ABO ABO, bias and sense in the middle, then mirrored
foreach {leg count} $mirror_legs {
    set count_of($leg) $count
}
set left {}
set right {}
for {set unit 1} {$unit <= $count_of(a)} {incr unit 2} {
    foreach leg {a b o} {
        set prefix MM[string toupper $leg]
        lappend left $prefix$unit
        set right [linsert $right 0 $prefix[expr {$unit + 1}]]
    }
}
set bias_left {}
set bias_right {}
for {set unit 1} {$unit <= $count_of(bi)} {incr unit 2} {
    lappend bias_left MMBI$unit
    set bias_right [linsert $bias_right 0 MMBI[expr {$unit + 1}]]
}
set cascodes {}
for {set unit 1} {[info exists mos(MCA$unit)]} {incr unit} {
    foreach leg {A O B} {lappend cascodes MC$leg$unit}
}
set row [concat DUMMY $left $bias_left MMSE $bias_right $right DUMMY $cascodes MCSE MCR MCS]

set drain_of {a ca b cb o co bi bias}
set cascode_of {MCA {ca a} MCB {cb b} MCO {co out_1v0} MCSE {cse sense}}
set lower_nets {gate ca a cb b co cse vcasc bias sense vss out_1v0}
set row_gap 2.5
set strip_pitch 4.0

new_block
set device_y [expr {$channel_top + 2.0 + [llength $lower_nets] * $track_pitch + 12.0}]
set index 0
foreach net $lower_nets {
    set track_y(lower:$net) [expr {$channel_top + 2.0 + $index * $track_pitch}]
    incr index
}
set track_y(upper:vdd) [expr {$device_y + 13.0}]
set track_y(upper:vss) [expr {$device_y + 14.0}]
set strip_base [expr {$device_y + 17.0}]
set x [expr {$r1_x1 + 40.0}]
set dummy 0
foreach item $row {
    if {$item eq "DUMMY"} {
        set size $mos(MMA1)
        set name MMD[incr dummy]
    } else {
        set size $mos($item)
        set name $item
    }
    lassign $size width length
    if {$item eq "MCS"} {
        set key [device_cell sky130_fd_pr__nfet_01v8 w $width l $length nf 1 guard 1 viagb 100]
        set x [expr {$x + 2.0}]
    } else {
        set key [pfet $width $length]
    }
    set x [expr {$x + [half_width $key]}]
    place $key $name $x $device_y

    # Contacts of the kit's MOS generator: source and drain columns 0.145 um
    # outside the gate, gate bars 0.32 um (nfet_01v8 0.275 um) and guard bars
    # 0.83 um (0.785 um) beyond the channel
    set left_x [expr {$x - $length / 2.0 - 0.145}]
    set right_x [expr {$x + $length / 2.0 + 0.145}]
    set gate_below [expr {$device_y - $width / 2.0 - ($item eq "MCS" ? 0.275 : 0.32)}]
    set gate_above [expr {$device_y + $width / 2.0 + 0.32}]
    set guard_above [expr {$device_y + $width / 2.0 + 0.83}]

    # Tie every n-well guard ring to vdd, clear of a dummy's gate contact
    if {$item ne "MCS"} {
        set tie_x [expr {$x + min(3.0, $length / 2.0 + 0.4)}]
        wire metal1 0.5 $tie_x $guard_above $tie_x $track_y(upper:vdd)
        stack $tie_x $track_y(upper:vdd) 1 2
        endpoint upper:vdd $tie_x
    }

    # Wire each device and the strips above it
    set column {}
    switch -glob $item {
        DUMMY {
            drop upper:vdd $left_x $device_y
            drop upper:vdd $right_x $device_y
            drop upper:vdd $x $gate_above
            set column [list DUMMY $strips(RDA1) $DEGENERATION_L]
        }
        MMSE - MM* {
            if {$item eq "MMSE"} {
                set drain cse
                set resistor RDSE
            } else {
                set drain [dict get $drain_of [string tolower [string range $item 2 end-1]]]
                set resistor RD[string range $item 2 end]
            }
            drop lower:$drain $right_x $device_y
            drop lower:gate $x $gate_below
            set column [list $resistor $strips($resistor) $DEGENERATION_L]
        }
        MCR {
            drop lower:vcasc $right_x $device_y
            drop lower:vcasc $x $gate_below
            set column [list RCR $strips(RCR) $REPLICA_L]
        }
        MCS {
            drop lower:vcasc $left_x $device_y
            drop lower:vss $right_x $device_y
            drop lower:bias $x $gate_below
            set guard_below [expr {$device_y - $width / 2.0 - 0.785}]
            wire metal1 0.5 [expr {$x + $length / 2.0}] $guard_below [expr {$x + $length / 2.0}] $track_y(lower:vss)
            stack [expr {$x + $length / 2.0}] $track_y(lower:vss) 1 2
            endpoint lower:vss [expr {$x + $length / 2.0}]
        }
        default {
            lassign [dict get $cascode_of [string trimright $item 0123456789]] source drain
            drop lower:$source $left_x $device_y
            drop lower:$drain $right_x $device_y
            drop lower:vcasc $x $gate_below
        }
    }

    # Strips from vdd to the source, the last one above the source
    if {$column ne {}} {
        lassign $column resistor count length
        set strip_key [high_po $DEGENERATION_W $length]
        set centre [expr {$strip_base + [half_height $strip_key]}]
        set below [expr {$centre - [half_height $strip_key] + 1.05}]
        set above [expr {$centre + [half_height $strip_key] - 1.05}]
        for {set strip 1} {$strip <= $count} {incr strip} {
            set strip_x($strip) [expr {$left_x + ($count - $strip) * $strip_pitch}]
            place $strip_key ${name}_R$strip $strip_x($strip) $centre
        }
        if {$resistor eq "DUMMY"} {
            for {set strip 1} {$strip <= $count} {incr strip} {
                set tie_x [expr {$strip_x($strip) + 1.7}]
                wire metal1 0.5 $strip_x($strip) $above $tie_x $above
                wire metal1 0.5 $tie_x $above $tie_x $track_y(upper:vss)
                wire metal1 0.5 $strip_x($strip) $below $strip_x($strip) $track_y(upper:vss)
                foreach tie [list $tie_x $strip_x($strip)] {
                    stack $tie $track_y(upper:vss) 1 2
                    endpoint upper:vss $tie
                }
            }
        } else {
            wire metal1 0.5 $strip_x(1) $below $strip_x(1) $track_y(upper:vdd)
            stack $strip_x(1) $track_y(upper:vdd) 1 2
            endpoint upper:vdd $strip_x(1)
            for {set strip 1} {$strip < $count} {incr strip} {
                set y [expr {$strip % 2 ? $above : $below}]
                wire metal1 0.5 $strip_x($strip) $y $strip_x([expr {$strip + 1}]) $y
            }
            stack $left_x $below 1 3
            wire metal3 0.5 $left_x $device_y $left_x $below
            stack $left_x $device_y 1 3

            # Name the sources of legs A and out for the mirror ratio
            if {[regexp {^MM([AO])(\d)$} $item -> leg unit]} {
                net_label d[string tolower $leg]$unit metal3 $left_x [expr {($device_y + $below) / 2.0}]
            }
        }
    }
    set x [expr {$x + [half_width $key] + $row_gap}]
    if {$item eq "DUMMY" && $dummy == 2} {set x [expr {$x + 4.0}]}
}
set row_x1 $x
set index 0
foreach net {vss a b out_1v0} {riser $net [expr {$row_x1 + 4.0 + $index * 2.0}]; incr index}
foreach net {gate bias sense} {
    set port_at($net) [list metal2 [lindex [lsort -real $track_ends(lower:$net)] 0] $track_y(lower:$net)]
}
set port_at(vdd) [list metal2 [lindex [lsort -real $track_ends(upper:vdd)] 0] $track_y(upper:vdd)]
draw_tracks

# buses and ports

foreach net $bus_nets {
    set xs [lsort -real $bus_ends($net)]
    wire metal4 0.6 [lindex $xs 0] $bus_y($net) [lindex $xs end] $bus_y($net)
}
foreach net {vss tap_a tap_b s5 out_1v0} {
    set port_at($net) [list metal4 [lindex [lsort -real $bus_ends($net)] 0] $bus_y($net)]
}
set index 0
foreach net {vdd vss gate tap_a tap_b bias sense s0 s1 s2 s3 s4 s5 out_1v0 out_0v6} {
    port_label $net {*}$port_at($net) [incr index]
}

select top cell
puts "bandgap_core: [llength [cellname list childinst bandgap_core]] instances, [box width] x [box height]"
gds write $output
puts "wrote $output"
quit -noprompt
