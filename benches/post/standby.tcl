# X-stage standby current and the conveyor's idle supply current, and their drift with the supply

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set folder [measure::folder]

    # The gain conveyor's devices, from the netlist that the run included (schematic or extracted)
    set devices [measure::cell_devices [file join $folder cells.spice] gamux_ccii]

    # Read every point before printing, so that a failed run prints no figure
    set point [measure::raw_point [file join $folder standby_corner.op]]
    set cell(corner) [expr {-[dict get $point i(vcell)]}]
    foreach {supply tag} {3.0 3v0 3.3 3v3 3.6 3v6} {
        set point [measure::raw_point [file join $folder standby_$supply.op]]
        foreach node {vdd vdd_cell} {
            set level [dict get $point v($node)]
            if {abs($level - $supply) > 1e-6} {
                error "standby_$supply.op has $node at $level V"
            }
        }

        # Drain current of the gain conveyor's X-stage mains in the channel, and the whole
        # supply current of the conveyor alone
        set mnx($tag) [measure::finger_current $point xbench.xdut.xgain $devices gn vss nx]
        set mpx($tag) [measure::finger_current $point xbench.xdut.xgain $devices gp vdd px]
        set cell($tag) [expr {-[dict get $point i(vcell)]}]
    }

    # Change from 3.0 to 3.6 V of each main, and the larger of the two
    set changes {}
    foreach name {mnx mpx} {
        set change_$name [expr {100.0 * abs([set ${name}(3v6)] - [set ${name}(3v0)]) / [set ${name}(3v0)]}]
        lappend changes $name [set change_$name]
    }
    lassign [measure::worst max $changes] change name

    # Whole idle current of the conveyor alone at the corner's own supply, then each supply
    measure::emit icell_corner_ua [expr {1e6 * $cell(corner)}]
    foreach tag {3v0 3v3 3v6} {
        measure::emit isb_mnx_${tag}_ua [expr {1e6 * $mnx($tag)}]
        measure::emit isb_mpx_${tag}_ua [expr {1e6 * $mpx($tag)}]
        measure::emit icell_${tag}_ua [expr {1e6 * $cell($tag)}]
    }
    measure::emit isb_change_mnx_pct $change_mnx
    measure::emit isb_change_mpx_pct $change_mpx
    puts "larger change on $name"
    measure::emit isb_change_pct $change
    measure::emit icell_change_pct [expr {100.0 * abs($cell(3v6) - $cell(3v0)) / $cell(3v0)}]
}
