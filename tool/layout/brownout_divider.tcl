# Brown-out divider layout

puts "brownout_divider: start"
drc off
units internal
snap internal

source tool/layout/common.tcl

# Read sizes
read_sizes brownout_divider
set divider [dict get $sizes divider]

set unit_w_um [micron_text [dict get $divider unit_w]]
set unit_l_um [micron_text [dict get $divider unit_l]]
if {abs([dict get $divider unit_l] * 1e8 - round([dict get $divider unit_l] * 1e8)) > 1e-6} {
    puts "brownout_divider: note: unit_l is off the 10 nm grid and will be snapped"
}
set top_units [dict get $divider top_units]
set fixed_units [dict get $divider fixed_units]
set hyst_units [dict get $divider hyst_units]
set trim_units [dict get $divider trim_units]
set switch_nf [dict get $divider switch_nf]
set switch_l_um [micron_text [dict get $divider switch_l]]

# Draw switch_w as switch_nf fingers on the 10 nm grid
# The generator's w is one finger and netgen adds parallel fingers, so the
# layout matches the schematic's total w with ng fingers.
set finger_nm [expr {[dict get $divider switch_w] * 1e9 / $switch_nf}]
set finger_nm [expr {int(round($finger_nm / 10.0)) * 10}]
set finger_w_um [format %.3f [expr {$finger_nm / 1000.0}]]
set drawn_w [expr {$finger_nm * $switch_nf * 1e-9}]
if {abs($drawn_w - [dict get $divider switch_w]) > 1e-3 * [dict get $divider switch_w]} {
    puts "brownout_divider: note: switch width drawn as $switch_nf x $finger_w_um um"
}

set bottom_units [expr {$fixed_units + $hyst_units}]
foreach count $trim_units {incr bottom_units $count}
puts "brownout_divider: unit $unit_w_um x $unit_l_um um, top $top_units, bottom $bottom_units"
puts "brownout_divider: switch $switch_nf x $finger_w_um / $switch_l_um um"

# Name the tap nodes and their gates from vss upward
set tap_nodes {}
set tap_gates {}
set count 0
for {set i 0} {$i < [llength $trim_units]} {incr i} {
    incr count [lindex $trim_units $i]
    lappend tap_nodes [list t[expr {$i + 1}] $count]
    lappend tap_gates trim$i
}
incr count $hyst_units
lappend tap_nodes [list h $count]
lappend tap_gates hyst

file mkdir build/mag build/gds build/lef

# Draw the resistor unit
set unit_cell brownout_divider_unit
load $unit_cell
box values 0 0 0 0
sg13g2::rhigh_draw [dict merge [sg13g2::rhigh_defaults] \
    [dict create w $unit_w_um l $unit_l_um bar 0 guard 0 vias 0]]
save_view $unit_cell
set unit_box [cell_box]
set unit_half_w [expr {([lindex $unit_box 2] - [lindex $unit_box 0]) / 2}]
set unit_half_h [expr {([lindex $unit_box 3] - [lindex $unit_box 1]) / 2}]
set head_rects [lsort -integer -index 1 [mag_rects $unit_cell polycont]]
set head_top [lindex $head_rects end]
set head_y [expr {([lindex $head_top 1] + [lindex $head_top 3]) / 2}]
set head_half_w 0
foreach rect [mag_rects $unit_cell metal1] {
    if {[lindex $rect 1] < $head_y && [lindex $rect 3] > $head_y} {
        set head_half_w [expr {max($head_half_w, abs([lindex $rect 0]), abs([lindex $rect 2]))}]
    }
}
puts "brownout_divider: unit cell [expr {2 * $unit_half_w}] x [expr {2 * $unit_half_h}] internal, heads at +-$head_y"

# Draw the switch
set switch_cell brownout_divider_switch
load $switch_cell
box values 0 0 0 0
sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] \
    [dict create w $finger_w_um l $switch_l_um nf $switch_nf \
         topc 0 botc 1 viagate 0 guard 0]]
save_view $switch_cell
set switch_box [cell_box]
set strips [lsort -integer -index 0 [mag_rects $switch_cell ndiffc]]
set gate_pads [lsort -integer -index 0 [mag_rects $switch_cell polycont]]
puts "brownout_divider: switch cell $switch_box, [llength $strips] strips"

# Array pitch
# Keep the units 0.3 um apart so that pSD, SalBlock and EXTBlock merge
# across the array instead of leaving slots narrower than their spacing rules.
set slots_per_row 24
set gap 60
set pitch_x [expr {2 * $unit_half_w + $gap}]
set pitch_y [expr {2 * $unit_half_h + $gap}]
set implant_margin 36

# Size the row groups
set rows_top [expr {($top_units + $slots_per_row - 1) / $slots_per_row}]
set rows_bottom [expr {($bottom_units + $slots_per_row - 1) / $slots_per_row}]
set row_count [expr {$rows_top + $rows_bottom}]

# Spread spare slots over mirrored row pairs, outermost first, one at each end
proc spare_slots {rows row_count spares} {
    set result [dict create]
    foreach r $rows {dict set result $r {0 0}}
    set pairs {}
    foreach r [lsort -integer $rows] {
        set mirror [expr {$row_count - 1 - $r}]
        if {$r < $mirror && [lsearch $rows $mirror] >= 0} {
            lappend pairs [list $r $mirror]
        } elseif {$r == $mirror} {
            lappend pairs [list $r]
        }
    }
    set singles [lmap r $rows {
        set mirror [expr {$row_count - 1 - $r}]
        if {$r != $mirror && [lsearch $rows $mirror] < 0} {set r} else continue
    }]
    while {$spares > 0} {
        set placed 0
        foreach group [concat $pairs [lmap r $singles {list $r}]] {
            set need [expr {2 * [llength $group]}]
            if {$spares >= $need} {
                foreach r $group {
                    lassign [dict get $result $r] left right
                    dict set result $r [list [expr {$left + 1}] [expr {$right + 1}]]
                }
                incr spares -$need
                set placed 1
            }
        }
        if {!$placed} {
            # Give an odd remainder point-symmetrically, left low and right high
            foreach group [concat $pairs [lmap r $singles {list $r}]] {
                foreach r $group {
                    if {$spares == 0} break
                    lassign [dict get $result $r] left right
                    if {$r < $row_count / 2} {incr left} else {incr right}
                    dict set result $r [list $left $right]
                    incr spares -1
                }
            }
        }
    }
    return $result
}

proc moments {rows spares row_count slots} {
    set centre [expr {($row_count - 1) / 2.0}]
    set total 0.0
    set first 0.0
    set second 0.0
    foreach r $rows {
        lassign [dict get $spares $r] left right
        set units [expr {$slots - $left - $right}]
        set y [expr {$r - $centre}]
        set total [expr {$total + $units}]
        set first [expr {$first + $units * $y}]
        set second [expr {$second + $units * $y * $y}]
    }
    return [list [expr {$first / $total}] [expr {$second / $total}]]
}

proc combinations {items k} {
    if {$k == 0} {return [list {}]}
    if {[llength $items] < $k} {return {}}
    set head [lindex $items 0]
    set rest [lrange $items 1 end]
    set result {}
    foreach tail [combinations $rest [expr {$k - 1}]] {
        lappend result [concat [list $head] $tail]
    }
    return [concat $result [combinations $rest $k]]
}

# Choose the row pattern
# Row 0 holds the vss end, so it always belongs to the bottom string. Among
# the patterns whose centroids agree to within 0.05 of a row pitch, take the
# one whose second moments agree best, which also cancels a curved gradient.
set candidates {}
for {set r 1} {$r < $row_count} {incr r} {lappend candidates $r}
set best {}
foreach top_rows [combinations $candidates $rows_top] {
    set bottom_rows {}
    for {set r 0} {$r < $row_count} {incr r} {
        if {[lsearch $top_rows $r] < 0} {lappend bottom_rows $r}
    }
    set top_spares [spare_slots $top_rows $row_count \
        [expr {$rows_top * $slots_per_row - $top_units}]]
    set bottom_spares [spare_slots $bottom_rows $row_count \
        [expr {$rows_bottom * $slots_per_row - $bottom_units}]]
    set top_m [moments $top_rows $top_spares $row_count $slots_per_row]
    set bottom_m [moments $bottom_rows $bottom_spares $row_count $slots_per_row]
    set first [expr {round(10 * abs([lindex $top_m 0] - [lindex $bottom_m 0]))}]
    set second [expr {abs([lindex $top_m 1] - [lindex $bottom_m 1])}]
    set score [list $first $second \
        [expr {[lindex $top_m 0] - [lindex $bottom_m 0]}]]
    if {$best eq "" || $first < [lindex $best 0 0] ||
        ($first == [lindex $best 0 0] && $second < [lindex $best 0 1] - 1e-9)} {
        set best [list $score $top_rows $bottom_rows \
            [dict merge $top_spares $bottom_spares]]
    }
}
lassign $best best_score top_rows bottom_rows row_spares
set pattern ""
for {set r 0} {$r < $row_count} {incr r} {
    append pattern [expr {[lsearch $top_rows $r] >= 0 ? "A" : "B"}]
}
puts "brownout_divider: rows from the bottom $pattern (A top $top_units, B bottom $bottom_units)"
puts "brownout_divider: centroid offset [format %.4f [lindex $best_score 2]] rows,\
 second-moment mismatch [format %.3f [lindex $best_score 1]] rows^2"

proc opposite {line} {
    return [expr {$line eq "top" ? "bottom" : "top"}]
}

proc row_centre_y {r} {
    global pitch_y
    return [expr {$r * $pitch_y}]
}

proc slot_x {slot} {
    global pitch_x
    return [expr {$slot * $pitch_x}]
}

proc head_line_y {r line} {
    global head_y
    set y [row_centre_y $r]
    return [expr {$line eq "top" ? $y + $head_y : $y - $head_y}]
}

proc unit_slot {r i} {
    global rows slots_per_row
    set row [dict get $rows $r]
    if {[dict get $row side] eq "left"} {
        return [expr {1 + [dict get $row left] + $i}]
    }
    return [expr {$slots_per_row - [dict get $row right] - $i}]
}

proc strap_line {r j} {
    global rows
    set line [dict get $rows $r line]
    return [expr {$j % 2 == 0 ? [opposite $line] : $line}]
}

proc exit_line {r} {
    global rows
    set row [dict get $rows $r]
    set line [dict get $row line]
    return [expr {[dict get $row units] % 2 ? [opposite $line] : $line}]
}

proc exit_side {r} {
    global rows
    return [expr {[dict get $rows $r side] eq "left" ? "right" : "left"}]
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

# Chain the rows and place the taps for one start side and row order
# Returns an empty string when a tap lands on a row end, two taps share a
# column, or a tap's drop to the switches would cross a row end.
proc plan_chain {start_side bottom_order} {
    global rows chain tap_places tap_nodes top_rows row_spares slots_per_row
    set chain {}
    foreach r $bottom_order {lappend chain [list B $r]}
    foreach r [lsort -integer -decreasing $top_rows] {lappend chain [list A $r]}
    set rows [dict create]
    set side $start_side
    foreach link $chain {
        lassign $link string r
        lassign [dict get $row_spares $r] left right
        set units [expr {$slots_per_row - $left - $right}]
        dict set rows $r [dict create string $string units $units left $left \
            right $right side $side line top]
        set side [expr {$side eq "left" ? "right" : "left"}]
    }

    # Locate the taps along the bottom string
    set tap_places {}
    foreach tap $tap_nodes {
        lassign $tap name count
        set before 0
        set place ""
        foreach r $bottom_order {
            set units [dict get $rows $r units]
            if {$count > $before && $count < $before + $units} {
                set place [list $name $r [expr {$count - $before}]]
                break
            }
            incr before $units
        }
        if {$place eq ""} {return ""}
        lappend tap_places $place
    }

    # Face the row-0 taps towards the switches
    set votes 0
    foreach place $tap_places {
        lassign $place name r c
        if {$r == 0} {
            incr votes [expr {($c - 1) % 2 == 0 ? 1 : -1}]
        }
    }
    dict set rows 0 line [expr {$votes >= 0 ? "top" : "bottom"}]

    # Keep every drop in its own column between the active units
    set used {}
    foreach place $tap_places {
        lassign $place name r c
        set column [expr {min([unit_slot $r [expr {$c - 1}]], [unit_slot $r $c])}]
        if {[lsearch $used $column] >= 0} {return ""}
        lappend used $column
        set lowest [expr {[strap_line $r [expr {$c - 1}]] eq "top" ? $r : $r - 1}]
        for {set below 0} {$below <= $lowest} {incr below} {
            set row [dict get $rows $below]
            if {$column < 1 + [dict get $row left] ||
                $column + 1 > $slots_per_row - [dict get $row right]} {
                return ""
            }
        }
    }
    return ok
}

# Chain the rows
# The bottom string climbs from row 0 and the top string comes back down, so
# vtap sits at the top of the array. Try the plain ascending order first and
# fall back to other start sides and row orders only where a tap would clash.
set planned 0
foreach order [permutations [lsort -integer [lrange $bottom_rows 1 end]]] {
    foreach start_side {left right} {
        if {[plan_chain $start_side [concat 0 $order]] ne ""} {
            set planned 1
            break
        }
    }
    if {$planned} break
}
if {!$planned} {
    puts stderr "brownout_divider: no row order places every tap where it can be routed"
    exit 1
}
set first_side [dict get $rows 0 side]
puts "brownout_divider: bottom string rows [lmap link $chain {
    if {[lindex $link 0] eq "B"} {lindex $link 1} else continue
}], starting on the $first_side"

# Place the units
set total_slots [expr {$slots_per_row + 2}]
for {set r 0} {$r < $row_count} {incr r} {
    for {set slot 0} {$slot < $total_slots} {incr slot} {
        add_instance $unit_cell r${r}_s$slot [slot_x $slot] [row_centre_y $r]
    }
}

proc head_pad {x y} {
    global head_half_w
    add_rect m1 [expr {$x - $head_half_w}] [expr {$y - 30}] \
        [expr {$x + $head_half_w}] [expr {$y + 30}]
}

# Chain each row serpentine-fashion
dict for {r row} $rows {
    set units [dict get $row units]
    for {set j 0} {$j < $units - 1} {incr j} {
        set xa [slot_x [unit_slot $r $j]]
        set xb [slot_x [unit_slot $r [expr {$j + 1}]]]
        set y [head_line_y $r [strap_line $r $j]]
        add_rect m1 [expr {min($xa, $xb) - $head_half_w}] [expr {$y - 30}] \
            [expr {max($xa, $xb) + $head_half_w}] [expr {$y + 30}]
    }
}

# Tie the dummies to the vss spines
set spine_left_inner [expr {[slot_x 0] - $unit_half_w - 60}]
set spine_left_outer [expr {$spine_left_inner - 80}]
set spine_right_inner [expr {[slot_x [expr {$total_slots - 1}]] + $unit_half_w + 60}]
set spine_right_outer [expr {$spine_right_inner + 80}]
dict for {r row} $rows {
    set last_left [dict get $row left]
    set first_right [expr {$slots_per_row + 1 - [dict get $row right]}]
    foreach line {top bottom} {
        set y [head_line_y $r $line]
        set left_end [expr {[slot_x $last_left] + $head_half_w}]
        set right_end [expr {[slot_x $first_right] - $head_half_w}]
        if {$r == 0 && $line eq [dict get $row line]} {
            # Join the string's vss end to the dummy tie
            set entry_x [slot_x [unit_slot 0 0]]
            if {$first_side eq "left"} {
                set left_end [expr {$entry_x + $head_half_w}]
            } else {
                set right_end [expr {$entry_x - $head_half_w}]
            }
        }
        add_rect m1 $spine_left_inner [expr {$y - 30}] $left_end [expr {$y + 30}]
        add_rect m1 $right_end [expr {$y - 30}] $spine_right_inner [expr {$y + 30}]
    }
}

# Collect the joins between rows
set joins {}
set previous ""
foreach link $chain {
    lassign $link string r
    if {$previous ne ""} {
        set name [expr {[lindex $previous 0] ne $string ? "vtap" : ""}]
        lappend joins [list $name [exit_side [lindex $previous 1]] \
            [lindex $previous 1] [exit_line [lindex $previous 1]] \
            $r [dict get $rows $r line]]
    }
    set previous $link
}
set last_row [lindex $chain end 1]

# Assign side track columns
set columns {left {} right {}}
set placed_joins {}
foreach join [lsort -command {apply {{a b} {
    set ya [expr {min([head_line_y [lindex $a 2] [lindex $a 3]], [head_line_y [lindex $a 4] [lindex $a 5]])}]
    set yb [expr {min([head_line_y [lindex $b 2] [lindex $b 3]], [head_line_y [lindex $b 4] [lindex $b 5]])}]
    expr {$ya - $yb}
}}} $joins] {
    lassign $join name side r1 line1 r2 line2
    set y1 [head_line_y $r1 $line1]
    set y2 [head_line_y $r2 $line2]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set ends [dict get $columns $side]
    set column -1
    for {set c 0} {$c < [llength $ends]} {incr c} {
        if {[lindex $ends $c] + 120 < $low} {
            set column $c
            break
        }
    }
    if {$column < 0} {
        set column [llength $ends]
        lappend ends $high
    } else {
        lset ends $column $high
    }
    dict set columns $side $ends
    lappend placed_joins [list $name $side $r1 $line1 $r2 $line2 $column]
}

proc column_x {side column} {
    global spine_left_outer spine_right_outer
    if {$side eq "left"} {
        return [expr {$spine_left_outer - 90 - 120 * $column}]
    }
    return [expr {$spine_right_outer + 90 + 120 * $column}]
}

proc side_edge {side} {
    global columns
    set count [llength [dict get $columns $side]]
    if {$side eq "left"} {
        return [expr {[column_x left $count] + 30}]
    }
    return [expr {[column_x right $count] - 30}]
}

proc end_unit_x {r which} {
    global rows
    set i [expr {$which eq "entry" ? 0 : [dict get $rows $r units] - 1}]
    return [slot_x [unit_slot $r $i]]
}

proc jog {x y target_x} {
    head_pad $x $y
    add_via1 $x $y
    add_rect m2 $x [expr {$y - 30}] $target_x [expr {$y + 30}]
}

# Route the joins on the side tracks
foreach join $placed_joins {
    lassign $join name side r1 line1 r2 line2 column
    set x_track [column_x $side $column]
    set y1 [head_line_y $r1 $line1]
    set y2 [head_line_y $r2 $line2]
    jog [end_unit_x $r1 exit] $y1 $x_track
    jog [end_unit_x $r2 entry] $y2 $x_track
    add_via2 $x_track $y1
    add_via2 $x_track $y2
    add_rect m3 [expr {$x_track - 30}] $y1 [expr {$x_track + 30}] $y2
    if {$name eq "vtap"} {
        set edge [side_edge $side]
        add_rect m2 $x_track [expr {$y1 - 30}] $edge [expr {$y1 + 30}]
        set label_x [expr {$side eq "left" ? $edge : $edge - 40}]
        add_port vtap m2 $label_x [expr {$y1 - 20}] [expr {$label_x + 40}] [expr {$y1 + 20}] output signal
    }
}

# Bring vdd out at the top string's last row
set vdd_side [exit_side $last_row]
set vdd_y [head_line_y $last_row [exit_line $last_row]]
set edge [side_edge $vdd_side]
jog [end_unit_x $last_row exit] $vdd_y $edge
set label_x [expr {$vdd_side eq "left" ? $edge : $edge - 40}]
add_port vdd m2 $label_x [expr {$vdd_y - 20}] [expr {$label_x + 40}] [expr {$vdd_y + 20}] inout power

# Drop the tap nodes towards the switches
set drops [dict create]
foreach place $tap_places {
    lassign $place name r c
    set slot_a [unit_slot $r [expr {$c - 1}]]
    set slot_b [unit_slot $r $c]
    set x [expr {([slot_x $slot_a] + [slot_x $slot_b]) / 2}]
    set line [strap_line $r [expr {$c - 1}]]
    set y [head_line_y $r $line]
    add_via1 $x $y
    dict set drops $name [list $x $y]
    puts "brownout_divider: tap $name after unit $c of row $r, $line line"
}

# Place the switches
set switch_count [llength $tap_nodes]
set switch_w [expr {[lindex $switch_box 2] - [lindex $switch_box 0]}]
set switch_gap 200
set switch_pitch [expr {$switch_w + $switch_gap}]
set array_centre [expr {([slot_x 0] + [slot_x [expr {$total_slots - 1}]]) / 2}]
set row_span [expr {$switch_count * $switch_pitch - $switch_gap}]
set first_switch_x [expr {$array_centre - $row_span / 2 - [lindex $switch_box 0]}]

set track_count $switch_count
set array_bottom [expr {[row_centre_y 0] - $unit_half_h - $implant_margin}]
set first_track_y [expr {$array_bottom - 120 - 30}]
set channel_bottom [expr {$first_track_y - 120 * ($track_count - 1) - 30}]
set switch_y [expr {$channel_bottom - 100 - 120 - [lindex $switch_box 3]}]
set top_bus_low [expr {$switch_y + [lindex $switch_box 3] + 60}]
set top_bus_high [expr {$top_bus_low + 60}]

set pad_low [expr {min([lindex $gate_pads 0 1], [lindex $gate_pads 0 3])}]
set pad_high [expr {max([lindex $gate_pads 0 1], [lindex $gate_pads 0 3])}]
set gate_bar_low [expr {$switch_y + $pad_low - 5}]
set gate_bar_high [expr {$switch_y + $pad_high + 5}]
set bottom_bus_high [expr {$gate_bar_low - 40}]
set bottom_bus_low [expr {$bottom_bus_high - 60}]
set vss_bus_high [expr {$bottom_bus_low - 80}]
set vss_bus_low [expr {$vss_bus_high - 80}]

# Order the channel tracks
# A drop comes down from the array and a riser comes up from the switches;
# where the two nearly share an x, the drop's track must lie above the riser's.

proc track_order {nodes drops riser_xs} {
    foreach candidate [permutations $nodes] {
        set ok 1
        foreach a $nodes {
            set xa [lindex [dict get $drops $a] 0]
            foreach b $nodes {
                if {$a eq $b} continue
                set xb [dict get $riser_xs $b]
                if {abs($xa - $xb) < 120 && [lsearch $candidate $a] > [lsearch $candidate $b]} {
                    set ok 0
                    break
                }
            }
            if {!$ok} break
        }
        if {$ok} {return $candidate}
    }
    return ""
}

# Find where each node rises from the switch row
# Even switches put their upper node on the top bus and odd switches their
# lower one, so each shared node lies on one bus and every bottom node can
# rise through the gap after its switch.
proc riser_xs {first_x} {
    global switch_count switch_pitch switch_box switch_gap node_names
    set result [dict create]
    for {set k 0} {$k < $switch_count} {incr k} {
        set x [expr {$first_x + $k * $switch_pitch}]
        set node [lindex $node_names [expr {$k + 1}]]
        if {$k + 1 == $switch_count && $k % 2 == 0} {
            dict set result $node $x
        } else {
            dict set result $node [expr {$x + [lindex $switch_box 2] + $switch_gap / 2}]
        }
    }
    return $result
}

set nodes [lmap tap $tap_nodes {lindex $tap 0}]
set node_names [concat vss $nodes]
set centred_x $first_switch_x
set order ""
for {set step 0} {$step <= 2 * $switch_pitch / 20} {incr step} {
    set shift [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 20}]
    set first_switch_x [expr {$centred_x + $shift}]
    set order [track_order $nodes $drops [riser_xs $first_switch_x]]
    if {$order ne ""} break
}
if {$order eq ""} {
    puts stderr "brownout_divider: no switch position and track order keep the drops and risers apart"
    exit 1
}
puts "brownout_divider: switch row shifted by [expr {$shift * 5}] nm, channel tracks from the top: $order"

proc switch_x {k} {
    global first_switch_x switch_pitch
    return [expr {$first_switch_x + $k * $switch_pitch}]
}

# Wire each switch
set risers [dict create]
set rise_at [riser_xs $first_switch_x]
set buses [dict create]
for {set k 0} {$k < $switch_count} {incr k} {
    set x [switch_x $k]
    add_instance $switch_cell sw$k $x $switch_y
    if {$k % 2 == 0} {
        set top_node [lindex $node_names [expr {$k + 1}]]
        set bottom_node [lindex $node_names $k]
    } else {
        set top_node [lindex $node_names $k]
        set bottom_node [lindex $node_names [expr {$k + 1}]]
    }
    for {set s 0} {$s < [llength $strips]} {incr s} {
        lassign [lindex $strips $s] sx1 sy1 sx2 sy2
        set cx [expr {$x + ($sx1 + $sx2) / 2}]
        if {$s % 2 == 0} {
            add_rect m2 [expr {$cx - 20}] [expr {$switch_y + $sy1}] [expr {$cx + 20}] $top_bus_high
            dict lappend buses top:$top_node [expr {$cx - 20}] [expr {$cx + 20}]
        } else {
            add_rect m2 [expr {$cx - 20}] [expr {$switch_y + $sy2}] [expr {$cx + 20}] $bottom_bus_low
            dict lappend buses bottom:$bottom_node [expr {$cx - 20}] [expr {$cx + 20}]
        }
    }
    set pad_left [expr {$x + [lindex $gate_pads 0 0] - 27}]
    set pad_right [expr {$x + [lindex $gate_pads end 2] + 27}]
    add_rect m1 $pad_left $gate_bar_low $pad_right $gate_bar_high
    add_rect m1 [expr {$x - 30}] $vss_bus_low [expr {$x + 30}] $gate_bar_high
    add_port [lindex $tap_gates $k] m1 [expr {$x - 20}] $vss_bus_low \
        [expr {$x + 20}] [expr {$vss_bus_low + 40}] input signal
    if {$k % 2 == 0} {
        dict set risers $top_node [list [dict get $rise_at $top_node] $top_bus_high]
    } else {
        dict set risers $bottom_node [list [dict get $rise_at $bottom_node] $bottom_bus_low]
    }
}

# Draw the switch buses
dict for {key spans} $buses {
    lassign [split $key :] level node
    set low [tcl::mathfunc::min {*}$spans]
    set high [tcl::mathfunc::max {*}$spans]
    if {[dict exists $risers $node]} {
        set rx [lindex [dict get $risers $node] 0]
        set low [expr {min($low, $rx - 30)}]
        set high [expr {max($high, $rx + 30)}]
    }
    if {$level eq "top"} {
        add_rect m2 $low $top_bus_low $high $top_bus_high
    } else {
        add_rect m2 $low $bottom_bus_low $high $bottom_bus_high
    }
}

# Tie switch 0's source to the vss bus
set vss_spans [dict get $buses bottom:vss]
set vss_link_x [expr {[lindex $vss_spans 0] + 20}]
add_rect m2 [expr {$vss_link_x - 20}] $vss_bus_low [expr {$vss_link_x + 20}] $bottom_bus_high

# Route the channel
set t 0
foreach node $order {
    set y [expr {$first_track_y - 120 * $t}]
    lassign [dict get $drops $node] dx dy
    lassign [dict get $risers $node] rx ry
    add_rect m2 [expr {$dx - 30}] $y [expr {$dx + 30}] $dy
    add_rect m2 [expr {$rx - 30}] $ry [expr {$rx + 30}] $y
    add_via2 $dx $y
    add_via2 $rx $y
    add_rect m3 [expr {min($dx, $rx) - 30}] [expr {$y - 30}] [expr {max($dx, $rx) + 30}] [expr {$y + 30}]
    incr t
}

# Run a substrate tap under the vss bus
# Break its Metal1 around the gate stubs; one strip along the whole switch
# row keeps every switch within the 20 um of rule LU.b however wide it grows.
set vss_mid [expr {($vss_bus_low + $vss_bus_high) / 2}]
set tap_left [expr {$spine_left_inner + 60}]
set tap_right [expr {$spine_right_inner - 60}]
add_rect psd $tap_left [expr {$vss_mid - 30}] $tap_right [expr {$vss_mid + 30}]
set edges [list $tap_left]
for {set k 0} {$k < $switch_count} {incr k} {
    lappend edges [expr {[switch_x $k] - 70}] [expr {[switch_x $k] + 70}]
}
lappend edges $tap_right
foreach {left right} $edges {
    add_rect m1 $left [expr {$vss_mid - 30}] $right [expr {$vss_mid + 30}]
    add_rect psc [expr {$left + 20}] [expr {$vss_mid - 16}] [expr {$right - 20}] [expr {$vss_mid + 16}]
    add_via1 [expr {($left + $right) / 2}] $vss_mid
}

# Run the spines down to the vss bus
set top_line [head_line_y [expr {$row_count - 1}] top]
add_rect m1 $spine_left_outer $vss_bus_low $spine_left_inner [expr {$top_line + 30}]
add_rect m1 $spine_right_inner $vss_bus_low $spine_right_outer [expr {$top_line + 30}]
add_via1 [expr {($spine_left_outer + $spine_left_inner) / 2}] $vss_mid
add_via1 [expr {($spine_right_outer + $spine_right_inner) / 2}] $vss_mid
add_rect m2 $spine_left_outer $vss_bus_low $spine_right_outer $vss_bus_high
add_port vss m2 $spine_left_outer $vss_bus_low [expr {$spine_left_outer + 400}] $vss_bus_high \
    inout ground

# Find the cell boundary
set left [side_edge left]
set right [side_edge right]
set bottom $vss_bus_low
set top [expr {[row_centre_y [expr {$row_count - 1}]] + $unit_half_h + $implant_margin}]
set dx [expr {-$left}]
set dy [expr {-$bottom}]

# Paint the top cell
set top_cell brownout_divider
paint_cell $top_cell $dx $dy

# Label the ports
set port_order {vdd vss vtap}
foreach gate $tap_gates {lappend port_order $gate}
label_ports $port_order $dx $dy

# Write the views
write_views $top_cell tool/layout/brownout_divider.tcl [expr {$right - $left}] [expr {$top - $bottom}]
quit -noprompt
