# GAMUX yz figures
source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set folder [measure::folder]
    foreach gain {1 2 4} {
        set rows [measure::table [file join $folder yz_g$gain.txt] 3]
        set freqs [measure::column $rows 0]
        set magnitudes {}
        foreach row $rows {
            lappend magnitudes [measure::magnitude [lindex $row 1] [lindex $row 2]]
        }
        set low [lindex $magnitudes 0]
        measure::emit yz_g${gain}_gain $low
        # Largest departure from the low-frequency value up to 20 MHz
        measure::emit yz_g${gain}_flat20_db [measure::flatness $freqs $magnitudes 20e6]
        foreach frequency {20 40} {
            set magnitude [measure::at $freqs $magnitudes [expr {$frequency * 1e6}]]
            measure::emit yz_g${gain}_${frequency}_db [expr {20.0 * log10($magnitude / $low)}]
        }
    }

    # Z pole from the impedance of the Z node
    set rows [measure::table [file join $folder yz_pole.txt] 3]
    set magnitudes {}
    foreach row $rows {
        lappend magnitudes [measure::magnitude [lindex $row 1] [lindex $row 2]]
    }
    measure::emit rz_kohm [expr {[lindex $magnitudes 0] / 1e3}]
    measure::emit zpole_mhz [expr {[measure::bandwidth [measure::column $rows 0] $magnitudes] / 1e6}]
}
