# Logic gates as transistors

namespace eval logic {}

# Transistors of one gate: name, type, drain, gate, source
# Inner nets of a gate are named after it, as in XN1_m.
proc logic::expand {name gate inputs output} {
    set y $output
    switch -- $gate {
        inv {
            lassign $inputs a
            return [list ${name}_N nmos $y $a vss ${name}_P pmos $y $a vdd]
        }
        nor2 {
            lassign $inputs a b
            set m ${name}_m
            return [list ${name}_NA nmos $y $a vss ${name}_NB nmos $y $b vss \
                ${name}_PA pmos $m $a vdd ${name}_PB pmos $y $b $m]
        }
        nor3 {
            lassign $inputs a b c
            set m1 ${name}_m1
            set m2 ${name}_m2
            return [list ${name}_NA nmos $y $a vss ${name}_NB nmos $y $b vss ${name}_NC nmos $y $c vss \
                ${name}_PA pmos $m1 $a vdd ${name}_PB pmos $m2 $b $m1 ${name}_PC pmos $y $c $m2]
        }
        aoi21 {
            # y = not ((a and b) or c)
            lassign $inputs a b c
            set m ${name}_m
            set n ${name}_n
            return [list ${name}_NA nmos $y $a $m ${name}_NB nmos $m $b vss ${name}_NC nmos $y $c vss \
                ${name}_PA pmos $n $a vdd ${name}_PB pmos $n $b vdd ${name}_PC pmos $y $c $n]
        }
        ncap {
            lassign $inputs a
            return [list $name nmos vss $a vss]
        }
        pcap {
            lassign $inputs a
            return [list $name pmos vdd $a vdd]
        }
        nmos - pmos {
            # One transistor: inputs are gate and source, output is the drain
            lassign $inputs g s
            return [list $name $gate $y $g $s]
        }
        default {
            return -code error "unknown gate $gate in $name"
        }
    }
}

# Flat device list of a gate netlist, in the dict form the layout generator reads
# Each gate is name, gate, size role, inputs, output; a role gives wn, wp and l.
proc logic::devices {gates roles} {
    set devices {}
    foreach {name gate role inputs output} $gates {
        if {![dict exists $roles $role]} {
            return -code error "gate $name has no size role $role"
        }
        lassign [dict get $roles $role] wn wp l
        foreach {device type drain gate_net source} [expand $name $gate $inputs $output] {
            set w [expr {$type eq "nmos" ? $wn : $wp}]
            if {$w <= 0} {
                return -code error "gate $name has no $type width in role $role"
            }
            lappend devices [dict create name $device kind $type w $w l $l m 1 \
                nets [dict create d $drain g $gate_net s $source b [expr {$type eq "nmos" ? "vss" : "vdd"}]]]
        }
    }
    return $devices
}
