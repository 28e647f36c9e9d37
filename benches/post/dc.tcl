# GAMUX dc figures
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    foreach gain {1 2 4} {
        set rows [measure::table [file join [measure::folder] dc_g$gain.txt] 5]
        if {[llength $rows] != 2} {
            error "dc_g$gain.txt holds [llength $rows] points, expected 2"
        }
        lassign [lindex $rows 0] - input_low out_low vcm_low current_low
        lassign [lindex $rows 1] - input_high out_high vcm_high current_high
        puts "gain $gain: input from $input_low V to $input_high V"
        set slope [expr {($out_high - $out_low) / ($input_high - $input_low)}]
        measure::emit gain_g$gain $slope
        measure::emit gain_error_g${gain}_pct [expr {abs(100.0 * ($slope / $gain - 1.0))}]
        if {$gain == 2} {
            measure::emit offset_out_mv [expr {1e3 * (0.5 * ($out_low + $out_high) - 0.5 * ($vcm_low + $vcm_high))}]
            measure::emit ivcm_dc_ua [expr {1e6 * max(abs($current_low), abs($current_high))}]
        }
    }
}
