# Process corners of the specification

namespace eval corners {
    # Name, MOS corner, temperature, passive corner
    variable table {
        tt_0   tt  0  typ
        tt_85  tt  85 typ
        ss_0   ss  0  wcs
        ss_85  ss  85 wcs
        ff_0   ff  0  bcs
        ff_85  ff  85 bcs
        sf_0   sf  0  typ
        sf_85  sf  85 typ
        fs_0   fs  0  typ
        fs_85  fs  85 typ
    }

    # Room-temperature corner of the gm/ID tables only
    variable extra {
        tt_27  tt  27 typ
    }
}

proc corners::names {} {
    variable table
    set names {}
    foreach {name process temp passive} $table {
        lappend names $name
    }
    return $names
}

# Corners of the gm/ID tables
proc corners::table_names {} {
    variable extra
    set names [names]
    foreach {name process temp passive} $extra {
        lappend names $name
    }
    return $names
}

proc corners::get {name} {
    variable table
    variable extra
    foreach {corner process temp passive} [concat $table $extra] {
        if {$corner eq $name} {
            return [dict create name $name process $process temp $temp passive $passive]
        }
    }
    return -code error "unknown corner '$name'"
}

# Model lines of one corner, with or without mismatch
proc corners::header {name {mismatch 0}} {
    set corner [get $name]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set lines {}
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]$suffix"
    lappend lines ".lib cornerRES.lib res_[dict get $corner passive]$suffix"
    lappend lines ".lib cornerCAP.lib cap_[dict get $corner passive]$suffix"
    lappend lines ".temp [dict get $corner temp]"
    return [join $lines "\n"]
}
