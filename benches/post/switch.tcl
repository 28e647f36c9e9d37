# Array switch figures

source [file join [file dirname [info script]] .. lib measure.tcl]

# Chord resistance of one switch at a current, from rows of current and chord voltage
proc chord_at {currents voltages current} {
    return [expr {[measure::at $currents $voltages $current] / $current}]
}

measure::run {
    set folder [measure::folder]
    set units {z a b c d}
    set levels {30 60 120}

    # Split each switch's sweep by direction, current rising
    set spread_worst 0.0
    set spread_name ""
    foreach unit $units {
        set rows [measure::table [file join $folder switch_chord_$unit.txt] 4]
        set forward {}
        set reverse {}
        foreach row $rows {
            lassign $row sweep node reference id
            set across [expr {$node - $reference}]
            # Take the direction from the chord voltage, because the model reports id of a
            # reversed switch as a positive number
            set current [expr {abs($id)}]
            if {$current < 1e-6} continue
            if {$across > 0} {
                lappend forward [list $current $across]
            } else {
                lappend reverse [list $current [expr {-$across}]]
            }
        }
        foreach direction {forward reverse} suffix {"" _rev} {
            set sorted [lsort -real -index 0 [set $direction]]
            set currents [measure::column $sorted 0]
            set voltages [measure::column $sorted 1]
            set values {}
            foreach level $levels {
                set ron [chord_at $currents $voltages [expr {$level * 1e-6}]]
                measure::emit ron_${unit}_${level}${suffix}_ohm $ron %.2f
                lappend values $ron
            }
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set spread [expr {100.0 * ($high - $low) / $low}]
            if {$spread > $spread_worst} {
                set spread_worst $spread
                set spread_name "$unit $direction"
            }
        }
    }
    puts "widest chord spread on switch $spread_name"
    measure::emit ron_spread_pct $spread_worst %.3f

    # Find the largest forward bias of any p-well against its n+ nodes
    set forward_worst -Inf
    foreach code {g4 g1} {
        set rows [measure::table [file join $folder switch_well_$code.txt] 12]
        set vcm [measure::column $rows 1]
        foreach index {2 3 4 5 6} {
            set well [measure::column $rows $index]
            set node [measure::column $rows [expr {$index + 5}]]
            foreach w $well n $node reference $vcm {
                set forward_worst [expr {max($forward_worst, $w - $n, $w - $reference)}]
            }
        }
    }
    measure::emit well_forward_mv [expr {1000.0 * $forward_worst}] %.2f

    # Take the pin admittance at 20 MHz and the resistance at 1 Hz
    set omega [expr {2.0 * acos(-1) * 20e6}]
    foreach {file capacitance resistance} {
        switch_x_g1.txt cx_g1_ff rx_g1_ohm
        switch_x_g2.txt cx_g2_ff rx_g2_ohm
        switch_x_g4.txt cx_g4_ff rx_g4_ohm
        switch_z.txt cz_ff rz_ohm
        switch_z_g1.txt cz_g1_ff rz_g1_ohm
    } {
        set rows [measure::table [file join $folder $file] 7]
        set low [lindex $rows 0]
        set high [lindex $rows end]
        if {abs([lindex $low 0] - 1.0) > 1e-6 || abs([lindex $high 0] - 20e6) > 1.0} {
            error "$file does not span 1 Hz to 20 MHz"
        }
        lassign $high f vr vi ir ii
        set admittance [measure::cdiv [list [expr {-$ir}] [expr {-$ii}]] [list $vr $vi]]
        measure::emit $capacitance [expr {[lindex $admittance 1] / $omega * 1e15}] %.2f
        lassign $low f vr vi ir ii cr ci
        set impedance [measure::cdiv [list [expr {$vr - $cr}] [expr {$vi - $ci}]] [list [expr {-$ir}] [expr {-$ii}]]]
        measure::emit $resistance [lindex $impedance 0] %.1f
        set pin($capacitance) $admittance
    }

    # Split the gain-1 branch out of the z admittance, the capacitor and its switch in series
    lassign [measure::series_rc [measure::csub $pin(cz_g1_ff) $pin(cz_ff)] 20e6] resistance capacitance
    measure::emit cg_ff [expr {$capacitance * 1e15}] %.2f
    measure::emit rg_ohm $resistance %.1f
}
