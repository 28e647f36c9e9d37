# GAMUX offset figures
source [file join [file dirname [info script]] .. lib measure.tcl]

# Read the two points of a sweep
proc sweep_points {path columns} {
    set rows [measure::table $path $columns]
    if {[llength $rows] != 2} {
        error "[file tail $path] holds [llength $rows] points, expected 2"
    }
    return $rows
}

# Signed slope error of a sweep against its gain, in percent
proc slope_error {rows gain} {
    lassign [lindex $rows 0] - input_low out_low
    lassign [lindex $rows 1] - input_high out_high
    return [expr {100.0 * (($out_high - $out_low) / ($input_high - $input_low) / $gain - 1.0)}]
}

measure::run {
    set folder [measure::folder]

    # Input-referred offset at gain 4
    set rows [measure::table [file join $folder offset_g4.txt] 4]
    if {[llength $rows] != 1} {
        error "offset_g4.txt holds [llength $rows] points, expected 1"
    }
    lassign [lindex $rows 0] - input output reference
    measure::emit vos_in_mv [expr {1e3 * ($output - $reference) / 4.0 - 1e3 * ($input - $reference)}]

    # Gain-2 slope error of this sample
    set rows [sweep_points [file join $folder offset_g2.txt] 7]
    set error [slope_error $rows 2]
    measure::emit gain_error_g2_signed_pct $error
    measure::emit gain_error_g2_pct [expr {abs($error)}]

    # Stage offsets at both ends of the gain-2 window
    set levels {}
    foreach row $rows {
        lassign $row - input out vcm ym x zg
        lappend levels [dict create ym $ym x $x zg $zg out $out vcm $vcm]
    }
    foreach {name value} [measure::stage_offsets {*}$levels 2] {
        measure::emit $name $value
    }

    # Gain factor at gain 1, away from the handover
    measure::emit gain_factor_g1_pct [slope_error [sweep_points [file join $folder offset_g1.txt] 4] 1]
}
