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
    foreach ramp {fast slow} {
        set rows [measure::table [file join $folder startup_$ramp.txt] 6]
        set times [measure::column $rows 0]
        set supply [measure::column $rows 1]
        set last [lindex $rows end]

        # Fail on any final current outside 5% of its intended value
        dict for {name index} $columns {
            set target [dict get $intended $name]
            set final [lindex $last $index]
            if {abs($final - $target) > 0.05 * $target} {
                error "$name ends at [format %.3f [expr {$final * 1e6}]] uA after the $ramp ramp,\
                    outside 5% of [format %.3f [expr {$target * 1e6}]] uA"
            }
            dict lappend finals $name $final
        }

        # Time each output from 90% supply into 2% of its intended value
        set full [lindex $supply end]
        set start [measure::cross $times $supply [expr {0.9 * $full}] rise]
        puts "$ramp ramp reaches 90% of $full V at [format %.3f [expr {$start * 1e6}]] us"
        set worst 0.0
        dict for {name index} $columns {
            set target [dict get $intended $name]
            set settle [measure::settle $times [measure::column $rows $index] $target [expr {0.02 * $target}] $start]
            puts "$name settles [format %.3f [expr {$settle * 1e6}]] us after 90% supply on the $ramp ramp"
            set worst [expr {max($worst, $settle)}]
        }
        measure::emit settle_${ramp}_us [expr {$worst * 1e6}] %.3f
        lappend settles $worst

        # Take the start-up leg and the block's own supply current at the end
        lappend starts [expr {abs([lindex $last 4])}]
        lappend supplies [expr {[lindex $last 5] - [lindex $last 2] - [lindex $last 3]}]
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
}
