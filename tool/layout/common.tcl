# Layout generator helpers

# Read the sizes file, from $SIZES when set
proc read_sizes {generator} {
    global sizes
    set path build/brownout/sizes.tcl
    if {[info exists ::env(SIZES)] && $::env(SIZES) ne ""} {
        set path $::env(SIZES)
    }
    if {![file readable $path]} {
        puts stderr "$generator: cannot read sizes file $path"
        exit 1
    }
    uplevel #0 [list source $path]
    puts "$generator: sizes from $path"
    return $path
}

proc micron_text {metres} {
    return [format %.3f [expr {$metres * 1e6}]]
}

proc save_view {name} {
    cellname filepath $name build/mag
    save
}

# Read one layer's rectangles from a saved view, in internal units
# Magic writes a view in lambda (two internal units) unless a magscale line
# says otherwise, and drops that line whenever every coordinate allows it.
proc mag_rects {name layer} {
    set rects {}
    set current ""
    set scale 2.0
    set handle [open build/mag/$name.mag]
    foreach line [split [read $handle] \n] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {2.0 * [lindex $line 1] / [lindex $line 2]}]
        }
        if {[regexp {^<< (\S+) >>$} $line -> current]} {
            continue
        }
        if {$current eq $layer && [lindex $line 0] eq "rect"} {
            lappend rects [lmap value [lrange $line 1 4] {
                expr {int(round($value * $scale))}
            }]
        }
    }
    close $handle
    return $rects
}

proc cell_box {} {
    select top cell
    set values [box values]
    select clear
    return $values
}

# Shape lists, painted at the end with the cell's lower-left at the origin
set shapes {}
set instances {}
set ports {}

proc add_rect {layer x1 y1 x2 y2} {
    global shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# Place a cut with 0.3 um pads on the metals below and above it
proc add_via {cut lower upper x y} {
    add_rect $lower [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    add_rect $upper [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    add_rect $cut [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc add_via1 {x y} {add_via via1 m1 m2 $x $y}
proc add_via2 {x y} {add_via via2 m2 m3 $x $y}
proc add_via3 {x y} {add_via via3 m3 m4 $x $y}
proc add_via4 {x y} {add_via via4 m4 m5 $x $y}

# Place a subcell; orientation is Magic's, such as 90 for a quarter turn clockwise
proc add_instance {cell name x y {orientation ""}} {
    global instances
    lappend instances [list $cell $name $x $y $orientation]
}

proc add_port {name layer x1 y1 x2 y2 class use} {
    global ports
    lappend ports [list $name $layer $x1 $y1 $x2 $y2 $class $use]
}

# Paint the instances and shapes into the top cell, shifted by dx dy
# Contacts go in after the layers they join, so that Magic keeps them whole.
proc paint_cell {top_cell dx dy} {
    global instances shapes
    load $top_cell
    foreach instance $instances {
        lassign $instance cell name x y orientation
        box values 0 0 0 0
        if {$orientation eq ""} {
            getcell $cell child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
        } else {
            getcell $cell $orientation child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
        }
        identify $name
    }
    select clear
    set order {nwell m1 m2 m3 m4 m5 m6 psd nsd psc nsc via1 via2 via3 via4 via5}
    foreach shape $shapes {
        if {[lsearch $order [lindex $shape 0]] < 0} {
            error "paint_cell: no paint order for layer [lindex $shape 0]"
        }
    }
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape shape_layer x1 y1 x2 y2
            if {$shape_layer ne $layer} continue
            box values [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            paint $layer
        }
    }
}

# Label the ports and number them in the subcircuit's order
proc label_ports {port_order dx dy} {
    global ports
    foreach port $ports {
        lassign $port name layer x1 y1 x2 y2 class use
        box values [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        label $name c $layer
        select area label
        port make [expr {[lsearch -exact $port_order $name] + 1}]
        port class $class
        port use $use
        select clear
    }
}

# Fix the boundary, then write the view, the GDS and the LEF abstract
proc write_views {top_cell generator width height} {
    property FIXED_BBOX "0 0 $width $height"
    box values 0 0 $width $height
    puts "$top_cell: cell [format %.3f [expr {$width / 200.0}]] x [format %.3f [expr {$height / 200.0}]] um"
    save_view $top_cell
    gds write build/gds/$top_cell.gds
    lef write build/lef/$top_cell.lef -hide

    # Name the generator on the LEF's first line
    set channel [open build/lef/$top_cell.lef r]
    set abstract [read $channel]
    close $channel
    set channel [open build/lef/$top_cell.lef w]
    puts -nonewline $channel "# Generated by $generator with Magic's lef write; do not edit\n$abstract"
    close $channel
    puts "$top_cell: wrote build/mag, build/gds/$top_cell.gds, build/lef/$top_cell.lef"
}
