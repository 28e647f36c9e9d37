# Array switch figures

source [file join [file dirname [info script]] .. lib measure.tcl]

# Chord resistance of one switch at a current, from rows of current and chord voltage
proc chord_at {currents voltages current} {
    return [expr {[measure::at $currents $voltages $current] / $current}]
}

measure::run {
    set folder [measure::folder]
    set levels {30 60 120}

    # Take the unit resistance from unit A alone at gain 1, where x drives it with a known current
    # The res_high_po model is linear, so every unit then carries its own drop over this value.
    set rows [measure::table [file join $folder switch_chord_a.txt] 4]
    set ratios {}
    foreach row $rows {
        lassign $row drive x node vcm
        if {abs($drive) >= 10e-6} {
            lappend ratios [expr {($x - $node) / $drive}]
        }
    }
    set unit [expr {[tcl::mathfunc::max {*}$ratios] / 2.0 + [tcl::mathfunc::min {*}$ratios] / 2.0}]
    puts "unit resistance [format %.1f $unit] ohm from unit A at gain 1"

    # Collect each switch's current and chord voltage
    # R_Z and unit A carry the drive itself. At gains 2 and 4 each unit's current is its drop over
    # the unit resistance, and the currents must add up to the drive.
    set chords [dict create]
    foreach row [measure::table [file join $folder switch_chord_z.txt] 4] {
        lassign $row drive z node vcm
        dict lappend chords z [list $drive [expr {$node - $vcm}]]
    }
    foreach row $rows {
        lassign $row drive x node vcm
        dict lappend chords a [list $drive [expr {$node - $vcm}]]
    }
    foreach {file names} {switch_chord_g2.txt {a b} switch_chord_g4.txt {a b c d}} {
        set count [llength $names]
        foreach row [measure::table [file join $folder $file] [expr {$count + 3}]] {
            set drive [lindex $row 0]
            set x [lindex $row 1]
            set vcm [lindex $row end]
            set total 0.0
            foreach name $names node [lrange $row 2 end-1] {
                set current [expr {($x - $node) / $unit}]
                set total [expr {$total + $current}]
                if {$name ne "a"} {
                    dict lappend chords $name [list $current [expr {$node - $vcm}]]
                }
            }
            if {abs($total - $drive) > 1e-3 * abs($drive) + 1e-9} {
                error "$file: unit currents add up to $total A against a drive of $drive A"
            }
        }
    }

    # Split each switch's sweep by direction, current rising
    set spread_worst 0.0
    set spread_name ""
    foreach name {z a b c d} {
        set forward {}
        set reverse {}
        foreach pair [dict get $chords $name] {
            lassign $pair current across
            if {abs($current) < 1e-6} continue
            if {$across > 0} {
                lappend forward [list [expr {abs($current)}] $across]
            } else {
                lappend reverse [list [expr {abs($current)}] [expr {-$across}]]
            }
        }
        foreach direction {forward reverse} suffix {"" _rev} {
            set sorted [lsort -real -index 0 [set $direction]]
            set currents [measure::column $sorted 0]
            set voltages [measure::column $sorted 1]
            set values {}
            foreach level $levels {
                set ron [chord_at $currents $voltages [expr {$level * 1e-6}]]
                measure::emit ron_${name}_${level}${suffix}_ohm $ron %.2f
                lappend values $ron
            }
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            set spread [expr {100.0 * ($high - $low) / $low}]
            if {$spread > $spread_worst} {
                set spread_worst $spread
                set spread_name "$name $direction"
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
