# GAMUX window figures
source [file join [file dirname [info script]] .. lib measure.tcl]

# Name an input level by its offset from mid-rail, m0p45 for -0.45 V
proc level_name {offset} {
    if {$offset == 0} {
        return 0
    }
    set digits [string map {. p} [format %.4g [expr {abs($offset)}]]]
    return [expr {$offset < 0 ? "m$digits" : "p$digits"}]
}

# Describe an input level, vcm - 0.45 V for -0.45 V
proc level_words {offset} {
    if {$offset == 0} {
        return vcm
    }
    return "vcm [expr {$offset < 0 ? "-" : "+"}] [format %.4g [expr {abs($offset)}]] V"
}

measure::run {
    set folder [measure::folder]
    set everything {}
    foreach gain {1 2 4} {
        set points {}
        foreach level {-1 -0.5 0 0.5 1} {
            set offset [expr {$level * 0.9 / $gain}]
            set name g${gain}_[level_name $offset]
            set rows [measure::table [file join $folder window_g${gain}_$level.txt] 3]
            set freqs [measure::column $rows 0]
            set magnitudes {}
            foreach row $rows {
                lappend magnitudes [measure::magnitude [lindex $row 1] [lindex $row 2]]
            }

            # Check the low-frequency gain, so that a clipped point cannot pass for a wide one
            set low [lindex $magnitudes 0]
            puts "gain $gain, input at [level_words $offset]: low-frequency gain [format %.4f $low]"
            if {abs($low / $gain - 1.0) > 0.1} {
                error "gain $gain, input at [level_words $offset]: low-frequency gain [format %.4f $low] is not within 10% of $gain"
            }

            set bandwidth [expr {[measure::bandwidth $freqs $magnitudes] / 1e6}]
            measure::emit bw_win_${name}_mhz $bandwidth
            lappend points [list $gain $offset] $bandwidth
        }
        lassign [measure::worst min $points] least worst
        measure::emit bw_win_g${gain}_min_mhz $least
        lappend everything $worst $least
    }
    lassign [measure::worst min $everything] least worst
    lassign $worst gain offset
    puts "least bandwidth at gain $gain with the input at [level_words $offset]"
    measure::emit bw_window_min_mhz $least
}
