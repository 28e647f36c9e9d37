# GAMUX step figures
source [file join [file dirname [info script]] .. lib measure.tcl]

# Each step: its name, its edge and the end of its segment
measure::run {
    measure::report_overshoots [file join [measure::folder] step.txt] {
        up_0p1 250e-9 500e-9
        down_0p1 500e-9 750e-9
        up_1p0 1000e-9 1250e-9
        down_1p0 1250e-9 1500e-9
    }
}
