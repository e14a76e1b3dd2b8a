# Monitor top-level layout

source tool/layout/common.tcl
set top_cell brownout
set generator tool/layout/brownout.tcl

proc fail {message} {
    puts stderr "brownout: $message"
    exit 1
}

# Routing grid
# Wires are 0.3 um wide on a 0.52 um pitch and keep 0.25 um from other nets.
# A pad that carries no wire on its metal is 0.7 um long, for the 0.144 um2
# minimum area of Metal2 to Metal5.
set half 30
set pitch 104
set clear 50
set margin 20
set long_pad 70

proc to_internal {microns} {
    return [expr {int(round($microns * 200))}]
}

# Read a sub-cell's size and pin rectangles from its LEF abstract
proc read_abstract {cell} {
    set path build/lef/$cell.lef
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set metals {Metal1 m1 Metal2 m2 Metal3 m3 Metal4 m4 Metal5 m5}
    set width ""
    set height ""
    set pins [dict create]
    set obstructions {}
    set pin ""
    set in_obstruction 0
    set layer ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            SIZE {
                set width [to_internal [lindex $words 1]]
                set height [to_internal [lindex $words 3]]
            }
            PIN {set pin [lindex $words 1]}
            OBS {
                set pin ""
                set in_obstruction 1
            }
            END {
                if {[lindex $words 1] eq $pin} {set pin ""}
                set in_obstruction 0
            }
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$in_obstruction && [dict exists $metals $layer]} {
                    lappend obstructions [list [dict get $metals $layer] \
                        {*}[lmap value [lrange $words 1 4] {to_internal $value}]]
                }
                if {$pin eq ""} continue
                if {![dict exists $metals $layer]} {
                    fail "$path: pin $pin lies on $layer, which the top level does not route"
                }
                dict lappend pins $pin [list [dict get $metals $layer] \
                    {*}[lmap value [lrange $words 1 4] {to_internal $value}]]
            }
        }
    }
    if {$width eq "" || [dict size $pins] == 0} {
        fail "$path holds no SIZE or no pins"
    }
    return [dict create width $width height $height pins $pins obstructions $obstructions]
}

# Orientations in Magic's names, as the matrix that maps a child's x y
set matrices {
    0   {1 0 0 1}
    180 {-1 0 0 -1}
    90h {0 -1 -1 0}
}

proc transform {orientation x y} {
    global matrices
    lassign [dict get $matrices $orientation] a b c d
    return [list [expr {$a * $x + $b * $y}] [expr {$c * $x + $d * $y}]]
}

# Turn a layer rectangle of a sub-cell and move it by dx dy
proc move {rect orientation dx dy} {
    lassign $rect layer x1 y1 x2 y2
    lassign [transform $orientation $x1 $y1] ax ay
    lassign [transform $orientation $x2 $y2] bx by
    return [list $layer [expr {min($ax, $bx) + $dx}] [expr {min($ay, $by) + $dy}] \
        [expr {max($ax, $bx) + $dx}] [expr {max($ay, $by) + $dy}]]
}

# Place a sub-cell with the lower-left corner of its turned outline at x y
# Its pins are kept in top-cell coordinates for the routing.
proc place {instance x y orientation} {
    global abstracts cell_of placed obstructions
    set cell [dict get $cell_of $instance]
    set abstract [dict get $abstracts $cell]
    set width [dict get $abstract width]
    set height [dict get $abstract height]
    set xs {}
    set ys {}
    foreach {corner_x corner_y} [list 0 0 $width 0 0 $height $width $height] {
        lassign [transform $orientation $corner_x $corner_y] tx ty
        lappend xs $tx
        lappend ys $ty
    }
    set dx [expr {$x - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {$y - [tcl::mathfunc::min {*}$ys]}]
    set pins [dict create]
    dict for {port rects} [dict get $abstract pins] {
        dict set pins $port [lmap rect $rects {move $rect $orientation $dx $dy}]
    }
    foreach rect [dict get $abstract obstructions] {
        lappend obstructions [list $instance {*}[move $rect $orientation $dx $dy]]
    }
    set box [list $x $y [expr {$x + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}] \
        [expr {$y + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]]
    dict set placed $instance [dict create box $box pins $pins]
    add_instance $cell $instance $dx $dy [expr {$orientation eq "0" ? "" : $orientation}]
    puts "brownout: $instance $cell at [format %.3f [expr {$x / 200.0}]] [format %.3f [expr {$y / 200.0}]] um,\
 orientation $orientation"
}

proc box_of {instance} {
    global placed
    return [dict get $placed $instance box]
}

# Find the port of an instance that carries a net
proc port_on {instance net} {
    global net_of
    dict for {port port_net} [dict get $net_of $instance] {
        if {$port_net eq $net} {return $port}
    }
    fail "$instance has no port on $net"
}

# Return a pin as layer x1 y1 x2 y2, checking its metal and the side it touches
proc pin {instance net layer side} {
    global placed cell_of
    set port [port_on $instance $net]
    set rects [dict get $placed $instance pins $port]
    if {[llength $rects] != 1} {
        fail "$instance port $port has [llength $rects] rectangles, expected one"
    }
    set rect [lindex $rects 0]
    lassign [box_of $instance] bx1 by1 bx2 by2
    lassign $rect pin_layer x1 y1 x2 y2
    set touches [dict create left [expr {$x1 == $bx1}] right [expr {$x2 == $bx2}] \
        bottom [expr {$y1 == $by1}] top [expr {$y2 == $by2}]]
    if {$pin_layer ne $layer || ![dict get $touches $side]} {
        fail "[dict get $cell_of $instance] port $port is on $pin_layer at $x1 $y1 $x2 $y2,\
 but the floorplan expects it on $layer at the $side side"
    }
    return $rect
}

proc middle {low high} {
    return [expr {($low + $high) / 2}]
}

proc pin_x {rect} {return [middle [lindex $rect 1] [lindex $rect 3]]}
proc pin_y {rect} {return [middle [lindex $rect 2] [lindex $rect 4]]}

# Wiring, recorded by net for the spacing report
set wiring {}
set obstructions {}

proc wire {net layer x1 y1 x2 y2} {
    global wiring
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] \
        x1 y1 x2 y2
    add_rect $layer $x1 $y1 $x2 $y2
    lappend wiring [list $net $layer $x1 $y1 $x2 $y2]
}

proc hwire {net layer xa xb y} {
    global half
    wire $net $layer [expr {min($xa, $xb) - $half}] [expr {$y - $half}] \
        [expr {max($xa, $xb) + $half}] [expr {$y + $half}]
}

proc vwire {net layer x ya yb} {
    global half
    wire $net $layer [expr {$x - $half}] [expr {min($ya, $yb) - $half}] \
        [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
}

# Place one cut from Metal(level) to the metal above, with 0.3 um pads
# The metals named in long get a 0.7 um pad along x.
proc via {net level x y {long {}}} {
    global half long_pad
    foreach layer [list m$level m[expr {$level + 1}]] {
        set reach [expr {$layer in $long ? $long_pad : $half}]
        wire $net $layer [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]
    }
    add_rect via$level [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# Tie a ground bridge on Metal3 down to a guard ring on Metal1
proc ring_tie {net x y} {
    global half long_pad
    via $net 1 $x $y
    wire $net m2 [expr {$x - $half}] [expr {$y - $long_pad}] [expr {$x + $half}] [expr {$y + $long_pad}]
    via $net 2 $x $y
}

# Draw a metal plate less its holes
# The plate is cut on the grid of all hole edges and the pieces outside
# every hole are painted; Magic merges them again.
proc plate {net layer rect holes} {
    lassign $rect px1 py1 px2 py2
    set xs [list $px1 $px2]
    set ys [list $py1 $py2]
    foreach hole $holes {
        lassign $hole hx1 hy1 hx2 hy2
        foreach x [list $hx1 $hx2] {
            if {$x > $px1 && $x < $px2} {lappend xs $x}
        }
        foreach y [list $hy1 $hy2] {
            if {$y > $py1 && $y < $py2} {lappend ys $y}
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set y1 [lindex $ys $j]
        set y2 [lindex $ys $j+1]
        set start ""
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set x1 [lindex $xs $i]
            set x2 [lindex $xs $i+1]
            set inside 0
            foreach hole $holes {
                lassign $hole hx1 hy1 hx2 hy2
                if {$x1 >= $hx1 && $x2 <= $hx2 && $y1 >= $hy1 && $y2 <= $hy2} {set inside 1}
            }
            if {!$inside && $start eq ""} {set start $x1}
            if {$inside && $start ne ""} {
                wire $net $layer $start $y1 $x1 $y2
                set start ""
            }
        }
        if {$start ne ""} {wire $net $layer $start $y1 [lindex $xs end] $y2}
    }
}

# Distance between two rectangles
proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $ax1 - $bx2, $bx1 - $ax2)}]
    set dy [expr {max(0, $ay1 - $by2, $by1 - $ay2)}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# Stop with status 1 on any error, because Magic exits with 0 when a script fails
set status [catch {
    puts "brownout: start"
    drc off
    units internal
    snap internal
    addpath build/mag

    # Remove the old views
    file delete build/gds/brownout.gds build/lef/brownout.lef build/mag/brownout.mag
    file mkdir build/mag build/gds build/lef

    # Read the connectivity from the tool
    source tool/brownout.tcl
    source tool/comparator.tcl
    source tool/clockgen.tcl
    source tool/flag.tcl
    source tool/views/xschem.tcl
    set port_order [brownout::ports]
    set cell_of [dict create]
    set net_of [dict create]
    set pins_of_net [dict create]
    foreach {instance cell nets} [brownout::cells] {
        set cell_ports [xschem::cell_ports $cell]
        if {[llength $cell_ports] != [llength $nets]} {
            fail "$instance $cell has [llength $cell_ports] ports but [llength $nets] nets"
        }
        dict set cell_of $instance $cell
        foreach port $cell_ports net $nets {
            dict set net_of $instance $port $net
            dict lappend pins_of_net $net [list $instance $port]
        }
    }

    # Find the instance of every sub-cell
    set instance_of [dict create]
    dict for {instance cell} $cell_of {
        dict set instance_of [string map {brownout_ ""} $cell] $instance
    }
    foreach role {divider comparator clockgen flag} {
        if {![dict exists $instance_of $role]} {
            fail "tool/brownout.tcl places no brownout_$role"
        }
        set $role [dict get $instance_of $role]
    }

    # Read the supply and ground of every sub-cell
    set supply [dict get $net_of $divider vdd]
    set ground [dict get $net_of $divider vss]
    dict for {instance port_nets} $net_of {
        if {[dict get $port_nets vdd] ne $supply || [dict get $port_nets vss] ne $ground} {
            fail "$instance is not on the supply $supply and ground $ground of the others"
        }
    }

    # Sort the other nets by the cells and ports they join
    set roles [dict create]
    dict for {net members} $pins_of_net {
        if {$net in [list $supply $ground]} continue
        set joined [lsort -unique [lmap member $members {
            string map {brownout_ ""} [dict get $cell_of [lindex $member 0]]
        }]]
        if {$net in $port_order} {lappend joined port}
        switch -- [lsort $joined] {
            {clockgen comparator} {dict lappend roles clock $net}
            {comparator divider} {dict lappend roles tap $net}
            {comparator flag port} {dict lappend roles reference $net}
            {comparator flag} {dict lappend roles output $net}
            {divider flag} {dict lappend roles feedback $net}
            {clockgen port} {dict lappend roles clock_input $net}
            {flag port} {dict lappend roles flag_output $net}
            {divider port} {dict lappend roles trim $net}
            default {fail "no route is planned for net $net, which joins [join $joined {, }]"}
        }
    }
    foreach role {tap reference feedback clock_input flag_output} {
        if {![dict exists $roles $role] || [llength [dict get $roles $role]] != 1} {
            fail "the floorplan expects exactly one $role net"
        }
        set $role [lindex [dict get $roles $role] 0]
    }
    foreach role {clock output trim} {
        set ${role}_nets [expr {[dict exists $roles $role] ? [dict get $roles $role] : {}}]
    }
    puts "brownout: clocks $clock_nets, tap $tap, reference $reference"

    # Read the built sub-cells
    set abstracts [dict create]
    dict for {instance cell} $cell_of {
        dict set abstracts $cell [read_abstract $cell]
    }

    # Place the clock generator above its tracks
    # Turned a quarter and mirrored, it has its phases on the lower side and
    # clk at the upper left, near the cell's left side.
    set clock_count [llength $clock_nets]
    set clockgen_y [expr {$margin + 2 * $half + ($clock_count - 1) * $pitch + $clear}]
    place $clockgen $margin $clockgen_y 90h
    lassign [box_of $clockgen] clockgen_x1 clockgen_y1 clockgen_x2 clockgen_y2

    # Place the divider above, with the tap at its lower right corner
    # The middle supply track runs the whole width between clk and the
    # divider, so clk's edges do not reach the divider's string.
    set clock_input_y [expr {$clockgen_y2 + $clear}]
    set middle_y [expr {$clock_input_y + $pitch}]
    set divider_y [expr {$middle_y + $half + $clear}]
    place $divider $margin $divider_y 180
    lassign [box_of $divider] divider_x1 divider_y1 divider_x2 divider_y2
    set tap_pin [pin $divider $tap m2 right]
    set tap_stack_x [expr {$divider_x2 + $long_pad + $clear}]

    # Place the comparator right of the clock columns and the supply column
    set first_column [expr {$clockgen_x2 + $clear + $half}]
    set supply_column [expr {max($first_column + $clock_count * $pitch + 20,
                                 $tap_stack_x + $long_pad + $clear + $half)}]
    set comparator_x [expr {$supply_column + $half + 42}]
    place $comparator $comparator_x $margin 0
    lassign [box_of $comparator] comparator_x1 comparator_y1 comparator_x2 comparator_y2

    # Place the flag right of the output columns
    set output_count [llength $output_nets]
    set first_output [expr {$comparator_x2 + $clear + $half}]
    set flag_supply_column [expr {$first_output + $output_count * $pitch + 20}]
    set flag_x [expr {$flag_supply_column + $half + 42}]
    place $flag $flag_x $margin 0
    lassign [box_of $flag] flag_x1 flag_y1 flag_x2 flag_y2

    # Fix the boundary
    # The top track runs 0.25 um clear of the divider's ground bar.
    set top_track [expr {max($divider_y2, $comparator_y2) + $clear + $half}]
    set width [expr {$flag_x2 + 60}]
    set height [expr {$top_track + $half}]

    # Route the clocks
    # Each phase drops on Metal3, runs on a Metal2 track to its own Metal2
    # column and enters the comparator on Metal3. The rightmost column takes
    # the lowest track, so no track crosses a column.
    set clock_order {}
    foreach net $clock_nets {
        lappend clock_order [list $net [pin_y [pin $comparator $net m3 left]]]
    }
    set clock_order [lsort -integer -index 1 $clock_order]
    set k 0
    foreach entry $clock_order {
        set net [lindex $entry 0]
        set column [expr {$first_column + $k * $pitch}]
        set track [expr {$margin + $half + ($clock_count - 1 - $k) * $pitch}]
        set source_x [pin_x [pin $clockgen $net m3 bottom]]
        set target_y [lindex $entry 1]
        wire $net m3 [expr {$source_x - $half}] [expr {$track - $half}] [expr {$source_x + $half}] \
            [expr {$clockgen_y1 + $half}]
        via $net 2 $source_x $track
        hwire $net m2 $source_x $column $track
        vwire $net m2 $column $track $target_y
        via $net 2 $column $target_y
        hwire $net m3 $column $comparator_x1 $target_y
        incr k
    }

    # Route the supply
    set comparator_supply_y [pin_y [pin $comparator $supply m3 left]]
    set clockgen_supply_x [pin_x [pin $clockgen $supply m3 top]]
    set divider_supply [pin $divider $supply m2 right]
    set divider_supply_y [pin_y $divider_supply]
    set flag_supply_y [pin_y [pin $flag $supply m3 left]]
    set supply_track [expr {$comparator_y1 + 100}]
    vwire $supply m2 $supply_column $supply_track $divider_supply_y
    via $supply 2 $supply_column $comparator_supply_y
    hwire $supply m3 $supply_column $comparator_x1 $comparator_supply_y
    wire $supply m3 [expr {$clockgen_supply_x - $half}] [expr {$clockgen_y2 - $half}] \
        [expr {$clockgen_supply_x + $half}] $middle_y
    hwire $supply m3 [expr {$margin + $half}] $supply_column $middle_y
    via $supply 2 $supply_column $middle_y
    hwire $supply m2 [expr {$divider_x2 - 2 * $half}] $supply_column $divider_supply_y
    hwire $supply m2 $supply_column $flag_supply_column $supply_track
    vwire $supply m2 $flag_supply_column $supply_track $flag_supply_y
    via $supply 2 $flag_supply_column $flag_supply_y
    hwire $supply m3 $flag_supply_column $flag_x1 $flag_supply_y
    set supply_port_x [expr {$comparator_x1 + 300}]
    wire $supply m2 [expr {$supply_port_x - $half}] 0 [expr {$supply_port_x + $half}] $supply_track
    add_port $supply m2 [expr {$supply_port_x - $half}] 0 [expr {$supply_port_x + $half}] [expr {2 * $half}] \
        inout power

    # Route the ground
    # The clock generator's ring ties up to the ground plate, a Metal3 bridge
    # joins the comparator's right ring to the flag's and to the plate, and a
    # Metal2 path over the top joins the divider's ground bar to the
    # comparator's upper ring. Ties stay off the comparator's left ring, which
    # holds ring ties of its own whose cuts would merge with new ones.
    set ring_left [expr {$clockgen_x2 - 2 * $half}]
    set comparator_tie_x [expr {$comparator_x1 + 300}]
    foreach y [list [middle $clockgen_y1 $clockgen_y2] [expr {$clockgen_y2 - 5 * $half}]] {
        ring_tie $ground $ring_left $y
        wire $ground m3 [expr {$ring_left - $half}] [expr {$y - $long_pad}] [expr {$ring_left + $half}] \
            [expr {$y + $long_pad}]
        via $ground 3 $ring_left $y
    }
    set flag_bridge_y [expr {$flag_y2 - 2 * $half}]
    ring_tie $ground [expr {$comparator_x2 - 2 * $half}] $flag_bridge_y
    ring_tie $ground [expr {$flag_x1 + 2 * $half}] $flag_bridge_y
    hwire $ground m3 [expr {$comparator_x2 - 2 * $half}] [expr {$flag_x1 + 2 * $half}] $flag_bridge_y
    set bar [pin $divider $ground m2 top]
    set bar_x [pin_x $bar]
    vwire $ground m2 $bar_x [expr {$divider_y2 - $half}] $top_track
    hwire $ground m2 $bar_x $comparator_tie_x $top_track
    vwire $ground m2 $comparator_tie_x $top_track [expr {$comparator_y2 - 2 * $half}]
    via $ground 1 $comparator_tie_x [expr {$comparator_y2 - 2 * $half}]
    add_port $ground m2 [expr {$bar_x - $half}] [expr {$top_track - $half}] [expr {$bar_x + $half}] $height \
        inout ground

    # Route the comparator's outputs to the flag
    set output_order {}
    foreach net $output_nets {
        lappend output_order [list $net [pin_y [pin $comparator $net m3 right]] [pin_y [pin $flag $net m3 left]]]
    }
    set output_order [lsort -integer -index 1 $output_order]
    set runs [list [list $flag_supply_y $flag_supply_column $flag_x1]]
    set k 0
    foreach entry $output_order {
        lassign $entry net source_y target_y
        set column [expr {$first_output + $k * $pitch}]
        lappend runs [list $source_y $comparator_x2 $column] [list $target_y $column $flag_x1]
        hwire $net m3 $comparator_x2 $column $source_y
        via $net 2 $column $source_y
        vwire $net m2 $column $source_y $target_y
        via $net 2 $column $target_y
        hwire $net m3 $column $flag_x1 $target_y
        incr k
    }

    # Check that no two Metal3 runs beside the flag share a height
    foreach a $runs {
        foreach b $runs {
            if {$a eq $b} continue
            if {abs([lindex $a 0] - [lindex $b 0]) < $pitch &&
                    min([lindex $a 2], [lindex $b 2]) > max([lindex $a 1], [lindex $b 1])} {
                fail "two output runs meet at [expr {[lindex $a 0] / 200.0}] um beside the flag"
            }
        }
    }

    # Route the tap and the reference on Metal5
    # They land on their pins 0.9 um inside the comparator's edge, clear of its
    # Metal4, so no top-level Metal3 runs beside them. The ground plate on
    # Metal4 lies between them and every clock wire they pass over.
    set stack_x [expr {$comparator_x1 + 180}]
    set tap_y [pin_y [pin $comparator $tap m3 left]]
    set reference_y [pin_y [pin $comparator $reference m3 left]]
    if {$reference_y >= $tap_y} {
        fail "the floorplan expects the comparator's $reference pin below its $tap pin"
    }
    set divider_tap_y [pin_y $tap_pin]
    hwire $tap m2 [pin_x $tap_pin] $tap_stack_x $divider_tap_y
    via $tap 2 $tap_stack_x $divider_tap_y {m3}
    via $tap 3 $tap_stack_x $divider_tap_y {m3 m4}
    via $tap 4 $tap_stack_x $divider_tap_y {m4}
    hwire $tap m5 $tap_stack_x $stack_x $divider_tap_y
    vwire $tap m5 $stack_x $divider_tap_y $tap_y
    via $tap 3 $stack_x $tap_y {m4}
    via $tap 4 $stack_x $tap_y {m4}

    # Run the reference along the comparator's lower ring to the flag
    set reference_track [expr {$comparator_y1 + 200}]
    set flag_reference_y [pin_y [pin $flag $reference m3 left]]
    set flag_stack_x [expr {$flag_x1 + 180}]
    set reference_column [middle $comparator_x2 $flag_x1]
    via $reference 3 $stack_x $reference_y {m4}
    via $reference 4 $stack_x $reference_y {m4}
    vwire $reference m5 $stack_x $reference_y $reference_track
    hwire $reference m5 $stack_x $reference_column $reference_track
    vwire $reference m5 $reference_column $reference_track $flag_reference_y
    hwire $reference m5 $reference_column $flag_stack_x $flag_reference_y
    via $reference 4 $flag_stack_x $flag_reference_y {m4}
    via $reference 3 $flag_stack_x $flag_reference_y {m4}

    # Label the reference at the lower side
    set reference_port_x [expr {$comparator_x1 + 600}]
    vwire $reference m5 $reference_port_x [expr {$half}] $reference_track
    add_port $reference m5 [expr {$reference_port_x - $half}] 0 [expr {$reference_port_x + $half}] \
        [expr {2 * $half}] input signal

    # Draw the ground plate on Metal4
    # It covers the clock channel up to above the tap's run, a strip under the
    # reference along the comparator's lower ring and the channel beside the
    # flag, with holes around the Metal4 pads of the tap and the reference.
    # The hole at the comparator's pins reaches only 0.22 um above and below
    # the pads, so the plate still covers the neighbouring clock pins.
    set plate_edge [expr {$comparator_x1 + 320}]
    set hole_reach [expr {$long_pad + $clear}]
    plate $ground m4 [list [expr {$clockgen_x2 - 100}] $comparator_y1 $plate_edge \
                          [expr {$divider_tap_y + 200}]] \
        [list [list [expr {$stack_x - $hole_reach}] [expr {$reference_y - $half - 44}] \
                  $plate_edge [expr {$tap_y + $half + 44}]] \
              [list [expr {$tap_stack_x - $hole_reach}] [expr {$divider_tap_y - $half - $clear}] \
                  [expr {$tap_stack_x + $hole_reach}] [expr {$divider_tap_y + $half + $clear}]]]
    set strip_right [expr {$comparator_x2 - 600}]
    plate $ground m4 [list $plate_edge $comparator_y1 $strip_right [expr {$comparator_y1 + 390}]] {}
    set flag_plate_edge [expr {$flag_x1 + 320}]
    plate $ground m4 [list $strip_right $comparator_y1 $flag_plate_edge $flag_y2] \
        [list [list [expr {$flag_stack_x - $hole_reach}] [expr {$flag_reference_y - $half - $clear}] \
                  $flag_plate_edge [expr {$flag_reference_y + $half + $clear}]]]
    via $ground 3 [expr {$comparator_x2 + 4 * $half}] $flag_bridge_y

    # Route the feedback over the top
    # It comes down to the flag on Metal4, right of the flag's own Metal4.
    set feedback_x [pin_x [pin $divider $feedback m1 top]]
    set flag_feedback_y [pin_y [pin $flag $feedback m3 right]]
    set feedback_column [expr {$flag_x2 - 120}]
    vwire $feedback m1 $feedback_x [expr {$divider_y2 - $half}] $top_track
    via $feedback 1 $feedback_x $top_track {m2}
    via $feedback 2 $feedback_x $top_track {m2}
    hwire $feedback m3 $feedback_x $feedback_column $top_track
    vwire $feedback m4 $feedback_column $flag_feedback_y $top_track
    via $feedback 3 $feedback_column $top_track
    via $feedback 3 $feedback_column $flag_feedback_y

    # Bring the trim inputs up to the top side
    foreach net $trim_nets {
        set x [pin_x [pin $divider $net m1 top]]
        vwire $net m1 $x [expr {$divider_y2 - $half}] $top_track
        via $net 1 $x $top_track {m2}
        add_port $net m2 [expr {$x - $half}] [expr {$top_track - $half}] [expr {$x + $half}] $height \
            input signal
    }

    # Bring clk out to the left side under the middle supply track
    set clock_input_x [pin_x [pin $clockgen $clock_input m3 top]]
    if {$clock_input_x + $half + $clear > $clockgen_supply_x - $half} {
        fail "the clock generator's $clock_input pin is not left of its supply pin"
    }
    wire $clock_input m3 [expr {$clock_input_x - $half}] [expr {$clockgen_y2 - $half}] \
        [expr {$clock_input_x + $half}] [expr {$clock_input_y + $half}]
    wire $clock_input m3 0 [expr {$clock_input_y - $half}] [expr {$clock_input_x + $half}] \
        [expr {$clock_input_y + $half}]
    add_port $clock_input m3 0 [expr {$clock_input_y - $half}] [expr {2 * $half}] [expr {$clock_input_y + $half}] \
        input signal

    # Bring the flag's output out to the right side
    set flag_output_y [pin_y [pin $flag $flag_output m3 right]]
    wire $flag_output m3 [expr {$flag_x2 - $half}] [expr {$flag_output_y - $half}] $width \
        [expr {$flag_output_y + $half}]
    add_port $flag_output m3 $flag_x2 [expr {$flag_output_y - $half}] $width [expr {$flag_output_y + $half}] \
        output signal

    # Check the wiring against the sub-cells' own metal
    # A resized sub-cell can grow into a channel, so every top-level wire from
    # Metal2 up must keep 0.21 um from the obstructions in its LEF.
    foreach shape $wiring {
        lassign $shape net layer
        if {$layer eq "m1"} continue
        foreach obstruction $obstructions {
            lassign $obstruction instance obstruction_layer
            if {$obstruction_layer ne $layer} continue
            if {[distance [lrange $shape 2 5] [lrange $obstruction 2 5]] < 42} {
                fail "$net on $layer at [lrange $shape 2 5] comes within 0.21 um of $instance's own $layer"
            }
        }
    }
    puts "brownout: wiring clear of the sub-cells' obstructions"

    # Paint the cell and label its ports
    paint_cell $top_cell 0 0
    label_ports $port_order 0 0
    write_views $top_cell $generator $width $height
    puts "brownout: area [format %.1f [expr {$width * $height / 40000.0}]] um2"

    # Report how close the tap and reference wiring come to the clock wiring
    # Only wires on the same metal or one metal apart are counted, because the
    # ground plate lies between Metal5 and the clock wiring on Metal2 and Metal3.
    set metals {m1 m2 m3 m4 m5}
    set clock_lines [concat $clock_nets [list $clock_input]]
    foreach span {0 1} {set nearest($span) 1e9}
    foreach analog $wiring {
        if {[lindex $analog 0] ni [list $tap $reference]} continue
        foreach clock $wiring {
            if {[lindex $clock 0] ni $clock_lines} continue
            set span [expr {abs([lsearch $metals [lindex $analog 1]] - [lsearch $metals [lindex $clock 1]])}]
            if {$span > 1} continue
            set nearest($span) [expr {min($nearest($span), [distance [lrange $analog 2 5] [lrange $clock 2 5]])}]
        }
    }
    puts "brownout: $tap and $reference keep [format %.2f [expr {$nearest(0) / 200.0}]] um from clock wiring\
 on the same metal and [format %.2f [expr {$nearest(1) / 200.0}]] um on the next metal"
} message options]
if {$status} {
    fail [dict get $options -errorinfo]
}
quit -noprompt
