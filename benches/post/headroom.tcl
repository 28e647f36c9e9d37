# X-stage headroom figures

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set rows [measure::table [file join [measure::folder] headroom.txt] 18]
    if {[llength $rows] != 1} {
        error "headroom.txt holds [llength $rows] rows, expected one"
    }
    lassign [lrange [lindex $rows 0] 1 end] ov_mnx ov_mpx ov_mnxc ov_mpxc ov_mnf ov_mpf vth_mnf vth_mpf \
        id_mnx id_mpx id_mnxc id_mpxc id_mnf id_mpf y x z

    # Overdrive of every X-stage device and the least of them
    set overdrives {}
    foreach name {mnx mpx mnxc mpxc mnf mpf} {
        set ov [set ov_$name]
        measure::emit ov_${name}_v $ov
        lappend overdrives $name $ov
    }
    lassign [measure::worst min $overdrives] least name
    puts "least overdrive on $name"
    measure::emit ov_min_v $least

    # The copies of each stack's main and cascode carry one current within 10%, unless a probed
    # net is missing from the cell's netlist (they agree within 3.4% at the four corners)
    measure::series_current mnx $id_mnx mnxc $id_mnxc 0.1
    measure::series_current mpx $id_mpx mpxc $id_mpxc 0.1

    # Standby current of each device
    foreach name {mnx mpx mnxc mpxc mnf mpf} {
        measure::emit isb_${name}_ua [expr {1e6 * [set id_$name]}]
    }

    # Thresholds of the floating pair, body at source
    measure::emit vth_mnf_v $vth_mnf
    measure::emit vth_mpf_v $vth_mpf
    measure::emit vx_v $x
    measure::emit vz_v $z

    # Offset of x from y, which a mismatch run spreads
    measure::emit vos_x_mv [expr {1e3 * ($x - $y)}]

    # Z range where the copy of +-120 uA stays within 1%, from mid-rail outwards
    set rows [measure::table [file join [measure::folder] headroom_z.txt] 5]
    set supply [lindex $rows 0 1]
    foreach side {high low} direction {up down} from {1.02e-6 21.02e-6} {
        set levels {}
        set errors {}
        set currents {}
        set last [expr {$from + 5e-6 * $supply - 0.04e-6}]
        foreach row $rows {
            lassign $row time - level ix iz
            if {$time < $from || $time > $last} continue
            if {abs($ix) < 100e-6} {
                error "x carries [format %.1f [expr {1e6 * $ix}]] uA on the $side side at $time s, not 120 uA"
            }
            lappend levels $level
            lappend currents $ix
            lappend errors [expr {$iz / $ix - 1.0}]
        }
        if {[llength $levels] < 100} {
            error "only [llength $levels] points on the $side ramp"
        }
        measure::emit ix_${side}_ua [expr {1e6 * [lindex $currents 0]}]
        set edge($side) [measure::reach $levels $errors 0.01 [expr {$side eq "high" ? [lindex $levels 0] : [lindex $levels end]}] $direction]
    }
    measure::emit z_low_v $edge(low)
    measure::emit z_high_v $edge(high)
    measure::emit z_top_gap_v [expr {$supply - $edge(high)}]
}
