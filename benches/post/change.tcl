# GAMUX change figures
source [file join [file dirname [info script]] .. lib measure.tcl]

# Read the edge times from the stimulus
proc change_times {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set times {}
    foreach name {change_up change_down change_end} {
        if {![regexp "\\m$name=(\[0-9.eE+-\]+)(\[fpnum\]?)\\s" $text - number suffix]} {
            error "$path sets no $name"
        }
        lappend times [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scales $suffix])}]
    }
    return $times
}

measure::run {
    lassign [change_times [file join [file dirname [info script]] .. lib change.sp]] up down end
    set rows [measure::table [file join [measure::folder] change.txt] 4]
    set times [measure::column $rows 0]
    set output [measure::column $rows 3]

    # Expect each input's own level at gain 1, in1 after the rise and in0 after the fall
    set low [lindex $rows 0 1]
    set high [lindex $rows 0 2]
    puts "in0 at [format %.4f $low] V, in1 at [format %.4f $high] V, edges at [format %.1f [expr {1e9 * $up}]] and [format %.1f [expr {1e9 * $down}]] ns"

    set rise [measure::change_settling $times $output $up $down 1e-3 $high]
    set fall [measure::change_settling $times $output $down $end 1e-3 $low]
    measure::emit change_up_ns [expr {1e9 * $rise}]
    measure::emit change_down_ns [expr {1e9 * $fall}]
    lassign [measure::worst max [list rise $rise fall $fall]] slowest worst
    puts "slower change: the $worst"
    measure::emit change_settle_ns [expr {1e9 * $slowest}]
}
