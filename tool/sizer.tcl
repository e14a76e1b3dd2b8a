#!/usr/bin/env tclsh
# Sizing tool

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {lib/targets.tcl lib/corners.tcl lib/spice.tcl divider.tcl note.tcl views/xschem.tcl check/trip_code.tcl} {
    source [file join $root tool $file]
}

proc usage {} {
    puts stderr "usage: tclsh tool/sizer.tcl size TARGET ?--out DIR?"
    puts stderr "       tclsh tool/sizer.tcl views TARGET ?--out DIR?"
    puts stderr "       tclsh tool/sizer.tcl check TARGET ?--extracted NETLIST?"
    exit 2
}

# Read the options after the target file
proc options {arguments defaults} {
    set options $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![dict exists $defaults $name] || $value eq ""} {
            usage
        }
        dict set options $name $value
    }
    return $options
}

# Read the sizes file that the size command wrote
proc read_sizes {block} {
    global root
    set path [file join $root build $block sizes.tcl]
    if {![file readable $path]} {
        return -code error "$path not found; run 'tclsh tool/sizer.tcl size' first"
    }
    source $path
    return $sizes
}

proc main {arguments} {
    global root
    if {[llength $arguments] < 2} {
        usage
    }
    set rest [lassign $arguments command target_path]
    set target [targets::read $target_path]
    set block [dict get $target block]
    set build [file join $root build $block]

    switch -- $command {
        size {
            set options [options $rest [list out $root]]
            set result [divider::size $target [file join $root build runs size]]
            note::sizes_file [file join $build sizes.tcl] $target $result
            note::prediction_file [file join $build prediction.tcl] $result
            note::divider [file join [dict get $options out] doc $block divider.md] $target $result
            puts "size: wrote [file join $build sizes.tcl] and the divider note"
        }
        views {
            set options [options $rest [list out $root]]
            set sizes [read_sizes $block]
            xschem::divider [file join [dict get $options out] xschem] $sizes
            puts "views: wrote [file join [dict get $options out] xschem]"
        }
        check {
            set options [options $rest [list extracted [file join $root build extracted brownout_divider.spice]]]
            set path [file join $build prediction.tcl]
            if {![file readable $path]} {
                return -code error "$path not found; run 'tclsh tool/sizer.tcl size' first"
            }
            source $path
            set failed [trip_code::run $target [read_sizes $block] $prediction \
                [dict get $options extracted] [file join $root build runs check trip_code]]
            if {$failed} {
                exit 1
            }
        }
        default {
            usage
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "sizer: $message"
    exit 1
}
