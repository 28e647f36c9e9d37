# GAMUX step figures
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set rows [measure::table [file join [measure::folder] step.txt] 2]
    set times [measure::column $rows 0]
    set output [measure::column $rows 1]

    # Each step: its name, its edge and the end of its segment
    set steps {
        up_0p1 250e-9 500e-9
        down_0p1 500e-9 750e-9
        up_1p0 1000e-9 1250e-9
        down_1p0 1250e-9 1500e-9
    }
    set figures [measure::step_overshoots $times $output $steps]
    foreach {name overshoot} $figures {
        measure::emit overshoot_${name}_pct $overshoot
    }
    lassign [measure::worst max $figures] overshoot worst
    puts "largest overshoot on step $worst"
    measure::emit overshoot_pct $overshoot
}
