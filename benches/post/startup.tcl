# Bias start-up figures

source [file join [file dirname [info script]] .. lib measure.tcl]

measure::run {
    set folder [measure::folder]

    # Set the intended output currents, mirror ratio times the bench reference
    set reference 10e-6
    set intended [dict create ib_gain [expr {1.0 * $reference}] ib_buf [expr {1.5 * $reference}]]
    set columns [dict create ib_gain 2 ib_buf 3]

    set settles {}
    set finals [dict create ib_gain {} ib_buf {}]
    set starts {}
    set supplies {}
    set pins {}
    foreach ramp {fast slow} {
        set rows [measure::table [file join $folder startup_$ramp.txt] 8]
        set times [measure::column $rows 0]
        set supply [measure::column $rows 1]
        set last [lindex $rows end]

        # Time each output from 90% supply into 2% of its own final value
        # A final value more than 5% from its intended value fails the run, because that is a
        # wrong mirror and not mismatch.
        set full [lindex $supply end]
        set start [measure::cross $times $supply [expr {0.9 * $full}] rise]
        puts "$ramp ramp reaches 90% of $full V at [format %.3f [expr {$start * 1e6}]] us"
        set worst 0.0
        dict for {name index} $columns {
            set target [dict get $intended $name]
            set values [measure::column $rows $index]
            if {[catch {measure::settle_final $times $values 0.02 $start $target 0.05} settle]} {
                error "$name after the $ramp ramp: $settle"
            }
            puts "$name ends at [format %.4f [expr {[lindex $values end] * 1e6}]] uA and settles\
                [format %.3f [expr {$settle * 1e6}]] us after 90% supply on the $ramp ramp"
            dict lappend finals $name [lindex $values end]
            set worst [expr {max($worst, $settle)}]
        }
        measure::emit settle_${ramp}_us [expr {$worst * 1e6}] %.3f
        lappend settles $worst

        # Take the start-up legs, the block's own supply current and the pin at the end
        lappend starts [expr {abs([lindex $last 4]) + abs([lindex $last 7])}]
        lappend supplies [expr {[lindex $last 5] - [lindex $last 2] - [lindex $last 3]}]
        lappend pins [lindex $last 6]
    }
    measure::emit settle_us [expr {[tcl::mathfunc::max {*}$settles] * 1e6}] %.3f

    # Report the final current farthest from its intended value
    dict for {name values} $finals {
        set target [dict get $intended $name]
        set far [lindex $values 0]
        foreach value $values {
            if {abs($value - $target) > abs($far - $target)} {
                set far $value
            }
        }
        measure::emit ${name}_ua [expr {$far * 1e6}] %.4f
    }
    measure::emit istart_ua [expr {[tcl::mathfunc::max {*}$starts] * 1e6}] %.4f
    measure::emit idd_bias_ua [expr {[tcl::mathfunc::max {*}$supplies] * 1e6}] %.3f
    measure::emit ib_pin_v [tcl::mathfunc::max {*}$pins] %.4f
}
