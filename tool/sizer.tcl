#!/usr/bin/env tclsh
# Sizing tool

set root [file normalize [file join [file dirname [info script]] ..]]
foreach file {lib/targets.tcl lib/corners.tcl lib/spice.tcl lib/gmid.tcl divider.tcl preamp.tcl comparator.tcl logic.tcl clockgen.tcl flag.tcl brownout.tcl note.tcl views/xschem.tcl
        check/trip_code.tcl check/gm.tcl} {
    source [file join $root tool $file]
}

proc usage {} {
    puts stderr "usage: tclsh tool/sizer.tcl size TARGET ?--out DIR?"
    puts stderr "       tclsh tool/sizer.tcl views TARGET ?--out DIR?"
    puts stderr "       tclsh tool/sizer.tcl check TARGET ?--extracted NETLIST?"
    puts stderr "       tclsh tool/sizer.tcl check-gm TARGET"
    puts stderr "       tclsh tool/sizer.tcl tables"
    puts stderr "       tclsh tool/sizer.tcl lookup DEVICE CORNER --l L --vds V --vsb V (--vgs V | --gmid X)"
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

# Number with an optional SPICE scale letter, as in 0.13u
proc scaled {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> number letter]} {
        usage
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $letter]
    return [expr {$number * $scale}]
}

# Look up one table row and print it
proc lookup {arguments} {
    if {[llength $arguments] != 10} {
        usage
    }
    set rest [lassign $arguments device corner]
    set bias [dict create]
    foreach {key value} $rest {
        if {$key ni {--l --vds --vsb --vgs --gmid} || [dict exists $bias $key]} {
            usage
        }
        dict set bias $key [scaled $value]
    }
    switch -- [lsort [dict keys $bias]] {
        {--l --vds --vgs --vsb} {
            set by vgs
        }
        {--gmid --l --vds --vsb} {
            set by gmid
        }
        default {
            usage
        }
    }
    set row [gmid::lookup $device $corner [dict get $bias --l] [dict get $bias --vds] [dict get $bias --vsb] \
        $by [dict get $bias --$by]]
    foreach name {vgs id_w gm_id gm_gds ft cgg_w vth} {
        puts [format "%s = %.6g" $name [dict get $row $name]]
    }
}

proc main {arguments} {
    global root

    # Run the commands that take no target file
    switch -- [lindex $arguments 0] {
        tables {
            if {[llength $arguments] != 1} {
                usage
            }
            gmid::build [file join $root build runs tables]
            return
        }
        lookup {
            lookup [lrange $arguments 1 end]
            return
        }
    }

    if {[llength $arguments] < 2} {
        usage
    }
    set rest [lassign $arguments command target_path]
    set target [targets::read $target_path derived]
    set block [dict get $target block]
    set build [file join $root build $block]

    switch -- $command {
        size {
            set options [options $rest [list out $root]]
            set rundir [file join $root build runs size]
            set result [divider::size $target $rundir]
            set preamp [preamp::size $target $rundir]
            set comparator [comparator::size $target $preamp $rundir]
            puts "size: checking the tables and the stage gain against ngspice"
            set checks [dict create \
                ops [list [gmid::compare_op $rundir 10e-6 2] [gmid::compare_op $rundir 10e-6 1] [gmid::compare_op $rundir 1e-6 1]] \
                weak [gmid::weak_inversion] gain [preamp::gain_check $preamp $rundir]]
            note::sizes_file [file join $build sizes.tcl] $target $result $preamp $comparator \
                [dict create clockgen [clockgen::size] flag [flag::size]]
            note::prediction_file [file join $build prediction.tcl] $result
            note::preamp_file [file join $build preamp.tcl] $preamp
            note::divider [file join [dict get $options out] doc $block divider.md] $target $result $derived
            note::comparator [file join [dict get $options out] doc $block comparator.md] $target $preamp $checks $comparator \
                $derived
            puts "size: wrote [file join $build sizes.tcl], the divider note and the comparator note"
        }
        views {
            set options [options $rest [list out $root]]
            set sizes [read_sizes $block]
            xschem::divider [file join [dict get $options out] xschem] $sizes
            set folder [file join [dict get $options out] xschem]
            set preamp_pins [xschem::preamp $folder [dict get $sizes preamp]]
            set latch_pins [xschem::latch $folder [dict get $sizes comparator]]
            xschem::comparator $folder $sizes $preamp_pins $latch_pins
            xschem::clockgen $folder $sizes
            xschem::flag $folder $sizes
            xschem::brownout $folder
            set channel [open [file join $root benches control offset.ctl] r]
            set control [read $channel]
            close $channel
            xschem::offset_bench $folder $sizes $control
            foreach bench {clock drop ramp lowrail} {
                set channel [open [file join $root benches control $bench.ctl] r]
                set control [read $channel]
                close $channel
                xschem::${bench}_bench $folder $control
            }
            puts "views: wrote [file join [dict get $options out] xschem]"
        }
        check-gm {
            set options [options $rest [list comparator [file join $root build netlist brownout_comparator.spice] \
                divider [file join $root build netlist brownout_divider.spice]]]
            set path [file join $build preamp.tcl]
            if {![file readable $path]} {
                return -code error "$path not found; run 'tclsh tool/sizer.tcl size' first"
            }
            source $path
            set failed [gm_check::run $target [read_sizes $block] $preamp_fits [dict get $options comparator] \
                [dict get $options divider] [file join $root build runs check gm]]
            if {$failed} {
                exit 1
            }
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
