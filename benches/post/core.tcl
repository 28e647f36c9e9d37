# Drawn-core loop figures
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set folder [measure::folder]
    set margins {}
    foreach gain {1 2 4} {
        foreach tag {m1p2 m0p6 p0 p0p6 p1p2} {
            set case g${gain}_$tag
            lassign [measure::loop_margin [file join $folder stab_$case.txt]] pm unity
            measure::emit pm_${case}_deg $pm
            measure::emit ugf_${case}_mhz [expr {$unity / 1e6}]
            lappend margins $case $pm
        }
    }
    lassign [measure::worst min $margins] pm worst
    puts "least margin at $worst"
    measure::emit pm_min_deg $pm
}
