# gm/ID lookups for the shell test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set status 0

# Print one lookup by vgs and one by gm/ID, each value on its own line
if {[catch {
    source [file join $root tool lib corners.tcl]
    source [file join $root tool lib gmid.tcl]
    puts "shell [info nameofexecutable], Tcl [info patchlevel]"
    foreach {by value} {vgs 1.2 gmid 12} {
        set row [gmid::lookup sg13_lv_nmos tt_27 0.13e-6 1.2 0 $by $value]
        foreach name {vgs id_w gm_id gm_gds ft cgg_w vth} {
            puts [format "row %s %s = %.9g" $by $name [dict get $row $name]]
        }
    }
} message]} {
    puts "row error: $message"
    set status 1
}
exit $status
