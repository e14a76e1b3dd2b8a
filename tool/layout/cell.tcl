# Net-driven cell layout

# Check the cell script's settings
foreach setting {cell_prefix generator devices port_order ground supply} {
    if {![info exists $setting]} {
        puts stderr "cell.tcl: the cell script does not set $setting"
        exit 1
    }
}

# Fill in the optional settings
# Lengths are in internal units of 5 nm. The floating nodes and the outputs
# have defaults of their own further down.
foreach {setting value} {
    last_prefix ""
    minimum_row_width 6200
    ring_gap 200
    row_pairs 0
    sort_by_length 0
    strap_sources 0
} {
    if {![info exists $setting]} {set $setting $value}
}

puts "$cell_prefix: start"
drc off
units internal
snap internal

# Remove the old views
# Magic exits with status 0 even when this script stops on an error, so a
# failed run must leave no GDS behind for the steps that follow.
file delete build/gds/$cell_prefix.gds build/lef/$cell_prefix.lef

proc fail {message} {
    global cell_prefix
    puts stderr "$cell_prefix: $message"
    exit 1
}
file mkdir build/mag build/gds build/lef

# Routing grid
# Every wire is 0.3 um wide on a 0.52 um pitch, so a via pad never widens a
# wire and any two columns or tracks keep the 0.21 um metal spacing.
set pitch 104
set half 30

proc size_text {metres} {
    return [string map {. p} [micron_text $metres]]
}

proc rotate {rect} {
    lassign $rect x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        set x1 [expr {min($x1, [lindex $rect 0])}]
        set y1 [expr {min($y1, [lindex $rect 1])}]
        set x2 [expr {max($x2, [lindex $rect 2])}]
        set y2 [expr {max($y2, [lindex $rect 3])}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc touches {a b} {
    expr {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
          [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]}
}

# Tell whether two rectangles are apart but closer than a spacing
proc too_close {a b spacing} {
    set dx [expr {max(0, [lindex $a 0] - [lindex $b 2], [lindex $b 0] - [lindex $a 2])}]
    set dy [expr {max(0, [lindex $a 1] - [lindex $b 3], [lindex $b 1] - [lindex $a 3])}]
    expr {($dx > 0 || $dy > 0) && $dx * $dx + $dy * $dy < $spacing * $spacing}
}

proc shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# Draw one MOS size, turned a quarter clockwise
# The gate then runs across the row with its contact on the right, and the
# source, drain and gate get via columns one pitch apart: source on the lower
# strip, drain on the upper strip, gate right of the contact.
set mos_cells [dict create]
proc mos_cell {kind w l} {
    global mos_cells cell_prefix pitch half
    set name ${cell_prefix}_${kind}_w[size_text $w]_l[size_text $l]
    if {[dict exists $mos_cells $name]} {
        return $name
    }
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [dict create w [micron_text $w] l [micron_text $l] nf 1 topc 1 botc 0 \
             viasrc 0 viadrn 0 viagate 0 guard 0]]
    save_view $name
    set type [string index $kind 0]
    set metal [lmap rect [mag_rects $name metal1] {rotate $rect}]
    set strips [lsort -real -index 1 [lmap rect [mag_rects $name ${type}diffc] {rotate $rect}]]
    if {[llength $strips] != 2} {
        fail "$name has [llength $strips] diffusion contacts, expected two"
    }
    set strip_metal {}
    foreach strip $strips {
        set pieces [list $strip]
        foreach rect $metal {
            if {[touches $rect $strip]} {lappend pieces $rect}
        }
        lappend strip_metal [bbox $pieces]
    }
    set gate [rotate [lindex [mag_rects $name polycont] 0]]
    set gate_pieces [list $gate]
    foreach rect $metal {
        if {[touches $rect $gate]} {lappend gate_pieces $rect}
    }
    set gate_metal [bbox $gate_pieces]

    # Place the via columns
    set strip_right [expr {max([lindex $strip_metal 0 2], [lindex $strip_metal 1 2])}]
    set gate_x [expr {max(([lindex $gate 0] + [lindex $gate 2]) / 2, $strip_right + 36 + $half)}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]
    set drain_x [expr {$gate_x - $pitch}]
    set drain_y [expr {([lindex $strips 1 1] + [lindex $strips 1 3]) / 2}]
    set source_x [expr {$gate_x - 2 * $pitch}]
    set source_y [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2}]

    # Widen the metal under the via pads
    set extras {}
    foreach {x y} [list $source_x $source_y $drain_x $drain_y] strip $strip_metal {
        lappend extras [list [expr {min($x - $half, [lindex $strip 2])}] [expr {$y - $half}] \
            [expr {max($x + $half, [lindex $strip 0])}] [expr {$y + $half}]]
    }

    # Keep the gate pad 0.18 um from the strips
    # On a narrow device with a gate a little longer than the minimum, a pad as
    # tall as the via pad reaches a strip's corner (M1.b). There it keeps the
    # PCell's own height left of the via pad, which clears the strips anyway.
    set gate_pad [list [lindex $gate_metal 0] [expr {$gate_y - $half}] \
        [expr {$gate_x + $half}] [expr {$gate_y + $half}]]
    foreach rect [concat $strip_metal $extras] {
        if {[too_close $gate_pad $rect 36]} {
            set gate_pad [list [lindex $gate_metal 0] [expr {max($gate_y - $half, [lindex $gate_metal 1])}] \
                [expr {$gate_x + $half}] [expr {min($gate_y + $half, [lindex $gate_metal 3])}]]
        }
    }
    set extras [linsert $extras 0 $gate_pad]

    set outline {}
    foreach layer [list ${type}diff ${type}diffc poly polycont metal1 ${type}mos] {
        foreach rect [mag_rects $name $layer] {lappend outline [rotate $rect]}
    }
    set footprint [bbox [concat $outline $extras]]
    dict set mos_cells $name [dict create footprint $footprint extras $extras \
        pins [dict create s [list $source_x $source_y] d [list $drain_x $drain_y] g [list $gate_x $gate_y]]]
    puts "$cell_prefix: $name footprint [expr {[lindex $footprint 2] - [lindex $footprint 0]}] x\
 [expr {[lindex $footprint 3] - [lindex $footprint 1]}] internal"
    return $name
}

# Count the connections of every net
# MOS bulks and the rhigh body tie through the substrate and the wells, so
# they are not wired.
set connections [dict create]
foreach device $devices {
    dict for {terminal net} [dict get $device nets] {
        if {$terminal eq "b"} continue
        dict incr connections $net [dict get $device m]
    }
}
foreach port $port_order {dict incr connections $port}

# Expand the devices into drawn units
set units {}
foreach device $devices {
    for {set i 1} {$i <= [dict get $device m]} {incr i} {
        set unit [dict remove $device m]
        dict set unit label [dict get $device name]_$i
        lappend units $unit
    }
}

# Find the floating nodes, unless the cell script lists them
# They default to the plus plates of the capacitors. An empty list draws no
# shielded band and no ground shields beside the MIM columns.
if {![info exists floating]} {
    set floating {}
    foreach device $devices {
        if {[dict get $device kind] eq "cap"} {
            lappend floating [dict get $device nets plus]
        }
    }
}
set floating [lsort -unique $floating]
puts "$cell_prefix: floating nodes $floating"

# Sort the MOS units into rows
# From the capacitors down: the devices on the floating nodes, the other NMOS
# and the PMOS devices, then the PMOS and NMOS devices named with last_prefix.
# The middle group holds those other NMOS and PMOS devices in the circuit's order.
set groups [dict create front {} nmos {} pmos {} last_pmos {} last {} middle {}]
foreach unit $units {
    set kind [dict get $unit kind]
    if {$kind ni {nmos pmos}} continue
    set nets [dict get $unit nets]
    set touches_floating 0
    foreach terminal {d g s} {
        if {[dict get $nets $terminal] in $floating} {set touches_floating 1}
    }
    set in_last [expr {$last_prefix ne "" && [string match ${last_prefix}* [dict get $unit name]]}]
    if {$kind eq "pmos"} {
        set group [expr {$in_last ? "last_pmos" : "pmos"}]
    } elseif {$touches_floating} {
        set group front
    } elseif {$in_last} {
        set group last
    } else {
        set group nmos
    }
    dict lappend groups $group $unit
    if {$group in {nmos pmos}} {
        dict lappend groups middle $unit
    }
}

# Gather the long devices into rows of their own, when asked
# The sort is stable, so the halves of a gate stay next to each other.
if {$sort_by_length} {
    foreach group {nmos pmos middle} {
        dict set groups $group [lsort -command {apply {{a b} {
            expr {[dict get $a l] > [dict get $b l] ? -1 : [dict get $a l] < [dict get $b l] ? 1 : 0}
        }}} [dict get $groups $group]]
    }
}

# Find the matched pairs on the floating nodes
# Two devices of one size and multiplier with one source and different gates
# form a pair, drawn A B B A between dummies.
proc pair_key {device} {
    list [dict get $device kind] [dict get $device w] [dict get $device l] [dict get $device m] \
        [dict get $device nets s]
}
set pairs {}
set paired {}
foreach a $devices {
    if {[dict get $a kind] ni {nmos pmos} || [dict get $a m] < 2} continue
    if {[dict get $a nets g] ni $floating || [dict get $a name] in $paired} continue
    foreach b $devices {
        if {[dict get $b name] eq [dict get $a name] || [dict get $b name] in $paired} continue
        if {[dict get $b kind] ni {nmos pmos} || [dict get $b nets g] ni $floating} continue
        if {[pair_key $a] eq [pair_key $b] && [dict get $a nets g] ne [dict get $b nets g]} {
            lappend pairs [list $a $b]
            lappend paired [dict get $a name] [dict get $b name]
            break
        }
    }
}

proc units_of {name} {
    global units
    set result {}
    foreach unit $units {
        if {[dict get $unit name] eq $name} {lappend result $unit}
    }
    return $result
}

# Order the front row
# Each pair sits between its dummies, with the switches on its A gate to the
# left and those on its B gate to the right, so the two sides mirror.
set front {}
set placed $paired
foreach pair $pairs {
    lassign $pair a b
    set left {}
    set right {}
    foreach unit [dict get $groups front] {
        set name [dict get $unit name]
        if {$name in $placed} continue
        set nets [lmap terminal {d g s} {dict get $unit nets $terminal}]
        if {[dict get $a nets g] in $nets} {
            lappend left $unit
            lappend placed $name
        } elseif {[dict get $b nets g] in $nets} {
            lappend right $unit
            lappend placed $name
        }
    }
    set a_units [units_of [dict get $a name]]
    set b_units [units_of [dict get $b name]]
    set count [llength $a_units]
    set dummy [dict create name dummy_[dict get $a name] kind [dict get $a kind] \
        w [dict get $a w] l [dict get $a l] \
        nets [dict create d $ground g $ground s $ground b $ground]]
    set middle [list [dict replace $dummy label [dict get $dummy name]_1]]
    for {set i 0} {$i < $count} {incr i} {
        if {$count % 2 == 0} {
            set first [expr {$i % 2 == 0 ? "a" : "b"}]
        } else {
            set first a
        }
        set unit_a [lindex $a_units $i]
        set unit_b [lindex $b_units $i]
        if {$first eq "a"} {
            lappend middle $unit_a $unit_b
        } else {
            lappend middle $unit_b $unit_a
        }
    }
    lappend middle [dict replace $dummy label [dict get $dummy name]_2]
    set front [concat $front $left $middle $right]
    puts "$cell_prefix: pair [dict get $a name] [dict get $b name]:\
 [lmap unit $middle {dict get $unit label}]"
}
foreach unit [dict get $groups front] {
    if {[dict get $unit name] ni $placed} {lappend front $unit}
}
dict set groups front $front

# Draw the resistor unit
# Units sit at the divider's spacing, so that pSD, SalBlock and EXTBlock
# merge across the array.
set resistors {}
foreach unit $units {
    if {[dict get $unit kind] eq "rhigh"} {lappend resistors $unit}
}
set resistor_count [llength $resistors]
set resistor_half_w 0
set resistor_half_h 0
set resistor_pitch 0
set head_y 0
set head_half_w 0
if {$resistor_count > 0} {
    set first [lindex $resistors 0]
    set resistor_cell ${cell_prefix}_rhigh_w[size_text [dict get $first w]]_l[size_text [dict get $first l]]
    load $resistor_cell
    box values 0 0 0 0
    sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
        [dict create w [micron_text [dict get $first w]] l [micron_text [dict get $first l]] \
             bar 0 guard 0 vias 0]]
    save_view $resistor_cell
    set resistor_box [cell_box]
    set resistor_half_w [expr {([lindex $resistor_box 2] - [lindex $resistor_box 0]) / 2}]
    set resistor_half_h [expr {([lindex $resistor_box 3] - [lindex $resistor_box 1]) / 2}]
    set head_top [lindex [lsort -integer -index 1 [mag_rects $resistor_cell polycont]] end]
    set head_y [expr {([lindex $head_top 1] + [lindex $head_top 3]) / 2}]
    foreach rect [mag_rects $resistor_cell metal1] {
        if {[lindex $rect 1] < $head_y && [lindex $rect 3] > $head_y} {
            set head_half_w [expr {max($head_half_w, abs([lindex $rect 0]), abs([lindex $rect 2]))}]
        }
    }
    set resistor_pitch [expr {2 * $resistor_half_w + 60}]
    foreach unit $resistors {
        if {[dict get $unit w] != [dict get $first w] || [dict get $unit l] != [dict get $first l]} {
            fail "the rhigh units differ in size, but the array takes one size"
        }
    }
    puts "$cell_prefix: resistor unit [expr {2 * $resistor_half_w}] x [expr {2 * $resistor_half_h}] internal,\
 heads at +-$head_y"
}

# Chain the resistor units
# A net between exactly two unit ends and nothing else is strapped on Metal1
# between neighbours; the straps alternate between the top and bottom heads.
set resistor_ends [dict create]
for {set i 0} {$i < $resistor_count} {incr i} {
    foreach terminal {plus minus} {
        dict lappend resistor_ends [dict get [lindex $resistors $i] nets $terminal] $i
    }
}
proc strap_net {net} {
    global resistor_ends connections port_order
    expr {[dict exists $resistor_ends $net] && [llength [dict get $resistor_ends $net]] == 2 &&
          [dict get $connections $net] == 2 && $net ni $port_order}
}
proc resistor_links {i} {
    global resistors resistor_ends
    set links {}
    foreach terminal {plus minus} {
        set net [dict get [lindex $resistors $i] nets $terminal]
        if {![strap_net $net]} continue
        foreach j [dict get $resistor_ends $net] {
            if {$j != $i} {lappend links [list $net $j]}
        }
    }
    return $links
}
set remaining {}
for {set i 0} {$i < $resistor_count} {incr i} {lappend remaining $i}
set chains {}
while {[llength $remaining] > 0} {
    set start [lindex $remaining 0]
    foreach i $remaining {
        set open 0
        foreach link [resistor_links $i] {
            if {[lindex $link 1] in $remaining} {incr open}
        }
        if {$open <= 1} {
            set start $i
            break
        }
    }
    set chain [list [list $start ""]]
    set remaining [lsearch -all -inline -not -exact $remaining $start]
    set current $start
    while 1 {
        set next ""
        foreach link [resistor_links $current] {
            if {[lindex $link 1] in $remaining} {
                set next $link
                break
            }
        }
        if {$next eq ""} break
        lassign $next net current
        lappend chain [list $current $net]
        set remaining [lsearch -all -inline -not -exact $remaining $current]
    }
    lappend chains $chain
}

proc opposite {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Turn each chain so that most free ends face the device rows below
set resistor_order {}
set resistor_sides {}
set straps {}
foreach chain $chains {
    set best ""
    foreach first_side {top bottom} {
        set sides {}
        set free_bottom 0
        set n [llength $chain]
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $chain $k] i in_net
            set out_net [expr {$k + 1 < $n ? [lindex $chain [expr {$k + 1}] 1] : ""}]
            set out_side [expr {$k % 2 == 0 ? $first_side : [opposite $first_side]}]
            set nets [dict get [lindex $resistors $i] nets]
            set side_of [dict create]
            if {$in_net ne ""} {
                set terminal [expr {[dict get $nets plus] eq $in_net ? "plus" : "minus"}]
                dict set side_of $terminal [opposite $out_side]
            }
            if {$out_net ne ""} {
                set terminal [expr {[dict get $nets plus] eq $out_net && ![dict exists $side_of plus] ? "plus" : "minus"}]
                dict set side_of $terminal $out_side
            }
            if {![dict exists $side_of plus] && ![dict exists $side_of minus]} {
                dict set side_of plus bottom
                dict set side_of minus top
            } elseif {![dict exists $side_of plus]} {
                dict set side_of plus [opposite [dict get $side_of minus]]
            } elseif {![dict exists $side_of minus]} {
                dict set side_of minus [opposite [dict get $side_of plus]]
            }
            foreach terminal {plus minus} {
                set net [dict get $nets $terminal]
                if {$net ne $in_net && $net ne $out_net && [dict get $side_of $terminal] eq "bottom"} {
                    incr free_bottom
                }
            }
            lappend sides $side_of
        }
        if {$best eq "" || $free_bottom > [lindex $best 0]} {
            set best [list $free_bottom $sides]
        }
    }
    set base [llength $resistor_order]
    foreach link $chain side_of [lindex $best 1] {
        lappend resistor_order [lindex $link 0]
        lappend resistor_sides $side_of
    }
    for {set k 1} {$k < [llength $chain]} {incr k} {
        set slot [expr {$base + $k}]
        set side [dict get [lindex $resistor_sides $slot] \
            [expr {[dict get [lindex $resistors [lindex $chain $k 0]] nets plus] eq [lindex $chain $k 1] ? "plus" : "minus"}]]
        lappend straps [list [expr {$slot - 1}] $slot $side]
    }
}
puts "$cell_prefix: [llength $chains] resistor chain(s), [llength $straps] straps"

# Draw the MIM units
set caps {}
foreach device $devices {
    if {[dict get $device kind] eq "cap"} {lappend caps $device}
}
# Units under 1.54 um leave no room for a TopVia1 inside the default 0.2 um
# contact inset, so they are drawn with the contact over the whole MIM; the
# cut still keeps the 0.36 um of MIM.d. MIM.a and MIM.f set the 1.15 um floor.
set mim_cells [dict create]
proc mim_cell {side} {
    global mim_cells cell_prefix
    set name ${cell_prefix}_cmim_s[size_text $side]
    if {[dict exists $mim_cells $name]} {return $name}
    set side_um [expr {$side * 1e6}]
    if {$side_um < 1.15 - 1e-9} {
        fail "MIM unit side [micron_text $side] um is below the 1.15 um of MIM.a and MIM.f"
    }
    set parameters [dict create w [micron_text $side] l [micron_text $side]]
    if {$side_um < 1.54 - 1e-9} {
        dict set parameters cap_surround 0.0
    }
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] $parameters]
    save_view $name
    set plate [lindex [cell_box] 2]
    set contact [lindex [bbox [mag_rects $name mimcapcontact]] 2]
    set top_metal [lindex [bbox [concat [mag_rects $name mimcapcontact] [mag_rects $name metal6]]] 2]

    # Drop the top plate's island 1.12 um below the contact and 0.32 um below the plate
    set island_top [expr {min(-$plate - 64, -$contact - 224)}]
    dict set mim_cells $name [dict create plate $plate contact $contact top_metal $top_metal \
        island_top $island_top \
        depth [expr {-$island_top + 188}]]
    return $name
}

# Arrange the capacitors in common-centroid blocks
# Two capacitors of one size and unit count interleave as a checkerboard:
# in two rows from four or more units each or an odd count, in one row from
# two. A row of even length then maps A onto B when mirrored about its
# centre, so both top plates see the same neighbours. Blocks stack upwards
# from the device rows in the circuit's order.
set blocks {}
set used {}
foreach a $caps {
    if {[dict get $a name] in $used} continue
    set partner ""
    foreach b $caps {
        if {[dict get $b name] eq [dict get $a name] || [dict get $b name] in $used} continue
        if {[dict get $b w] == [dict get $a w] && [dict get $b m] == [dict get $a m]} {
            set partner $b
            break
        }
    }
    set m [dict get $a m]
    set rows {}
    if {$partner eq ""} {
        lappend used [dict get $a name]
        set row {}
        for {set j 0} {$j < $m} {incr j} {lappend row $a}
        lappend rows $row
    } else {
        lappend used [dict get $a name] [dict get $partner name]
        if {$m % 2 == 0 && $m >= 4} {
            set row0 {}
            set row1 {}
            for {set j 0} {$j < $m} {incr j} {
                set is_a [expr {$j % 2 == 0}]
                lappend row0 [expr {$is_a ? $a : $partner}]
                lappend row1 [expr {$is_a ? $partner : $a}]
            }
            lappend rows $row0 $row1
        } elseif {$m % 2 == 0} {
            set row {}
            for {set j 0} {$j < 2 * $m} {incr j} {
                lappend row [expr {$j % 2 == 0 ? $a : $partner}]
            }
            lappend rows $row
        } else {
            set row0 {}
            set row1 {}
            for {set j 0} {$j < $m} {incr j} {
                lappend row0 [expr {$j % 2 == 0 ? $a : $partner}]
                lappend row1 [expr {$j % 2 == 0 ? $partner : $a}]
            }
            lappend rows $row0 $row1
        }
    }
    lappend blocks $rows
}
set mim_rows {}
set mim_columns 0
foreach rows $blocks {
    foreach row $rows {
        lappend mim_rows $row
        set mim_columns [expr {max($mim_columns, [llength $row])}]
    }
}

# Fill short rows with dummy units whose plates both sit on ground
set largest 0
foreach cap $caps {set largest [expr {max($largest, [dict get $cap w])}]}
set dummy_cap [dict create name dummy_cap kind cap w $largest l $largest \
    nets [dict create plus $ground minus $ground]]
set grid {}
foreach row $mim_rows {
    set spare [expr {$mim_columns - [llength $row]}]
    set left [expr {$spare / 2}]
    set filled {}
    for {set j 0} {$j < $left} {incr j} {lappend filled $dummy_cap}
    set filled [concat $filled $row]
    while {[llength $filled] < $mim_columns} {lappend filled $dummy_cap}
    lappend grid $filled
    puts "$cell_prefix: MIM row [lmap cap $filled {dict get $cap name}]"
}
set plate_max 0
set contact_max 164
set depth_max 0
set inset_min 1e9
foreach row $grid {
    foreach cap $row {
        set cell [mim_cell [dict get $cap w]]
        set plate [dict get $mim_cells $cell plate]
        set top_metal [dict get $mim_cells $cell top_metal]
        set plate_max [expr {max($plate_max, $plate)}]
        set contact_max [expr {max($contact_max, $top_metal)}]
        set depth_max [expr {max($depth_max, [dict get $mim_cells $cell depth] - $plate)}]
        set inset_min [expr {min($inset_min, $plate - $top_metal)}]
    }
}

# Space the MIM grid
# Columns keep Metal5 0.24 um apart, TopMetal1 1.64 um apart and room for
# two Metal4 columns per row and a ground shield on each side of every top
# plate column. Units right of the centre are mirrored, so the leads of
# both halves see the same neighbours. Rows leave room under each unit for
# its leads, with its TopMetal1 tab 1.64 um from the next unit's top plate.
proc lead_side {j} {
    global mim_columns
    expr {2 * $j < $mim_columns ? 1 : -1}
}
proc top_lead_x {centre r j} {expr {$centre - [lead_side $j] * (100 + 240 * $r)}}
proc bottom_lead_x {centre r j} {expr {$centre + [lead_side $j] * (200 + 240 * $r)}}
proc shield_lead_xs {centre j} {
    global grid floating
    set xs {}
    if {[llength $floating] == 0} {return $xs}
    for {set k 0} {$k <= [llength $grid]} {incr k} {
        lappend xs [expr {$centre + [lead_side $j] * (20 - 240 * $k)}]
    }
    return $xs
}
set lead_xs [shield_lead_xs 0 0]
for {set r 0} {$r < [llength $grid]} {incr r} {
    lappend lead_xs [top_lead_x 0 $r 0] [bottom_lead_x 0 $r 0]
}
set lead_span 0
if {[llength $lead_xs] > 0} {
    set lead_span [expr {[tcl::mathfunc::max {*}$lead_xs] - [tcl::mathfunc::min {*}$lead_xs]}]
}
set mim_pitch_x [expr {max(2 * $plate_max + 48, 2 * $contact_max + 328, $lead_span + 104)}]
set mim_pitch_y [expr {2 * $plate_max + $depth_max + 328 - $inset_min + 10}]

# Lay out the top block, the resistor array under the MIM array
# Coordinates here start at the block's lower-left. Every pin leaves the block
# downwards on a Metal4 column into the first routing zone.
set resistor_width [expr {$resistor_count * $resistor_pitch}]
set mim_width [expr {$mim_columns * $mim_pitch_x}]
set resistor_y [expr {100 + $resistor_half_h + 36}]
set mim_base [expr {$depth_max + 48}]
set top_pins {}
set block_shapes_from [llength $shapes]
set block_instances_from [llength $instances]

# Collect the resistor pins
# Free bottom ends stack vias up to Metal4 on their head. Free top ends run
# on Metal2 lanes above the heads to columns right of the array, lowest lane
# nearest the edge, so that no lane crosses another's riser.
set bottom_ends {}
set top_ends {}
for {set k 0} {$k < $resistor_count} {incr k} {
    set nets [dict get [lindex $resistors [lindex $resistor_order $k]] nets]
    set side_of [lindex $resistor_sides $k]
    foreach terminal {plus minus} {
        set net [dict get $nets $terminal]
        set strapped 0
        foreach strap $straps {
            lassign $strap left right side
            if {($left == $k || $right == $k) && $side eq [dict get $side_of $terminal] &&
                [strap_net $net]} {
                set strapped 1
            }
        }
        if {$strapped} continue
        if {[dict get $side_of $terminal] eq "bottom"} {
            lappend bottom_ends [list $k $net]
        } else {
            lappend top_ends [list $k $net]
        }
    }
}
set top_ends [lsort -integer -decreasing -index 0 $top_ends]
set lane_count [llength $top_ends]

proc resistor_x {k} {
    global resistor_x0 resistor_pitch resistor_half_w
    return [expr {$resistor_x0 + $k * $resistor_pitch + $resistor_half_w}]
}

proc resistor_columns {} {
    global bottom_ends top_ends resistor_width resistor_x0 pitch
    set columns {}
    foreach end $bottom_ends {
        lappend columns [list [resistor_x [lindex $end 0]] [lindex $end 1]]
    }
    set lane 0
    foreach end $top_ends {
        lappend columns [list [expr {$resistor_x0 + $resistor_width + 120 + $lane * $pitch}] [lindex $end 1]]
        incr lane
    }
    return $columns
}

proc mim_column_x {j} {
    global mim_x0 mim_pitch_x plate_max
    return [expr {$mim_x0 + $plate_max + $j * $mim_pitch_x}]
}

proc mim_columns_of {} {
    global grid mim_columns ground
    set columns {}
    for {set r 0} {$r < [llength $grid]} {incr r} {
        for {set j 0} {$j < [llength [lindex $grid $r]]} {incr j} {
            set cap [lindex $grid $r $j]
            set centre [mim_column_x $j]
            lappend columns [list [top_lead_x $centre $r $j] [dict get $cap nets plus]]
            lappend columns [list [bottom_lead_x $centre $r $j] [dict get $cap nets minus]]
        }
    }
    for {set j 0} {$j < $mim_columns} {incr j} {
        foreach x [shield_lead_xs [mim_column_x $j] $j] {
            lappend columns [list $x $ground]
        }
    }
    return $columns
}

proc columns_clash {columns} {
    global pitch
    set sorted [lsort -integer -index 0 $columns]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] xa na
        lassign [lindex $sorted $i] xb nb
        if {$xb - $xa < $pitch && $na ne $nb} {return 1}
    }
    return 0
}

# Centre the two arrays, then nudge the MIM array clear of the resistor columns
set block_width [expr {max($resistor_width + ($lane_count > 0 ? 120 + $lane_count * $pitch : 0), $mim_width)}]
set resistor_x0 [expr {($block_width - $resistor_width) / 2}]
set centred [expr {($block_width - $mim_width) / 2}]
set mim_x0 $centred
for {set step 0} {$step < 400} {incr step} {
    set mim_x0 [expr {$centred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 8}]
    if {![columns_clash [concat [resistor_columns] [mim_columns_of]]]} break
}
if {[columns_clash [concat [resistor_columns] [mim_columns_of]]]} {
    fail "no MIM array position keeps its columns clear of the resistor columns"
}
set block_left [expr {min(0, $mim_x0, $resistor_x0)}]
set block_right [expr {max($block_width, $mim_x0 + $mim_width, $resistor_x0 + $resistor_width)}]

# Place the resistor units and their straps
set head_low [expr {$resistor_y - $head_y}]
set head_high [expr {$resistor_y + $head_y}]
for {set k 0} {$k < $resistor_count} {incr k} {
    set unit [lindex $resistors [lindex $resistor_order $k]]
    add_instance $resistor_cell top:[dict get $unit label] [resistor_x $k] $resistor_y
}
foreach strap $straps {
    lassign $strap left right side
    set y [expr {$side eq "top" ? $head_high : $head_low}]
    add_rect m1 [expr {[resistor_x $left] - $head_half_w}] [expr {$y - 30}] \
        [expr {[resistor_x $right] + $head_half_w}] [expr {$y + 30}]
}

# Stack vias from Metal1 up to Metal4 with tall middle pads for their minimum area
proc add_stack {x y} {
    add_via1 $x $y
    add_rect m2 [expr {$x - 30}] [expr {$y - 70}] [expr {$x + 30}] [expr {$y + 70}]
    add_via2 $x $y
    add_rect m3 [expr {$x - 30}] [expr {$y - 70}] [expr {$x + 30}] [expr {$y + 70}]
    add_via3 $x $y
}

foreach end $bottom_ends {
    lassign $end k net
    set x [resistor_x $k]
    add_stack $x $head_low
    lappend top_pins [list $net $x $head_low]
}
set lane 0
foreach end $top_ends {
    lassign $end k net
    set x [resistor_x $k]
    set lane_y [expr {$head_high + 130 + $lane * $pitch}]
    set column [expr {$resistor_x0 + $resistor_width + 120 + $lane * $pitch}]
    add_via1 $x $head_high
    add_rect m2 [expr {$x - 30}] $head_high [expr {$x + 30}] [expr {$lane_y + 30}]
    add_rect m2 [expr {$x - 30}] [expr {$lane_y - 30}] [expr {$column + 30}] [expr {$lane_y + 30}]
    add_via2 $column $lane_y
    add_rect m3 [expr {$column - 30}] [expr {$lane_y - 70}] [expr {$column + 30}] [expr {$lane_y + 70}]
    add_via3 $column $lane_y
    lappend top_pins [list $net $column $lane_y]
    incr lane
}

# Place the MIM units and lead both plates out
# Under each unit, a TopMetal1 tab takes the top plate down through TopVia1
# onto a Metal5 island that runs outwards to its Via4, 1.12 um from the top
# plate contact. The bottom plate drops on the other side and runs out to its
# Via4, 0.81 um from any MIM (MIM.i), 0.35 um below the plate to leave no
# Metal5 notch. Each row takes its own Metal4 columns.
for {set r 0} {$r < [llength $grid]} {incr r} {
    set row_y [expr {$mim_base + $plate_max + $r * $mim_pitch_y}]
    for {set j 0} {$j < $mim_columns} {incr j} {
        set cap [lindex $grid $r $j]
        set cell [mim_cell [dict get $cap w]]
        set plate [dict get $mim_cells $cell plate]
        set contact [dict get $mim_cells $cell contact]
        set centre [mim_column_x $j]
        add_instance $cell top:[dict get $cap name]_r${r}c$j $centre $row_y
        set bottom [expr {$row_y - $plate}]
        set island_top [expr {$row_y + [dict get $mim_cells $cell island_top]}]
        set island_bottom [expr {$island_top - 124}]
        set side [lead_side $j]
        set top_x [top_lead_x $centre $r $j]
        set bottom_x [bottom_lead_x $centre $r $j]
        add_rect m6 [expr {$centre - 164}] [expr {$island_bottom - 64}] [expr {$centre + 164}] [expr {$row_y - $contact + 100}]
        add_rect via5 [expr {$centre - 62}] $island_bottom [expr {$centre + 62}] $island_top
        add_rect m5 [expr {$top_x - $side * 30}] $island_bottom [expr {$centre + $side * 62}] $island_top
        add_via4 $top_x [expr {$island_top - 62}]
        add_rect m5 [expr {$centre + $side * 140}] [expr {$bottom - 130}] [expr {$centre + $side * 200}] [expr {$bottom + 10}]
        add_rect m5 [expr {$centre + $side * 140}] [expr {$bottom - 130}] [expr {$bottom_x + $side * 30}] [expr {$bottom - 70}]
        add_via4 $bottom_x [expr {$bottom - 100}]
        lappend top_pins [list [dict get $cap nets plus] $top_x [expr {$island_top - 62}]]
        lappend top_pins [list [dict get $cap nets minus] $bottom_x [expr {$bottom - 100}]]
        set shield_top [expr {$island_top + 100}]
    }
}

# Record the ground shields beside the top plate columns
# They run from above the last row's leads down to the floating band, where
# they are drawn once its tracks are placed.
set shield_columns {}
for {set j 0} {$j < $mim_columns} {incr j} {
    foreach x [shield_lead_xs [mim_column_x $j] $j] {
        lappend shield_columns [list $x $shield_top]
    }
}
set block_height 0
if {$resistor_count > 0} {
    set block_height [expr {$resistor_y + $resistor_half_h + 36 + 100 + $lane_count * $pitch + ($lane_count > 0 ? 130 : 0)}]
}
if {[llength $grid] > 0} {
    set block_height [expr {max($block_height, $mim_base + [llength $grid] * $mim_pitch_y)}]
}
puts "$cell_prefix: top block [format %.2f [expr {($block_right - $block_left) / 200.0}]] x\
 [format %.2f [expr {$block_height / 200.0}]] um, [llength $top_pins] pins"

# Build the device rows
# A row starts with its substrate tap: a p+ strip joined to the guard ring
# under NMOS rows, an n+ strip in the row's n-well under PMOS rows, wired to
# the supply through a via column after the last device.
set row_left 100
set row_limit [expr {max($block_right - $block_left, $minimum_row_width)}]
set tap_low 0
set tap_high 120
set device_gap 48

proc row_base {kind} {
    return [expr {$kind eq "pmos" ? 280 : 220}]
}

proc place_row {kind members} {
    global mos_cells row_left device_gap ground supply strap_sources
    set base [row_base $kind]
    set rail [expr {$kind eq "nmos" ? $ground : $supply}]
    set cursor $row_left
    set items {}
    set pins {}
    set straps {}
    set top $base
    foreach unit $members {
        set cell [mos_cell $kind [dict get $unit w] [dict get $unit l]]
        set geometry [dict get $mos_cells $cell]
        lassign [dict get $geometry footprint] x1 y1 x2 y2
        set x [expr {$cursor - $x1}]
        set y [expr {$base - $y1}]
        lappend items [list $unit $cell $x $y]
        dict for {terminal point} [dict get $geometry pins] {
            lassign $point px py
            set net [dict get $unit nets $terminal]
            if {$strap_sources && $terminal eq "s" && $net eq $rail} {
                lappend straps [list [expr {$x + $px}] [expr {$y + $py}]]
                continue
            }
            lappend pins [list $net [expr {$x + $px}] [expr {$y + $py}]]
        }
        set cursor [expr {$x + $x2 + $device_gap}]
        set top [expr {max($top, $base + $y2 - $y1)}]
    }
    set right [expr {$cursor - $device_gap}]
    set tap_x ""
    if {$kind eq "pmos"} {
        set tap_x [expr {$right + 80}]
        lappend pins [list $supply $tap_x 120]
        set right [expr {$tap_x + 30}]
    }
    return [dict create kind $kind items $items pins $pins straps $straps right $right top $top tap_x $tap_x]
}

proc row_width {kind members} {
    global row_left
    return [expr {[dict get [place_row $kind $members] right] - $row_left}]
}

# Split a group into rows no wider than the limit
# With row_pairs set, the NMOS and PMOS groups are cut together in the
# circuit's order into an NMOS row over a PMOS row, so that the two halves
# of a gate sit in neighbouring rows and most trunks span two rows only.
set zones {}
foreach {group kind} {front nmos nmos nmos pmos pmos last_pmos pmos last nmos} {
    if {$row_pairs && $group in {nmos pmos}} {
        if {$group eq "pmos"} continue
        set pair [dict create nmos {} pmos {}]
        foreach unit [dict get $groups middle] {
            set unit_kind [dict get $unit kind]
            set row [dict get $pair $unit_kind]
            if {[llength $row] > 0 && [row_width $unit_kind [concat $row [list $unit]]] > $row_limit} {
                foreach pair_kind {nmos pmos} {
                    if {[llength [dict get $pair $pair_kind]] > 0} {
                        lappend zones [place_row $pair_kind [dict get $pair $pair_kind]]
                    }
                }
                set pair [dict create nmos {} pmos {}]
            }
            dict lappend pair $unit_kind $unit
        }
        foreach pair_kind {nmos pmos} {
            if {[llength [dict get $pair $pair_kind]] > 0} {
                lappend zones [place_row $pair_kind [dict get $pair $pair_kind]]
            }
        }
        continue
    }
    set members [dict get $groups $group]
    set row {}
    foreach unit $members {
        if {[llength $row] > 0 && [row_width $kind [concat $row [list $unit]]] > $row_limit} {
            lappend zones [place_row $kind $row]
            set row {}
        }
        lappend row $unit
    }
    if {[llength $row] > 0} {
        lappend zones [place_row $kind $row]
    }
}
foreach zone $zones {
    puts "$cell_prefix: [dict get $zone kind] row [format %.2f [expr {([dict get $zone right] - $row_left) / 200.0}]] um:\
 [lmap item [dict get $zone items] {dict get [lindex $item 0] label}]"
}
set zone_count [llength $zones]
set content_right [expr {$row_left + $block_right - $block_left}]
foreach zone $zones {
    set content_right [expr {max($content_right, [dict get $zone right])}]
}
set width [expr {$content_right + 100}]
set block_shift [expr {$row_left - $block_left}]
puts "$cell_prefix: $zone_count device rows, content [format %.2f [expr {$width / 200.0}]] um wide"

# Gather the pins of every zone
# Zone 0 also takes the top block's columns, which come down on Metal4.
set zone_pins {}
for {set z 0} {$z < $zone_count} {incr z} {
    lappend zone_pins [dict get [lindex $zones $z] pins]
}
set top_columns {}
foreach pin $top_pins {
    lassign $pin net x y
    lappend top_columns [list $net [expr {$x + $block_shift}] $y]
}

# Decide which nets need a track in which zone
# Ground leaves every zone into the guard ring; ports leave through the cell's
# side on Metal3, outputs to the right and the rest to the left. Without an
# outputs list from the cell script, a port that meets only drains is an output.
proc port_side {net} {
    global devices outputs
    if {[info exists outputs]} {
        return [expr {$net in $outputs ? "right" : "left"}]
    }
    foreach device $devices {
        if {[dict get $device kind] ni {nmos pmos}} continue
        dict for {terminal value} [dict get $device nets] {
            if {$value eq $net && $terminal ne "d"} {return left}
        }
    }
    return right
}
set net_zones [dict create]
for {set z 0} {$z < $zone_count} {incr z} {
    foreach pin [lindex $zone_pins $z] {
        dict set net_zones [lindex $pin 0] $z 1
    }
}
foreach column $top_columns {
    dict set net_zones [lindex $column 0] 0 1
}
set exits [dict create]
foreach port $port_order {
    if {$port eq $ground} continue
    if {![dict exists $net_zones $port]} {
        fail "port $port reaches no device"
    }
    set best ""
    set best_count -1
    foreach z [lsort -integer [dict keys [dict get $net_zones $port]]] {
        set count 0
        foreach pin [lindex $zone_pins $z] {
            if {[lindex $pin 0] eq $port} {incr count}
        }
        if {$count > $best_count} {
            set best $z
            set best_count $count
        }
    }
    dict set exits $port [list $best [port_side $port]]
}

# Choose a Metal4 trunk column for every net that spans zones
# Trunks keep clear of the top block's columns and of every trunk that shares
# a zone with them; the widest spans choose first.
set trunks [dict create]
set blocked {}
foreach column $top_columns {lappend blocked [list [lindex $column 1] 0 0]}
set spanning {}
dict for {net zone_set} $net_zones {
    if {$net eq $ground || [dict size $zone_set] < 2} continue
    set zone_list [lsort -integer [dict keys $zone_set]]
    lappend spanning [list $net [lindex $zone_list 0] [lindex $zone_list end]]
}
foreach span [lsort -decreasing -command {apply {{a b} {
    expr {([lindex $a 2] - [lindex $a 1]) - ([lindex $b 2] - [lindex $b 1])}
}}} $spanning] {
    lassign $span net first last
    set xs {}
    for {set z 0} {$z < $zone_count} {incr z} {
        foreach pin [lindex $zone_pins $z] {
            if {[lindex $pin 0] eq $net} {lappend xs [lindex $pin 1]}
        }
    }
    foreach column $top_columns {
        if {[lindex $column 0] eq $net} {lappend xs [lindex $column 1]}
    }
    set preferred [expr {int([tcl::mathop::+ {*}$xs] / [llength $xs])}]

    # Keep a floating net's trunk off the shields too, because it starts in the band
    set others $blocked
    if {$net in $floating && $first == 0} {
        foreach column $shield_columns {
            lappend others [list [expr {[lindex $column 0] + $block_shift}] 0 0]
        }
    }
    set chosen ""
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$preferred + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 8}]
        if {$x < $row_left || $x > $content_right} continue
        set free 1
        foreach other $others {
            lassign $other other_x other_first other_last
            if {abs($x - $other_x) < $pitch && $first <= $other_last && $other_first <= $last} {
                set free 0
                break
            }
        }
        if {$free} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        fail "no free trunk column for $net"
    }
    dict set trunks $net $chosen
    lappend blocked [list $chosen $first $last]
}
puts "$cell_prefix: [dict size $trunks] trunks"

# Pack the tracks of every zone
# Every wire in a zone is a Metal2 column, a Metal3 track or a Metal4 column,
# and a net owns its column, so tracks need no vertical order: intervals
# are packed left edge first. Floating nodes take a band above the devices,
# one track each and all of one length, between ground shields that run to
# the ring. The other tracks lie below the devices, which are lifted clear of
# them, so no other wire runs between a floating pin and its track and every
# column from the top block crosses all floating tracks alike.
set ring_inner_left [expr {-$ring_gap}]
set ring_inner_right [expr {$width + $ring_gap}]
set ring_left_x [expr {$ring_inner_left - 60}]
set ring_right_x [expr {$ring_inner_right + 60}]
set edge_left [expr {$ring_inner_left - 120}]
set edge_right [expr {$ring_inner_right + 120}]
set zone_tracks {}
for {set z 0} {$z < $zone_count} {incr z} {
    set spans [dict create]
    foreach pin [lindex $zone_pins $z] {
        dict lappend spans [lindex $pin 0] [lindex $pin 1]
    }
    if {$z == 0} {
        foreach column $top_columns {
            dict lappend spans [lindex $column 0] [lindex $column 1]
        }
    }
    set intervals {}
    dict for {net xs} $spans {
        if {[dict get $connections $net] < 2 && $net ni $port_order} continue
        if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net]}
        if {$net eq $ground} {lappend xs $ring_left_x}
        if {[dict exists $exits $net] && [lindex [dict get $exits $net] 0] == $z} {
            lappend xs [expr {[lindex [dict get $exits $net] 1] eq "left" ? $edge_left + 30 : $edge_right - 30}]
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 30}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 30}]
        if {$high - $low < 120} {set high [expr {$low + 120}]}
        lappend intervals [list $net $low $high]
    }
    set ends {}
    set tracks [dict create]
    set shielded [lsort -index 0 [lmap interval $intervals {
        if {[lindex $interval 0] in $floating} {set interval} else continue
    }]]
    set band_count 0
    if {[llength $shielded] > 0} {
        set start [lindex $shielded 0 1]
        set reach [lindex $shielded 0 2]
        foreach interval $shielded {
            set start [expr {min($start, [lindex $interval 1])}]
            set reach [expr {max($reach, [lindex $interval 2])}]
        }
        set shield_reach $reach
        if {$z == 0} {
            foreach column $shield_columns {
                set shield_reach [expr {max($shield_reach, [lindex $column 0] + $block_shift + 30)}]
            }
        }
        for {set k 0} {$k <= [llength $shielded]} {incr k} {
            dict set tracks shield$k [list [expr {2 * $k}] [expr {$ring_left_x - 30}] $shield_reach band]
            if {$k == [llength $shielded]} break
            dict set tracks [lindex $shielded $k 0] [list [expr {2 * $k + 1}] $start $reach band]
        }
        set band_count [expr {2 * [llength $shielded] + 1}]
    }
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net low high
        if {$net in $floating} continue
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 50 <= $low} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net [list $chosen $low $high]
    }

    # Lift the devices clear of the lower tracks and place the band above them
    set zone [lindex $zones $z]
    set lift 0
    set band_base 0
    if {$band_count > 0} {
        set lowest 1e9
        foreach pin [dict get $zone pins] {
            if {[lindex $pin 0] in $floating} {
                set lowest [expr {min($lowest, [lindex $pin 2])}]
            }
        }
        set lift [expr {max(0, 50 + $pitch * [llength $ends] + 60 - $lowest)}]
        set band_base [expr {$lift + [dict get $zone top] + 100}]
    }
    dict set zone lift $lift
    lset zones $z $zone
    lappend zone_tracks [dict create tracks $tracks count [llength $ends] \
        band_count $band_count band_base $band_base]
}

# Stack the zones
# A zone is tall enough for its devices plus 0.8 um, which also keeps an
# n-well 0.5 um from the next row's p+ tap, and for its tracks.
set zone_bottoms {}
set y 0
for {set z [expr {$zone_count - 1}]} {$z >= 0} {incr z -1} {
    set zone [lindex $zones $z]
    set count [dict get [lindex $zone_tracks $z] count]
    set height [expr {max([dict get $zone lift] + [dict get $zone top] + 160, 140 + $pitch * ($count - 1))}]
    set band_count [dict get [lindex $zone_tracks $z] band_count]
    if {$band_count > 0} {
        set height [expr {[dict get [lindex $zone_tracks $z] band_base] + $pitch * ($band_count - 1) + 100}]
    }
    set zone_bottoms [linsert $zone_bottoms 0 $y]
    set y [expr {$y + $height}]
}
set block_bottom $y
set height [expr {$block_bottom + $block_height}]

proc track_y {z net} {
    global zone_bottoms zone_tracks pitch
    set track [dict get [lindex $zone_tracks $z] tracks $net]
    if {[lindex $track 3] eq "band"} {
        set base [dict get [lindex $zone_tracks $z] band_base]
    } else {
        set base 50
    }
    return [expr {[lindex $zone_bottoms $z] + $base + $pitch * [lindex $track 0]}]
}

# Move the top block into place above the zones
for {set i $block_shapes_from} {$i < [llength $shapes]} {incr i} {
    lassign [lindex $shapes $i] layer x1 y1 x2 y2
    lset shapes $i [list $layer {*}[shift [list $x1 $y1 $x2 $y2] $block_shift $block_bottom]]
}
for {set i $block_instances_from} {$i < [llength $instances]} {incr i} {
    lassign [lindex $instances $i] cell name x y orientation
    lset instances $i [list $cell $name [expr {$x + $block_shift}] [expr {$y + $block_bottom}] $orientation]
}

# Tie a ground track to the ring on the left
set ring_ties {}
proc tie_to_ring {y} {
    global ring_left_x ring_ties
    add_via1 $ring_left_x $y
    add_rect m2 [expr {$ring_left_x - 30}] [expr {$y - 70}] [expr {$ring_left_x + 30}] [expr {$y + 70}]
    add_via2 $ring_left_x $y
    lappend ring_ties $y
}

# Draw the zones
for {set z 0} {$z < $zone_count} {incr z} {
    set zone [lindex $zones $z]
    set bottom [expr {[lindex $zone_bottoms $z] + [dict get $zone lift]}]
    set kind [dict get $zone kind]

    # Draw the row's tap
    if {$kind eq "nmos"} {
        add_rect psd $edge_left [expr {$bottom + $tap_low}] $edge_right [expr {$bottom + $tap_high}]
        add_rect m1 $edge_left [expr {$bottom + $tap_low}] $edge_right [expr {$bottom + $tap_high}]
        add_rect psc [expr {$ring_inner_left + 60}] [expr {$bottom + 44}] \
            [expr {$ring_inner_right - 60}] [expr {$bottom + 76}]
    } else {
        set tap_x [dict get $zone tap_x]
        add_rect nwell [expr {$row_left - 100}] $bottom [expr {$tap_x + 130}] [expr {$bottom + [dict get $zone top] + 70}]
        add_rect nsd [expr {$row_left - 40}] [expr {$bottom + 60}] [expr {$tap_x + 30}] [expr {$bottom + 180}]
        add_rect m1 [expr {$row_left - 40}] [expr {$bottom + 60}] [expr {$tap_x + 30}] [expr {$bottom + 180}]
        add_rect nsc $row_left [expr {$bottom + 104}] $tap_x [expr {$bottom + 136}]

        # Join the n-well to a PMOS row below that is closer than the 0.62 um of NW.b
        set next [expr {$z + 1}]
        if {$next < $zone_count && [dict get [lindex $zones $next] kind] eq "pmos"} {
            set below [lindex $zones $next]
            set below_top [expr {[lindex $zone_bottoms $next] + [dict get $below lift] + [dict get $below top] + 70}]
            if {$bottom - $below_top < 124} {
                add_rect nwell [expr {$row_left - 100}] $below_top \
                    [expr {min($tap_x, [dict get $below tap_x]) + 130}] $bottom
            }
        }
    }

    # Place the devices and widen their metal for the vias
    foreach item [dict get $zone items] {
        lassign $item unit cell x y
        add_instance $cell [dict get $unit label] $x [expr {$bottom + $y}] 90
        foreach rect [dict get $mos_cells $cell extras] {
            add_rect m1 {*}[shift $rect $x [expr {$bottom + $y}]]
        }
    }

    # Strap the rail sources down to the row's tap on Metal1
    # A source lies on the lower strip, so its strap passes no other metal of the device.
    set tap_top [expr {$bottom + ($kind eq "nmos" ? $tap_high : 180)}]
    foreach strap [dict get $zone straps] {
        lassign $strap x y
        add_rect m1 [expr {$x - 30}] [expr {$tap_top - 30}] [expr {$x + 30}] [expr {$bottom + $y + 30}]
    }

    # Run each pin up or down its column to its track
    set tracks [dict get [lindex $zone_tracks $z] tracks]
    foreach pin [dict get $zone pins] {
        lassign $pin net x y
        set y [expr {$bottom + $y}]
        add_via1 $x $y
        if {![dict exists $tracks $net]} continue
        set ty [track_y $z $net]
        set low [expr {min($y, $ty) - 30}]
        set high [expr {max($y, $ty) + 30}]
        if {$high - $low < 140} {
            set middle [expr {($low + $high) / 2}]
            set low [expr {$middle - 70}]
            set high [expr {$middle + 70}]
        }
        add_rect m2 [expr {$x - 30}] $low [expr {$x + 30}] $high
        add_via2 $x $ty
    }

    # Cover the devices under the floating band with a ground plane
    # Metal3 is free between the lower tracks and the band, so the plane keeps
    # the Metal4 columns that cross the row off the floating pins and gates.
    # It keeps the 0.24 um spacing of wide Metal3 to the tracks around it.
    set band_count [dict get [lindex $zone_tracks $z] band_count]
    if {$band_count > 0} {
        set plane_low [expr {[lindex $zone_bottoms $z] + 50 + $pitch * ([dict get [lindex $zone_tracks $z] count] - 1) + 90}]
        set plane_high [expr {[track_y $z shield0] - 90}]
        set plane_right [lindex [dict get $tracks shield0] 2]
        add_rect m3 [expr {$ring_left_x - 30}] $plane_low $plane_right $plane_high
        tie_to_ring [expr {($plane_low + $plane_high) / 2}]
    }

    # Draw the tracks and tie ground to the ring
    dict for {net track} $tracks {
        lassign $track index low high
        set ty [track_y $z $net]
        add_rect m3 $low [expr {$ty - 30}] $high [expr {$ty + 30}]
        if {$net eq $ground || [string match shield* $net]} {
            tie_to_ring $ty
        }
    }
}

# Join ring ties whose Metal2 pads are closer than the 0.21 um of M2.b
set ring_ties [lsort -integer $ring_ties]
for {set i 1} {$i < [llength $ring_ties]} {incr i} {
    set low [lindex $ring_ties [expr {$i - 1}]]
    set high [lindex $ring_ties $i]
    if {$high - $low < 182} {
        add_rect m2 [expr {$ring_left_x - 30}] $low [expr {$ring_left_x + 30}] $high
    }
}

# Bring the top block's columns down to zone 0
foreach column $top_columns {
    lassign $column net x y
    set tracks [dict get [lindex $zone_tracks 0] tracks]
    if {![dict exists $tracks $net]} continue
    set ty [track_y 0 $net]
    add_rect m4 [expr {$x - 30}] [expr {$ty - 30}] [expr {$x + 30}] [expr {$block_bottom + $y + 30}]
    add_via3 $x $ty
}

# Draw the shields beside the top plate columns
# Each runs down across the floating band and takes a Via3 onto every
# shield track it crosses.
set band_count [dict get [lindex $zone_tracks 0] band_count]
if {$band_count > 0} {
    set shield_ys {}
    for {set k 0} {$k < $band_count} {incr k 2} {
        lappend shield_ys [track_y 0 shield[expr {$k / 2}]]
    }
    foreach column $shield_columns {
        lassign $column x top
        set x [expr {$x + $block_shift}]
        add_rect m4 [expr {$x - 30}] [expr {[tcl::mathfunc::min {*}$shield_ys] - 30}] \
            [expr {$x + 30}] [expr {$block_bottom + $top}]
        foreach ty $shield_ys {add_via3 $x $ty}
    }
}

# Draw the trunks
dict for {net x} $trunks {
    set ys {}
    dict for {z present} [dict get $net_zones $net] {
        if {[dict exists [lindex $zone_tracks $z] tracks $net]} {
            lappend ys [track_y $z $net]
        }
    }
    if {[llength $ys] < 2} continue
    add_rect m4 [expr {$x - 30}] [expr {[tcl::mathfunc::min {*}$ys] - 30}] \
        [expr {$x + 30}] [expr {[tcl::mathfunc::max {*}$ys] + 30}]
    foreach ty $ys {add_via3 $x $ty}
}

# Draw the guard ring
# A closed p+ ring, 0.6 um wide under a Metal1 ring, with a contact row
# along every side, holds every device; the NMOS row taps join it.
proc draw_guard_ring {} {
    global edge_left edge_right ring_inner_left ring_inner_right ring_gap height
    set inner_low [expr {-$ring_gap}]
    set outer_low [expr {$inner_low - 120}]
    set inner_high [expr {$height + $ring_gap}]
    set outer_high [expr {$inner_high + 120}]
    foreach layer {psd m1} {
        add_rect $layer $edge_left $outer_low $ring_inner_left $outer_high
        add_rect $layer $ring_inner_right $outer_low $edge_right $outer_high
        add_rect $layer $edge_left $outer_low $edge_right $inner_low
        add_rect $layer $edge_left $inner_high $edge_right $outer_high
    }
    add_rect psc [expr {$edge_left + 44}] [expr {$outer_low + 44}] [expr {$ring_inner_left - 44}] [expr {$outer_high - 44}]
    add_rect psc [expr {$ring_inner_right + 44}] [expr {$outer_low + 44}] [expr {$edge_right - 44}] [expr {$outer_high - 44}]
    add_rect psc [expr {$ring_inner_left + 60}] [expr {$outer_low + 44}] [expr {$ring_inner_right - 60}] [expr {$inner_low - 44}]
    add_rect psc [expr {$ring_inner_left + 60}] [expr {$inner_high + 44}] [expr {$ring_inner_right - 60}] [expr {$outer_high - 44}]
}
draw_guard_ring

# Label the ports at the cell's sides
foreach port $port_order {
    if {$port eq $ground} {
        set middle [expr {$height / 2}]
        add_port $port m1 $edge_left [expr {$middle - 30}] $ring_inner_left [expr {$middle + 30}] inout ground
        continue
    }
    lassign [dict get $exits $port] z side
    set ty [track_y $z $port]
    set x [expr {$side eq "left" ? $edge_left : $edge_right - 60}]
    if {$port eq $supply} {
        add_port $port m3 $x [expr {$ty - 30}] [expr {$x + 60}] [expr {$ty + 30}] inout power
    } elseif {$side eq "right"} {
        add_port $port m3 $x [expr {$ty - 30}] [expr {$x + 60}] [expr {$ty + 30}] output signal
    } else {
        add_port $port m3 $x [expr {$ty - 30}] [expr {$x + 60}] [expr {$ty + 30}] input signal
    }
}

# Paint the top cell
set dx [expr {-$edge_left}]
set dy [expr {$ring_gap + 120}]
paint_cell $cell_prefix $dx $dy
label_ports $port_order $dx $dy

# Write the views
write_views $cell_prefix $generator [expr {$edge_right - $edge_left}] [expr {$height + 2 * $dy}]
quit -noprompt
