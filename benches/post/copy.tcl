# X to Z current copy figures

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set rows [measure::table [file join [measure::folder] copy.txt] 7]

    # Copy error at the peaks of each gain and the slope between +-60 uA
    set errors {}
    foreach gain {1 2 4} column {1 3 5} {
        set ix [measure::column $rows $column]
        set iz [measure::column $rows [expr {$column + 1}]]
        foreach name {p120 m120} current {120e-6 -120e-6} {
            set error [expr {100.0 * ([measure::at $ix $iz $current] / $current - 1.0)}]
            measure::emit copy_g${gain}_${name}_pct $error
            lappend errors g${gain}_$name [expr {abs($error)}]
        }
        set high [measure::at $ix $iz 60e-6]
        set low [measure::at $ix $iz -60e-6]
        measure::emit copy_g${gain}_slope_pct [expr {100.0 * (($high - $low) / 120e-6 - 1.0)}]
    }

    # Largest copy error at the peaks
    lassign [measure::worst max $errors] worst name
    puts "largest copy error at $name"
    measure::emit copy_err_max_pct $worst
}
