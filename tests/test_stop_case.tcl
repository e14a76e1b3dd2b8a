# Smallest deck that stops with timestep too small

source [file join [file dirname [info script]] harness.tcl]
set folder [file join $root build tests stop_case]
file delete -force $folder

# Run the stop case and return the lines of its log that tell how it ended
proc stop_case {} {
    global root folder
    set cases [file join $root tests cases]
    set channel [open [file join $cases x1_t4_stop.sp] r]
    set deck [read $channel]
    close $channel
    spice::prepare $folder $deck
    file copy -force [file join $cases x1_t4_stop_cells.spice] $folder

    # Run ngspice directly, because it exits with an error status when the transient stops
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp > ngspice.out 2>@1}
    cd $here
    set channel [open [file join $folder ngspice.out] r]
    set log [read $channel]
    close $channel
    set found {}
    foreach line [split $log "\n"] {
        if {[regexp {Timestep too small; time = (\S+),} $line -> time]} {
            lappend found "timestep too small at [format %.4g $time]"
        } elseif {[regexp {^the transient (stopped|reached) } $line]} {
            lappend found [lindex $line 2]
        }
    }
    return $found
}

puts "stop case: comparator and clock generator at ss_0, gear, default trtol"
expect "the run stops at 0.2823 us" {
    stop_case
} {{timestep too small at 2.823e-07} stopped}

finish
