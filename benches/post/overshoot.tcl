# GAMUX overshoot figures: 20 mV steps at vcm and near the top of the window
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set rows [measure::table [file join [measure::folder] overshoot.txt] 2]
    set times [measure::column $rows 0]
    set output [measure::column $rows 1]

    # Each step: its name, its edge and the end of its segment, as the deck's source gives them
    set steps {
        mid_up 50e-9 200e-9
        mid_down 200e-9 350e-9
        top_up 550e-9 700e-9
        top_down 700e-9 850e-9
    }
    set figures [measure::step_overshoots $times $output $steps]
    foreach {name overshoot} $figures {
        measure::emit overshoot_${name}_pct $overshoot
    }
    lassign [measure::worst max $figures] overshoot worst
    puts "largest overshoot on step $worst"
    measure::emit overshoot_pct $overshoot
}
