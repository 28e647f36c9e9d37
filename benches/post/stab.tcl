# X-node loop stability figures

source [file join [file dirname [info script]] .. lib measure.tcl]

# Operating point of one case as a list of numbers
proc operating {path count} {
    set rows [measure::table $path [expr {$count + 1}]]
    if {[llength $rows] != 1} {
        error "$path holds [llength $rows] rows, expected one"
    }
    return [lrange [lindex $rows 0] 1 end]
}

measure::run {
    set folder [measure::folder]
    set tags {m1p2 m0p6 p0 p0p6 p1p2}

    # Gain stage at each gain over its own full-scale input
    set gain_margins {}
    set gain_unities {}
    set rail_margins {}
    foreach gain {1 2 4} {
        foreach tag $tags {
            set case g${gain}_$tag
            lassign [measure::loop_margin [file join $folder stab_$case.txt]] pm unity
            lassign [operating [file join $folder stab_${case}_op.txt] 4] supply ym x z
            measure::emit pm_${case}_deg $pm
            measure::emit ugf_${case}_mhz [expr {$unity / 1e6}]
            measure::emit vx_${case}_v $x
            measure::emit vz_${case}_v $z
            lappend gain_margins $case $pm
            lappend gain_unities $case [expr {$unity / 1e6}]
            lappend rail_margins $case [expr {min($z, $supply - $z)}]
        }
    }

    # Buffer into 10 kohm and 2 pF over vcm +- 1.2 V
    set buffer_margins {}
    foreach tag $tags {
        set case buf_$tag
        lassign [measure::loop_margin [file join $folder stab_$case.txt]] pm unity
        lassign [operating [file join $folder stab_${case}_op.txt] 3] supply y out
        measure::emit pm_${case}_deg $pm
        measure::emit ugf_${case}_mhz [expr {$unity / 1e6}]
        measure::emit vout_${case}_v $out
        lappend buffer_margins $case $pm
    }

    # Worst cases
    lassign [measure::worst min $gain_margins] pm_gain case_gain
    lassign [measure::worst min $gain_unities] ugf_min case_unity
    lassign [measure::worst min $buffer_margins] pm_buffer case_buffer
    lassign [measure::worst min $rail_margins] rail case_rail
    puts "worst gain-stage margin at $case_gain, worst buffer margin at $case_buffer"
    puts "z comes closest to a rail at $case_rail"
    puts "gain stage crosses unity lowest at $case_unity"
    measure::emit pm_gain_deg $pm_gain
    measure::emit pm_buffer_deg $pm_buffer
    measure::emit ugf_min_mhz $ugf_min
    measure::emit z_rail_margin_v $rail
}
