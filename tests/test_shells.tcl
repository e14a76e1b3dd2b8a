# gm/ID lookups under tclsh, Magic and xschem

source [file join [file dirname [info script]] harness.tcl]
set script [file join $root tests cases shell_lookup.tcl]
set folder [file join $root build test_shells]

# Start every shell in an empty home of its own, so that no user start-up file is read
file delete -force $folder
set home [file join $folder home]
file mkdir [file join $home .xschem]

# Run one shell on the lookup script and return its row lines
proc shell_rows {name command} {
    global folder home root
    cd $folder
    set status [catch {exec env HOME=$home timeout 120 {*}$command </dev/null 2>@1} output]
    cd $root
    if {$status} {
        return -code error "$name failed: $output"
    }
    set shell [lsearch -inline [split $output "\n"] "shell *"]
    puts "shells: $name runs [string range $shell 6 end]"
    if {![string match "shell *$name*" $shell]} {
        return -code error "$name did not run the script in its own interpreter: $output"
    }
    set rows [lsearch -all -inline [split $output "\n"] "row *"]
    if {[llength $rows] != 14} {
        return -code error "$name printed [llength $rows] rows, expected 14: $output"
    }
    return [join $rows "\n"]
}

set shells [dict create \
    tclsh [list tclsh $script] \
    magic [list magic -dnull -noconsole $script] \
    xschem [list xschem -r -x -q --tcl {set undo_type memory} --script $script]]

set rows [dict create]
dict for {name command} $shells {
    puts "shells: $name: [join $command]"
    expect "$name prints both rows" {
        dict set rows $name [shell_rows $name $command]
        llength [split [dict get $rows $name] "\n"]
    } 14
}
if {[dict exists $rows tclsh]} {
    puts [dict get $rows tclsh]
}

puts "shells: comparing the rows as text"
foreach name {magic xschem} {
    expect "$name rows equal the tclsh rows" {
        expr {[dict get $rows $name] eq [dict get $rows tclsh] ? "same" : [dict get $rows $name]}
    } same
}

finish
