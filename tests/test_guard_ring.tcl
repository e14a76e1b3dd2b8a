# Comparator guard-ring rule tests

source [file join [file dirname [info script]] harness.tcl]

if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}
set rule [file join $root rules guard_ring.py]
set run [file join $root build tests guard_ring]

# Run the rule on one layout and return its exit status and last line
proc judge {file args} {
    global python rule
    set status 0
    if {[catch {exec $python $rule $file {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "error: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set last [lindex [split [string trim $output] \n] end]
    puts "     [file tail $file] $args: $last"
    return "exit $status: $last"
}

puts "guard ring: building the test layouts in $run"
file delete -force $run
file mkdir $run
expect "layouts built" {
    exec $python [file join $root tests cases guard_ring_layouts.py] $run 2>@1
    llength [glob -nocomplain -directory $run *.gds]
} 20

puts "guard ring: layouts that must pass"
foreach {name file options} {
    "clean ring" clean {}
    "comparator instanced rotated under a top cell" nested {}
    "segment exactly 0.50 um" width_exact {}
    "contacts exactly 2 um apart" pitch_exact {}
    "vss on Metal3 over a via stack" vss_on_metal3 {}
    "vss as pin text on 8/2" vss_pin_text {}
    "0.49 um segment under --width 0.49" narrow {--width 0.49}
    "contacts 2.2 um apart under --pitch 2.2" pitch_over {--pitch 2.2}
} {
    expect $name {judge [file join $run $file.gds] {*}$options} "exit 0: guard ring: PASS"
}

puts "guard ring: tap rings that must fail"
expect "ring with one gap" {
    judge [file join $run gap.gds]
} "exit 1: guard ring: FAIL: tap ring not closed*"
expect "ring broken by an NWell" {
    judge [file join $run nwell_cross.gds]
} "exit 1: guard ring: FAIL: tap ring not closed*"
expect "segment 0.49 um wide" {
    judge [file join $run narrow.gds]
} "exit 1: guard ring: FAIL: tap ring narrower than 0.500 um (least 0.490 um*"
expect "segment 0.50 um under --width 0.505" {
    judge [file join $run width_exact.gds] --width 0.505
} "exit 1: guard ring: FAIL: tap ring narrower than 0.505 um (least 0.500 um*"

puts "guard ring: contacts and Metal1 that must fail"
expect "ring with no contacts" {
    judge [file join $run no_contacts.gds]
} "exit 1: guard ring: FAIL: no contacts on the tap ring*"
expect "contacts missing along 6 um" {
    judge [file join $run contact_stretch.gds]
} "exit 1: guard ring: FAIL: contacts sparser than pitch 2.000 um along the ring*"
expect "contacts 2.2 um apart" {
    judge [file join $run pitch_over.gds]
} "exit 1: guard ring: FAIL: contacts sparser than pitch 2.000 um along the ring*"
expect "ring with no Metal1" {
    judge [file join $run no_metal1.gds]
} "exit 1: guard ring: FAIL: no Metal1 on the tap ring*"
expect "Metal1 ring with a gap" {
    judge [file join $run metal1_gap.gds]
} "exit 1: guard ring: FAIL: Metal1 ring not closed over the tap ring"

puts "guard ring: devices that must fail"
expect "MIM capacitor outside the ring" {
    judge [file join $run device_outside.gds]
} "exit 1: guard ring: FAIL: 1 of 5 devices outside the ring: MIM capacitor at*"
expect "ring around no device" {
    judge [file join $run no_devices.gds]
} "exit 1: guard ring: FAIL: no device in the cell"

puts "guard ring: labels that must fail"
expect "ring labelled gnd" {
    judge [file join $run wrong_label.gds]
} "exit 1: guard ring: FAIL: ring net carries gnd, not vss"
expect "ring labelled vss and vdd" {
    judge [file join $run vss_and_vdd.gds]
} "exit 1: guard ring: FAIL: ring net carries vdd besides vss"
expect "vss label only in a subcell" {
    judge [file join $run label_in_subcell.gds]
} "exit 1: guard ring: FAIL: ring net carries no label in cell brownout_comparator, not vss"
expect "top cell judged with its own vdd label" {
    judge [file join $run nested.gds] --cell brownout_monitor
} "exit 1: guard ring: FAIL: ring net carries vdd, not vss"

puts "guard ring: checks that cannot run must fail"
expect "missing cell" {
    judge [file join $run clean.gds] --cell brownout_preamp
} "exit 1: guard ring: FAIL: no cell brownout_preamp in *"
expect "width of zero" {
    judge [file join $run clean.gds] --width 0
} "exit 1: guard ring: FAIL: --width must be a positive number*"
expect "text file named .gds" {
    judge [file join $run not_gds.gds]
} "exit 1: guard ring: FAIL: cannot read *not_gds.gds as GDS*"
expect "missing file" {
    judge [file join $run missing.gds]
} "exit 1: guard ring: FAIL: *missing.gds does not exist"

finish
