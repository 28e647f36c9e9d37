# GAMUX overshoot figures: 20 mV steps at vcm and near the top of the window
source [file join [file dirname [info script]] .. lib measure.tcl]

# Each step: its name, its edge and the end of its segment, as the deck's source gives them
measure::run {
    measure::report_overshoots [file join [measure::folder] overshoot.txt] {
        mid_up 50e-9 200e-9
        mid_down 200e-9 350e-9
        top_up 550e-9 700e-9
        top_down 700e-9 850e-9
    }
}
