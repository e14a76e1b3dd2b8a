# Batch runs of ngspice

namespace eval spice {}

# Number of runs at once: JOBS, else the cores this process may use
proc spice::jobs {} {
    global env
    if {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0} {
        return $env(JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Write a deck into its own run folder beside the kit's .spiceinit
proc spice::prepare {folder deck} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        return -code error "PDK_ROOT is not set"
    }
    file mkdir $folder
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        return -code error "ngspice set-up not found: $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    foreach stale {ngspice.out ngspice.err} {
        file delete -force [file join $folder $stale]
    }
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel
    return [file join $folder deck.sp]
}

# Run decks, a number at a time, and return one dict of figures for each
proc spice::run {folders expected} {
    global env
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    set env(PDK) ihp-sg13g2
    set limit [jobs]
    set running {}
    set results [dict create]
    foreach folder $folders {
        while {[llength $running] >= $limit} {
            set running [lassign $running first]
            dict set results [lindex $first 0] [finish {*}$first $expected]
        }
        set command [list sh -c {cd "$1" && exec ngspice -b deck.sp >ngspice.out 2>ngspice.err} sh $folder]
        lappend running [list $folder [open |$command r]]
    }
    foreach job $running {
        dict set results [lindex $job 0] [finish {*}$job $expected]
    }
    set figures {}
    foreach folder $folders {
        lappend figures [dict get $results $folder]
    }
    return $figures
}

# Wait for one run and read its figures, failing on any error
proc spice::finish {folder channel expected} {
    set deck [file join $folder deck.sp]
    fconfigure $channel -blocking 1
    ::read $channel
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited with an error ($message)"
    }
    set output ""
    foreach name {ngspice.out ngspice.err} {
        set path [file join $folder $name]
        if {[file readable $path]} {
            set handle [open $path r]
            append output [::read $handle]
            close $handle
        }
    }
    if {$status ne "ok"} {
        return -code error "$deck: $status"
    }
    parse $deck $output $expected
}

# Take every 'name = number' line, and fail on an error line or a missing name
proc spice::parse {deck output expected} {
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [regexp -nocase {error:} $line]} {
            return -code error "$deck: ngspice reported: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![wanted $name $expected]} {
                continue
            }
            if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                return -code error "$deck: '$name' is not a finite number: $value"
            }
            dict set figures $name $value
        }
    }
    foreach pattern $expected {
        if {![llength [dict keys $figures $pattern]]} {
            return -code error "$deck: ngspice printed no value for '$pattern'"
        }
    }
    return $figures
}

# Whether a name matches one of the expected patterns
proc spice::wanted {name expected} {
    foreach pattern $expected {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}
