# Bench measurement tests
package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Signals with known answers
proc sampled {start stop count body} {
    set xs {}
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + ($stop - $start) * $k / ($count - 1.0)}]
        lappend xs $x
        lappend ys [apply [list x $body] $x]
    }
    return [list $xs $ys]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

customMatch near {apply {{expected value} {
    lassign $expected target tolerance
    expr {abs($value - $target) <= $tolerance}
}}}

# Tables
test table-good {a table reads as rows of numbers} -body {
    measure::table [file join $cases table_good.txt] 3
} -result {{1e-9 0.5 2.0} {2e-9 0.6 2.5} {3e-9 0.7 3.0}}

test table-missing {a missing file fails} -body {
    measure::table [file join $cases no_such_file.txt] 3
} -returnCodes error -match glob -result {no data file*}

test table-nan {a nan fails} -body {
    measure::table [file join $cases table_nan.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-short {a short row fails} -body {
    measure::table [file join $cases table_short.txt] 3
} -returnCodes error -match glob -result {*2 columns, expected 3*}

test table-garbled {a message inside the data fails} -body {
    measure::table [file join $cases table_garbled.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-empty {an empty file fails} -body {
    measure::table [file join $cases table_empty.txt] 3
} -returnCodes error -match glob -result {*no data}

# Crossings and interpolation
test cross-rise {a sine crosses half its amplitude rising at 1/12 of a period} -body {
    lassign [sampled 0 1e-6 2001 {expr {sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::cross $xs $ys 0.5 rise
} -match near -result {8.3333e-8 1e-10}

test cross-fall {the falling crossing of the same level is at 5/12} -body {
    lassign [sampled 0 1e-6 2001 {expr {sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::cross $xs $ys 0.5 fall
} -match near -result {4.16667e-7 1e-10}

test cross-after {a start skips earlier crossings} -body {
    lassign [sampled 0 2e-6 4001 {expr {sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::cross $xs $ys 0.5 rise 5e-7
} -match near -result {1.083333e-6 1e-10}

test cross-none {a level never reached fails} -body {
    lassign [sampled 0 1e-6 101 {expr {0.4 * sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::cross $xs $ys 0.5 rise
} -returnCodes error -match glob -result {no rise crossing*}

test at-line {interpolation on a line} -body {
    measure::at {0 1 2} {0 10 20} 1.25
} -match near -result {12.5 1e-12}

test at-outside {interpolation outside the data fails} -body {
    measure::at {0 1 2} {0 10 20} 3
} -returnCodes error -match glob -result {*outside the data*}

test rising-not {abscissae that do not rise fail} -body {
    measure::at {0 1 1 2} {0 10 20 30} 0.5
} -returnCodes error -match glob -result {*does not rise*}

test mean-ramp {the mean of a ramp over a window} -body {
    measure::mean {0 1 2 3 4} {0 1 2 3 4} 1 3
} -match near -result {2.0 1e-12}

# Bandwidth
proc pole_response {pole freqs} {
    set magnitudes {}
    foreach f $freqs {
        lappend magnitudes [expr {2.0 / hypot(1.0, $f / $pole)}]
    }
    return $magnitudes
}

proc sweep {start stop perdecade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $perdecade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * pow(10.0, double($k) / $perdecade)}]
    }
    return $freqs
}

test bandwidth-one-pole {a single pole at 30 MHz reads 30 MHz} -body {
    set freqs [sweep 1e4 1e9 40]
    measure::bandwidth $freqs [pole_response 30e6 $freqs]
} -match near -result {30e6 0.3e6}

test bandwidth-two-poles {two equal poles at 50 MHz give 0.6436 of 50 MHz} -body {
    set freqs [sweep 1e4 1e9 40]
    set magnitudes {}
    foreach f $freqs {
        lappend magnitudes [expr {1.0 / (1.0 + ($f / 50e6) ** 2)}]
    }
    measure::bandwidth $freqs $magnitudes
} -match near -result {32.18e6 0.3e6}

test bandwidth-never {a response that never falls 3 dB fails} -body {
    set freqs [sweep 1e4 1e9 40]
    measure::bandwidth $freqs [pole_response 30e9 $freqs]
} -returnCodes error -match glob -result {no fall crossing*}

# Flatness up to a stop frequency
proc peak_response {pole q freqs} {
    set magnitudes {}
    foreach f $freqs {
        set u [expr {$f / $pole}]
        lappend magnitudes [expr {1.0 / sqrt((1.0 - $u * $u) ** 2 + ($u / $q) ** 2)}]
    }
    return $magnitudes
}

test flatness-one-pole {a single pole at 20 MHz is 3.01 dB down at 20 MHz} -body {
    set freqs [sweep 1e4 1e9 40]
    measure::flatness $freqs [pole_response 20e6 $freqs] 20e6
} -match near -result {-3.0103 0.01}

test flatness-before-pole {a single pole at 40 MHz is 0.97 dB down at 20 MHz} -body {
    set freqs [sweep 1e4 1e9 40]
    measure::flatness $freqs [pole_response 40e6 $freqs] 20e6
} -match near -result {-0.9691 0.01}

test flatness-peak {a Q of 2 at 15 MHz peaks 6.3 dB inside the band, which the end point does not show} -body {
    set freqs [sweep 1e4 1e9 200]
    measure::flatness $freqs [peak_response 15e6 2.0 $freqs] 20e6
} -match near -result {6.3 0.05}

test flatness-peak-and-dip {a 2 dB peak wins over a 1 dB dip, and a 2 dB dip over a 1 dB peak} -body {
    set freqs {1e6 5e6 10e6 20e6}
    set up [expr {pow(10.0, 2.0 / 20)}]
    set down [expr {pow(10.0, -1.0 / 20)}]
    set first [measure::flatness $freqs [list 1.0 $up $down 1.0] 20e6]
    set second [measure::flatness $freqs [list 1.0 [expr {1.0 / $up}] [expr {1.0 / $down}] 1.0] 20e6]
    list [format %.3f $first] [format %.3f $second]
} -result {2.000 -2.000}

test flatness-stop-outside {a stop beyond the sweep fails} -body {
    measure::flatness {1e6 1e7} {1.0 1.0} 2e7
} -returnCodes error -match glob -result {*outside the sweep*}

test flatness-garbled {a non-positive magnitude fails} -body {
    measure::flatness {1e6 5e6 1e7 2e7} {1.0 0.0 1.0 1.0} 2e7
} -returnCodes error -match glob -result {non-positive magnitude*}

test flatness-lengths {unequal lists fail} -body {
    measure::flatness {1e6 5e6 1e7} {1.0 1.0} 5e6
} -returnCodes error -match glob -result {3 frequencies against 2*}

# Currents in series
test series-current-equal {two equal currents pass and return the current in uA} -body {
    measure::series_current mnx 75.8e-6 mnxc 75.8e-6 0.01
} -match near -result {75.8 0.001}

test series-current-apart {2% apart fails at 1%, in both orders} -body {
    set caught 0
    incr caught [catch {measure::series_current mnx 75.0e-6 mnxc 76.5e-6 0.01}]
    incr caught [catch {measure::series_current mnx 76.5e-6 mnxc 75.0e-6 0.01}]
    set caught
} -result 2

test series-current-half {a copy at half the current fails} -body {
    measure::series_current mpx 75e-6 mpxc 37.5e-6 0.01
} -returnCodes error -match glob -result {mpx carries 75 uA and mpxc 37.5 uA*}

test series-current-zero {a dead copy fails} -body {
    measure::series_current mpx 75e-6 mpxc 0 0.01
} -returnCodes error -match glob -result {mpxc carries 0 A*}

test series-current-garbled {a value that is no number fails} -body {
    measure::series_current mpx nan mpxc 75e-6 0.01
} -returnCodes error -match glob -result {mpx carries nan A*}

# Settling
test settle-exponential {an exponential settles to 2% after ln(50) time constants} -body {
    lassign [sampled 0 10e-6 10001 {expr {10e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle $xs $ys 10e-6 0.2e-6 0
} -match near -result {3.912e-6 0.005e-6}

test settle-late-start {time counts from the start given} -body {
    lassign [sampled 0 10e-6 10001 {expr {10e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle $xs $ys 10e-6 0.2e-6 1e-6
} -match near -result {2.912e-6 0.005e-6}

test settle-from-above {a fall from above settles the same way} -body {
    lassign [sampled 0 10e-6 10001 {expr {10e-6 * (1.0 + 2.0 * exp(-$x / 1e-6))}}] xs ys
    measure::settle $xs $ys 10e-6 0.2e-6 0
} -match near -result {4.605e-6 0.005e-6}

test settle-wrong-final {a block that ends 30% high never settles} -body {
    lassign [sampled 0 10e-6 1001 {expr {13e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle $xs $ys 10e-6 0.2e-6 0
} -returnCodes error -match glob -result {never settles*}

test settle-dead {a block that never starts never settles} -body {
    lassign [sampled 0 10e-6 1001 {expr {1e-12}}] xs ys
    measure::settle $xs $ys 10e-6 0.2e-6 0
} -returnCodes error -match glob -result {never settles*}

# Overshoot
proc second_order {zeta from to} {
    set wn [expr {2 * acos(-1) * 20e6}]
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set phi [expr {acos($zeta)}]
    set body "expr {$from + ($to - $from) * (\$x < 0 ? 0 : 1 - exp(-$zeta * $wn * \$x) / sqrt(1 - $zeta * $zeta) * sin($wd * \$x + $phi))}"
    return [sampled -50e-9 500e-9 5501 $body]
}

test overshoot-rise {a rising step with zeta 0.5 overshoots 16.3%} -body {
    lassign [second_order 0.5 1.0 2.0] xs ys
    measure::overshoot $xs $ys 1.0 2.0 0
} -match near -result {16.30 0.05}

test overshoot-fall {a falling step with zeta 0.5 overshoots 16.3% too} -body {
    lassign [second_order 0.5 2.0 1.0] xs ys
    measure::overshoot $xs $ys 2.0 1.0 0
} -match near -result {16.30 0.05}

test overshoot-none {a step that never reaches its end reads negative} -body {
    lassign [sampled 0 100e-9 101 {expr {0.9 * $x / 100e-9}}] xs ys
    measure::overshoot $xs $ys 0.0 1.0 0
} -match near -result {-10.0 1e-9}

test overshoot-window {a later larger excursion outside the window is ignored} -body {
    lassign [second_order 0.5 1.0 2.0] xs ys
    lappend xs 1e-6
    lappend ys 9.0
    measure::overshoot $xs $ys 1.0 2.0 0 500e-9
} -match near -result {16.30 0.05}

# A record of two steps: 1 to 2 V at 200 ns with zeta 0.5 (16.3 %), back at 600 ns with zeta 0.7 (4.60 %)
proc two_steps {} {
    set unit {{zeta t} {
        if {$t < 0} { return 0.0 }
        set wn [expr {2 * acos(-1) * 20e6}]
        set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
        expr {1 - exp(-$zeta * $wn * $t) / sqrt(1 - $zeta * $zeta) * sin($wd * $t + acos($zeta))}
    }}
    set xs {}
    set ys {}
    for {set k 0} {$k <= 10000} {incr k} {
        set x [expr {$k * 1e-10}]
        lappend xs $x
        lappend ys [expr {1.0 + [apply $unit 0.5 [expr {$x - 200e-9}]] - [apply $unit 0.7 [expr {$x - 600e-9}]]}]
    }
    return [list $xs $ys]
}

test step-overshoots-both {each step of a record reads its own overshoot, rise and fall} -body {
    lassign [two_steps] xs ys
    set figures [measure::step_overshoots $xs $ys {up 200e-9 600e-9 down 600e-9 1000e-9}]
    list [lindex $figures 0] [format %.2f [lindex $figures 1]] [lindex $figures 2] [format %.2f [lindex $figures 3]]
} -result {up 16.30 down 4.60}

test step-overshoots-worst {the largest overshoot is picked in either order of the steps} -body {
    lassign [two_steps] xs ys
    set forward [measure::step_overshoots $xs $ys {up 200e-9 600e-9 down 600e-9 1000e-9}]
    set backward [measure::step_overshoots $xs $ys {down 600e-9 1000e-9 up 200e-9 600e-9}]
    list [lindex [measure::worst max $forward] 1] [lindex [measure::worst max $backward] 1]
} -result {up up}

test step-overshoots-short {a step whose segment runs past the record fails} -body {
    lassign [two_steps] xs ys
    measure::step_overshoots $xs $ys {up 200e-9 600e-9 down 600e-9 1200e-9}
} -returnCodes error -match glob -result {step down ends at 1200e-9, after the record's end*}

test step-overshoots-garbled {a list of steps that is not name edge end triples fails} -body {
    lassign [two_steps] xs ys
    measure::step_overshoots $xs $ys {up 200e-9 600e-9 down 600e-9}
} -returnCodes error -match glob -result {steps needs name edge end triples}

test report-overshoots {a record file prints each step's overshoot and the largest} -body {
    lassign [two_steps] xs ys
    set path [makeFile {} two_steps.txt]
    set channel [open $path w]
    foreach x $xs y $ys {
        puts $channel "$x $y"
    }
    close $channel
    measure::report_overshoots $path {up 200e-9 600e-9 down 600e-9 1000e-9}
} -match glob -output "overshoot_up_pct = 16.3*\novershoot_down_pct = 4.59*\nlargest overshoot on step up\novershoot_pct = 16.3*\n"

test report-overshoots-missing {a missing record file fails} -body {
    measure::report_overshoots [file join $cases no_such_record.txt] {up 200e-9 600e-9}
} -returnCodes error -match glob -result {no data file*}

# Distortion
test thd-second {1% second harmonic reads -40 dBc} -body {
    lassign [sampled 0 6e-6 12001 {expr {1.5 + 1.2 * sin(2 * acos(-1) * 1e6 * $x) + 0.012 * sin(4 * acos(-1) * 1e6 * $x + 0.3)}}] xs ys
    lassign [measure::thd $xs $ys 1e6 2e-6 4] thd amplitude
    list [format %.2f $thd] [format %.4f $amplitude]
} -result {-40.00 1.2000}

test thd-third {1% third and 1% fifth read -36.99 dBc} -body {
    lassign [sampled 0 6e-6 12001 {expr {0.6 * sin(2 * acos(-1) * 1e6 * $x) + 0.006 * sin(6 * acos(-1) * 1e6 * $x) + 0.006 * cos(10 * acos(-1) * 1e6 * $x)}}] xs ys
    format %.2f [lindex [measure::thd $xs $ys 1e6 2e-6 4] 0]
} -result {-36.99}

test thd-short {a record shorter than its periods fails} -body {
    lassign [sampled 0 5e-6 1001 {expr {sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::thd $xs $ys 1e6 2e-6 4
} -returnCodes error -match glob -result {record ends*}

# Worst of named values
test worst-max-first {the largest comes first} -body {
    measure::worst max {a 3.0 b 1.0 c 2.0}
} -result {3.0 a}

test worst-max-last {the largest comes last} -body {
    measure::worst max {a 1.0 b 2.0 c 3.0}
} -result {3.0 c}

test worst-min-both {the least in either order} -body {
    list [measure::worst min {a -1.0 b 2.0}] [measure::worst min {b 2.0 a -1.0}]
} -result {{-1.0 a} {-1.0 a}}

test worst-garbled {a value that is no number fails} -body {
    measure::worst max {a 1.0 b oops}
} -returnCodes error -match glob -result {*not a number*}

# Figures
test emit-number {a figure prints as name = value} -body {
    measure::emit bw_g1_mhz 31.25
} -output "bw_g1_mhz = 31.25\n"

test emit-nan {a nan figure fails} -body {
    measure::emit bw_g1_mhz NaN
} -returnCodes error -match glob -result {*not a finite number*}

# Break-before-make
proc gate {edge rise value_before value_after times} {
    set values {}
    foreach t $times {
        if {$t <= $edge} {
            lappend values $value_before
        } elseif {$t >= $edge + $rise} {
            lappend values $value_after
        } else {
            lappend values [expr {$value_before + ($value_after - $value_before) * ($t - $edge) / $rise}]
        }
    }
    return $values
}

proc bbm_case {old_done new_start} {
    set times {}
    for {set k 0} {$k <= 2000} {incr k} {
        lappend times [expr {$k * 0.01e-9}]
    }
    # Old channel off over 1 ns ending at old_done, new channel on over 1 ns from new_start
    set old_on [gate [expr {$old_done - 1e-9}] 1e-9 3.3 0.0 $times]
    set old_on_b [gate [expr {$old_done - 1e-9}] 1e-9 0.0 3.3 $times]
    set new_on [gate $new_start 1e-9 0.0 3.3 $times]
    set new_on_b [gate $new_start 1e-9 3.3 0.0 $times]
    return [measure::bbm_gap $times $old_on $old_on_b $new_on $new_on_b 3.3 0]
}

test bbm-positive {a new channel that starts 2 ns after the old one ends gives 2.2 ns} -body {
    bbm_case 8e-9 10e-9
} -match near -result {2.2e-9 0.02e-9}

test bbm-overlap {a new channel that starts before the old one ends is negative} -body {
    bbm_case 12e-9 10e-9
} -match near -result {-1.8e-9 0.02e-9}

test bbm-stuck {an old channel that never turns off fails} -body {
    set times {}
    for {set k 0} {$k <= 200} {incr k} {
        lappend times [expr {$k * 0.1e-9}]
    }
    set high [lrepeat 201 3.3]
    set low [lrepeat 201 0.0]
    measure::bbm_gap $times $high $low [gate 5e-9 1e-9 0.0 3.3 $times] [gate 5e-9 1e-9 3.3 0.0 $times] 3.3 0
} -returnCodes error -match glob -result {no fall crossing*}

# Control decode
test control-channel2-gain2 {channel 2 at gain 2 turns on2 and gb on} -body {
    measure::control_levels 2 1
} -result {0 0 1 0 1 1 0 1 1 0 0 1}

test control-gain4 {gain code 2 and 3 turn gb and gcd on} -body {
    list [measure::control_levels 0 2] [measure::control_levels 3 3]
} -result {{1 0 0 0 0 1 1 1 1 0 1 0} {0 0 0 1 1 1 1 0 1 0 1 0}}

test control-range {a select out of range fails} -body {
    measure::control_levels 4 0
} -returnCodes error -match glob -result {*out of range}

test index-at {the first time at or after t} -body {
    list [measure::index_at {0 1 2 3} 1.5] [measure::index_at {0 1 2 3} 2] [measure::index_at {0 1 2 3} -1]
} -result {2 2 0}

# Scan states
test judge-right {an output 10 mV off a 1 V step passes} -body {
    lassign [measure::judge_state 2.64 1.9 1.65 4 1.65] expected miss tolerance
    list [format %.3f $expected] [format %.3f $tolerance] [expr {abs($miss) <= $tolerance}]
} -result {2.650 0.060 1}

test judge-gain {gain 4 read where gain 2 was meant fails} -body {
    lassign [measure::judge_state 1.95 1.8 1.65 2 1.65] expected miss tolerance
    list [format %.3f $expected] [format %.4f $tolerance] [expr {abs($miss) <= $tolerance}]
} -result {1.950 0.0250 1}

test judge-wrong-gain {the output of gain 4 at a gain-2 state is wrong} -body {
    lassign [measure::judge_state 2.25 1.8 1.65 2 1.65] expected miss tolerance
    expr {abs($miss) <= $tolerance}
} -result 0

test judge-sign {an output on the wrong side of the reference is wrong} -body {
    lassign [measure::judge_state 1.35 1.8 1.65 2 1.65] expected miss tolerance
    list [format %.3f $miss] [expr {abs($miss) <= $tolerance}]
} -result {-0.600 0}

# Loop gain against a known loop
test tian-known-loop {Tian's loop gain of a known amplifier gives its 46.45 degrees and 39.08 MHz} -body {
    set folder [makeDirectory tian_loop]
    file copy -force [file join $cases tian_loop.sp] $folder
    set old [pwd]
    cd $folder
    set status [catch {exec ngspice -b tian_loop.sp >& ngspice.log} message]
    cd $old
    lassign [measure::loop_margin [file join $folder tian_loop.txt]] margin unity
    lassign [lindex [measure::table [file join $folder tian_loop.txt] 9] 0] f vvr vvi ivr ivi vir vii iir iii
    set low [lindex [measure::tian [list $vvr $vvi] [list $ivr $ivi] [list $vir $vii] [list $iir $iii]] 0]
    list [format %.1f $margin] [format %.2f [expr {$unity / 1e6}]] [format %.2f $low]
} -result {46.5 39.08 50.00}

test loop-margin-missing {a loop table that was never written fails} -body {
    measure::loop_margin [file join $cases no_such_loop.txt]
} -returnCodes error -match glob -result {no data file*}

# Analysis guard of the multi-analysis decks
test analysis-guard {an analysis that made no plot ends the deck before its data is written} -body {
    set folder [makeDirectory analysis_guard]
    file copy -force [file join $cases analysis_guard.sp] $folder
    set old [pwd]
    cd $folder
    set status [catch {exec ngspice -b analysis_guard.sp >& ngspice.log}]
    cd $old
    list $status [file exists [file join $folder good.txt]] [file exists [file join $folder bad.txt]]
} -result {1 1 0}

test phase-margin-reversed {a loop gain measured the wrong way round fails} -body {
    set freqs [sweep 1e3 1e9 20]
    set res {}
    set ims {}
    foreach f $freqs {
        lassign [measure::cdiv {-50.0 0.0} [list 1.0 [expr {$f / 1e6}]]] re im
        lappend res $re
        lappend ims $im
    }
    measure::phase_margin $freqs $res $ims
} -returnCodes error -match glob -result {*not near 0*}

test phase-margin-one-pole {a one-pole loop of gain 100 has 90.6 degrees} -body {
    set freqs [sweep 1e3 1e10 40]
    set res {}
    set ims {}
    foreach f $freqs {
        lassign [measure::cdiv {100.0 0.0} [list 1.0 [expr {$f / 1e6}]]] re im
        lappend res $re
        lappend ims $im
    }
    lassign [measure::phase_margin $freqs $res $ims] margin unity
    list [format %.1f $margin] [format %.0f [expr {$unity / 1e6}]]
} -result {90.6 100}

# Reach of a bound
test reach-up {a ramp of 2% per volt from 1 V leaves 1% at 1.5 V going up} -body {
    lassign [sampled 0 3 61 {expr {0.02 * ($x - 1.0)}}] xs ys
    measure::reach $xs $ys 0.01 1.0 up
} -match near -result {1.5 1e-9}

test reach-down {the same ramp leaves 1% at 0.5 V going down} -body {
    lassign [sampled 0 3 61 {expr {0.02 * ($x - 1.0)}}] xs ys
    measure::reach $xs $ys 0.01 1.0 down
} -match near -result {0.5 1e-9}

test reach-unequal {a steeper rise above the start is found before the slow fall below} -body {
    lassign [sampled 0 3 301 {expr {$x > 1.0 ? 0.05 * ($x - 1.0) : 0.004 * ($x - 1.0)}}] xs ys
    list [format %.3f [measure::reach $xs $ys 0.01 1.0 up]] [format %.3f [measure::reach $xs $ys 0.002 1.0 down]]
} -result {1.200 0.500}

test reach-offset-start {a start between samples counts from its own value} -body {
    measure::reach {0 1 2 3} {0.0 0.0 0.0 0.04} 0.01 1.5 up
} -match near -result {2.25 1e-12}

test reach-already-out {a start already beyond the bound fails} -body {
    measure::reach {0 1 2} {0.05 0.05 0.05} 0.01 1.0 up
} -returnCodes error -match glob -result {*already beyond*}

test reach-never {a curve that never leaves the bound fails} -body {
    measure::reach {0 1 2} {0.0 0.001 0.002} 0.01 0.5 up
} -returnCodes error -match glob -result {*stays within*}

test reach-direction {an unknown direction fails} -body {
    measure::reach {0 1 2} {0.0 0.0 0.05} 0.01 0.5 sideways
} -returnCodes error -match glob -result {unknown direction*}

test reach-garbled-bound {a bound that is no number fails} -body {
    measure::reach {0 1 2} {0.0 0.0 0.05} one 0.5 up
} -returnCodes error -match glob -result {*positive number*}

# Settling to the final value
test settle-final-exponential {an exponential settles to 2% of its end after ln(50) time constants} -body {
    lassign [sampled 0 20e-6 20001 {expr {10e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle_final $xs $ys 0.02 0 10e-6 0.05
} -match near -result {3.912e-6 0.005e-6}

test settle-final-fraction {a 1% band takes ln(100) time constants} -body {
    lassign [sampled 0 20e-6 20001 {expr {10e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle_final $xs $ys 0.01 0 10e-6 0.05
} -match near -result {4.605e-6 0.005e-6}

test settle-final-offset {an end 3% off the expected value is the target, not a miss} -body {
    lassign [sampled 0 20e-6 20001 {expr {10.3e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    list [format %.3e [measure::settle_final $xs $ys 0.02 1e-6 10e-6 0.05]] [catch {measure::settle $xs $ys 10e-6 0.2e-6 1e-6}]
} -result {2.912e-06 1}

test settle-final-from-above {a fall from above settles the same way} -body {
    lassign [sampled 0 20e-6 20001 {expr {9.7e-6 * (1.0 + 2.0 * exp(-$x / 1e-6))}}] xs ys
    measure::settle_final $xs $ys 0.02 0 10e-6 0.05
} -match near -result {4.605e-6 0.005e-6}

test settle-final-far {an end 30% off the expected value fails} -body {
    lassign [sampled 0 20e-6 2001 {expr {13e-6 * (1.0 - exp(-$x / 1e-6))}}] xs ys
    measure::settle_final $xs $ys 0.02 0 10e-6 0.05
} -returnCodes error -match glob -result {ends at 1.2999*e-5, outside 5.0% of 10e-6}

test settle-final-dead {a block that never starts fails} -body {
    lassign [sampled 0 20e-6 2001 {expr {1e-12}}] xs ys
    measure::settle_final $xs $ys 0.02 0 10e-6 0.05
} -returnCodes error -match glob -result {ends at 1e-12, outside*}

test settle-final-short {values that do not match the times fail} -body {
    measure::settle_final {0 1 2} {1 1} 0.02 0 1 0.05
} -returnCodes error -match glob -result {3 times but 2 values}

# Channel change settling
# The record rises from 0.45 to 2.85 V at 100 ns with one time constant and falls back at
# 500 ns with another, sampled every 0.1 ns to 900 ns.
proc change_record {up down {high 2.85} {start 0} {end 900e-9}} {
    set low 0.45
    set times {}
    set values {}
    set count [expr {round(($end - $start) / 0.1e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * 0.1e-9}]
        if {$t < 100e-9} {
            set v $low
        } elseif {$t < 500e-9} {
            set v [expr {$high + ($low - $high) * exp(-($t - 100e-9) / $up)}]
        } else {
            set v [expr {$low + ($high - $low) * exp(-($t - 500e-9) / $down)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test change-exponential {a rise of 10 ns time constant settles to 0.1% of its step after ln(1000) = 6.91 of them} -body {
    lassign [change_record 10e-9 10e-9] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -match near -result {69.078e-9 0.05e-9}

test change-fall {a fall of 20 ns time constant settles after 138.2 ns} -body {
    lassign [change_record 10e-9 20e-9] times values
    measure::change_settling $times $values 500e-9 900e-9 1e-3 0.45
} -match near -result {138.155e-9 0.05e-9}

test change-fraction {a 1% band takes ln(100) time constants} -body {
    lassign [change_record 10e-9 10e-9] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-2 2.85
} -match near -result {46.052e-9 0.05e-9}

test change-swapped-edge {the fall read against the rising level fails} -body {
    lassign [change_record 10e-9 20e-9] times values
    measure::change_settling $times $values 500e-9 900e-9 1e-3 2.85
} -returnCodes error -match glob -result {*2.85*}

test change-stuck {a channel that never switches fails} -body {
    lassign [change_record 10e-9 10e-9 0.45] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -match glob -result {settles at 0.45, more than 5.0% of the 2.4 step*}

test change-wrong-level {a rise that ends 8% of its step short fails} -body {
    lassign [change_record 10e-9 10e-9 2.65] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -match glob -result {settles at 2.65,*}

test change-near-level {a rise that ends 2.5% short settles to its own level} -body {
    lassign [change_record 10e-9 10e-9 2.79] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -match near -result {69.078e-9 0.05e-9}

test change-still-moving {a rise of 100 ns time constant still moves at the stop and fails} -body {
    lassign [change_record 100e-9 10e-9] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -match glob -result {never settles*}

test change-short-end {a record that ends before the stop fails} -body {
    lassign [change_record 10e-9 10e-9 2.85 0 480e-9] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -match glob -result {the record runs from 0 to 4.8e-07 s, short of 7e-08 to 5e-07 s}

test change-short-start {a record that starts inside the window before the edge fails} -body {
    lassign [change_record 10e-9 10e-9 2.85 80e-9] times values
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -match glob -result {the record runs from 8e-08 to 9e-07 s,*}

test change-garbled {a garbled sample fails} -body {
    lassign [change_record 10e-9 10e-9] times values
    lset values 3000 abc
    measure::change_settling $times $values 100e-9 500e-9 1e-3 2.85
} -returnCodes error -result {'abc' is not a number}

test change-lengths {values that do not match the times fail} -body {
    measure::change_settling {0 1e-9 2e-9} {1 1} 1e-9 2e-9 1e-3 2.0
} -returnCodes error -result {3 times but 2 values}

test change-rounded-stop {a stop that passes the last sample by rounding alone is taken as the end} -body {
    lassign [change_record 10e-9 20e-9] times values
    measure::change_settling $times $values 500e-9 [expr {900 * 1e-9}] 1e-3 0.45
} -match near -result {138.155e-9 0.05e-9}

# Series branch from an admittance
proc branch_admittance {resistance capacitance frequency} {
    set reactance [expr {-1.0 / (2.0 * acos(-1) * $frequency * $capacitance)}]
    return [measure::cdiv {1.0 0.0} [list $resistance $reactance]]
}

test series-rc-known {1 kohm in series with 460 fF reads back at 20 MHz} -body {
    lassign [measure::series_rc [branch_admittance 1e3 460e-15 20e6] 20e6] resistance capacitance
    list [format %.1f $resistance] [format %.2f [expr {$capacitance * 1e15}]]
} -result {1000.0 460.00}

test series-rc-frequency {the same branch read at twice the frequency it was taken at is wrong by 2} -body {
    lassign [measure::series_rc [branch_admittance 1e3 460e-15 20e6] 40e6] resistance capacitance
    format %.2f [expr {$capacitance * 1e15}]
} -result 230.00

test series-rc-difference {a branch is the admittance with it less the one without, not the reverse} -body {
    set shunt {1e-4 2.5e-6}
    set with [measure::cadd $shunt [branch_admittance 500 200e-15 20e6]]
    lassign [measure::series_rc [measure::csub $with $shunt] 20e6] resistance capacitance
    set reversed [catch {measure::series_rc [measure::csub $shunt $with] 20e6}]
    list [format %.1f $resistance] [format %.2f [expr {$capacitance * 1e15}]] $reversed
} -result {500.0 200.00 1}

test series-rc-inductive {an inductive branch fails} -body {
    measure::series_rc {1e-4 -1e-3} 20e6
} -returnCodes error -match glob -result {branch is not capacitive*}

test series-rc-garbled {a garbled admittance fails} -body {
    measure::series_rc {nan 1e-6} 20e6
} -returnCodes error -match glob -result {*non-numeric*}

test series-rc-zero {a zero admittance fails} -body {
    measure::series_rc {0.0 0.0} 20e6
} -returnCodes error -match glob -result {complex division by zero}

# Resistance from a current sweep
test resistance-known {20 uA that move one end 3.2 mV against a still other end read 160 ohm} -body {
    measure::resistance {{-10e-6 1.6484 1.65} {0 1.65 1.65} {10e-6 1.6516 1.65}}
} -match near -result {160.0 1e-6}

test resistance-moving-end {a far end that moves with the current is taken off} -body {
    measure::resistance {{-10e-6 1.649 1.6499} {10e-6 1.651 1.6501}}
} -match near -result {90.0 1e-6}

test resistance-falling {a current that falls fails} -body {
    measure::resistance {{10e-6 1.6516 1.65} {-10e-6 1.6484 1.65}}
} -returnCodes error -match glob -result {*does not rise*}

test resistance-swapped {ends swapped give a negative resistance, which fails} -body {
    measure::resistance {{-10e-6 1.65 1.6484} {10e-6 1.65 1.6516}}
} -returnCodes error -match glob -result {resistance of -*}

test resistance-short {one point fails} -body {
    measure::resistance {{0 1.65 1.65}}
} -returnCodes error -match glob -result {*at least two points}

# Named terms
test terms-good {name = value lines read as a dict} -body {
    set terms [measure::terms [file join $cases noise_terms_good.txt]]
    list [dict size $terms] [dict get $terms frequency] [dict get $terms onoise_r.xbench.rsource0]
} -result {17 1000000.0 1.6e-17}

test terms-garbled {a message among the terms fails} -body {
    measure::terms [file join $cases noise_terms_garbled.txt]
} -returnCodes error -match glob -result {*line 6: not a name = value line}

test terms-nan {a nan term fails} -body {
    measure::terms [file join $cases noise_terms_nan.txt]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test terms-missing {a missing file fails} -body {
    measure::terms [file join $cases no_such_terms.txt]
} -returnCodes error -match glob -result {no data file*}

test terms-empty {an empty file fails} -body {
    measure::terms [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*holds no data}

# Noise shares
test noise-shares-split {devices split into channel, switches, testbench and array resistors, generators skipped} -body {
    set shares [measure::noise_shares [measure::terms [file join $cases noise_terms_good.txt]] onoise onoise_spectrum]
    set result {}
    foreach name {channel switches testbench array_resistors} {
        lappend result [format %.4g [dict get $shares $name]]
    }
    set result
} -result {8.3e-15 -7e-17 1.6e-17 2e-16}

test noise-shares-unbalanced {shares that do not add up to the total fail} -body {
    measure::noise_shares [measure::terms [file join $cases noise_terms_unbalanced.txt]] onoise onoise_spectrum
} -returnCodes error -match glob -result {device shares add up to*}

test noise-shares-no-total {a missing total fails} -body {
    measure::noise_shares [measure::terms [file join $cases noise_terms_good.txt]] onoise onoise_total
} -returnCodes error -match glob -result {no onoise_total among*}

test noise-shares-wrong-prefix {a prefix with no devices fails} -body {
    measure::noise_shares [measure::terms [file join $cases noise_terms_good.txt]] inoise onoise_spectrum
} -returnCodes error -match glob -result {no device shares under inoise}

# Noise figures of one gain
proc noise_case {args} {
    set four_kt [expr {4.0 * 1.380649e-23 * 300.15}]
    set resistors [expr {$four_kt * 10e3 * 3}]
    set point [dict create frequency 1e6 \
        onoise.m.xbench.xdut.xgain.x1.msky130_fd_pr__nfet_g5v0d10v5 [expr {1e-14 - $resistors}] \
        onoise_r.xbench.xdut.xarray.x53.x0.rbody $resistors \
        onoise.m.xbench.xdut.xmux.xmn0.msky130_fd_pr__nfet_g5v0d10v5 -2e-17 \
        onoise_r.xbench.rsource0 1e-17 \
        onoise_spectrum 0.999e-14 inoise_spectrum [expr {0.999e-14 / 4}]]
    set total [dict create \
        onoise_total.m.xbench.xdut.xgain.x1.msky130_fd_pr__nfet_g5v0d10v5 1e-6 \
        onoise_total.m.xbench.xdut.xarray.x4.msky130_fd_pr__nfet_g5v0d10v5 -1e-9 \
        onoise_total [expr {1e-6 - 1e-9}]]
    foreach {name value} $args {
        dict set point $name $value
    }
    set spectrum {}
    foreach f [sweep 100 1e8 10] {
        lappend spectrum [list $f 4e-14 1e-14]
    }
    return [list $spectrum $point $total]
}

test noise-figures-known {gain 2 with a flat transfer of 2 and 275 ohm of switches} -body {
    lassign [noise_case] spectrum point total
    set result {}
    foreach {name value} [measure::noise_figures 2 27 {mux 200 x 100 z 100} $spectrum $point $total] {
        lappend result $name [format %.5g $value]
    }
    set result
} -result {noise_in_1mhz_nv_g2 50.046 noise_out_uv_g2 1000.9 snr_db_g2 58.565 noise_switch_est_pct_g2 0.182 noise_switch_sim_pct_g2 -0.19964 noise_array_res_ratio_g2 1}

test noise-figures-wrong-point {a point run away from 1 MHz fails} -body {
    lassign [noise_case frequency 2e6] spectrum point total
    measure::noise_figures 2 27 {mux 200 x 100 z 100} $spectrum $point $total
} -returnCodes error -match glob -result {*point run is at 2e6 Hz}

test noise-figures-silent-resistors {array resistors that make no noise fail} -body {
    lassign [noise_case onoise_r.xbench.xdut.xarray.x53.x0.rbody 0.0 onoise_spectrum 0.959e-14] spectrum point total
    dict set point onoise.m.xbench.xdut.xgain.x1.msky130_fd_pr__nfet_g5v0d10v5 0.96e-14
    measure::noise_figures 2 27 {mux 200 x 100 z 100} $spectrum $point $total
} -returnCodes error -match glob -result {*array resistors make 0 times*}

test noise-figures-no-transfer {a sweep point with no input noise fails} -body {
    lassign [noise_case] spectrum point total
    lset spectrum 3 2 0.0
    measure::noise_figures 2 27 {mux 200 x 100 z 100} $spectrum $point $total
} -returnCodes error -match glob -result {*no transfer at*}

# Integrated power
test integrate-white {1e-14 V^2/Hz from 1 kHz to 100 MHz is 1e-6 V^2} -body {
    set freqs [sweep 1e3 1e8 10]
    set powers {}
    foreach f $freqs { lappend powers 1e-14 }
    measure::integrate_power $freqs $powers
} -match near -result {0.99999e-6 1e-12}

test integrate-flicker {1e-10/f over five decades is 1e-10 ln(1e5)} -body {
    set freqs [sweep 1e3 1e8 10]
    set powers {}
    foreach f $freqs { lappend powers [expr {1e-10 / $f}] }
    measure::integrate_power $freqs $powers
} -match near -result {1.151293e-9 1e-14}

test integrate-pole {a single pole at 10 MHz has a noise bandwidth of pi/2 times 10 MHz} -body {
    set freqs [sweep 1 1e12 40]
    set powers {}
    foreach f $freqs { lappend powers [expr {1.0 / (1.0 + ($f / 10e6) ** 2)}] }
    measure::integrate_power $freqs $powers
} -match near -result {15.708e6 0.05e6}

test integrate-negative {a negative density fails} -body {
    measure::integrate_power {1e3 1e4 1e5} {1e-14 -1e-14 1e-14}
} -returnCodes error -match glob -result {*not positive}

test integrate-lengths {unequal lists fail} -body {
    measure::integrate_power {1e3 1e4 1e5} {1e-14 1e-14}
} -returnCodes error -match glob -result {*frequencies against*}

# Switch noise from on-resistance
test switch-noise-gain2 {at gain 2 the units and R_Z count a quarter: 4kT times 275 ohm at 27 C} -body {
    measure::switch_noise 27 2 200 100 100
} -match near -result {4.5583e-18 0.001e-18}

test switch-noise-gains {gain 1 counts 400 ohm, gain 4 231.25 ohm} -body {
    set four_kt [expr {4.0 * 1.380649e-23 * 300.15}]
    list [format %.2f [expr {[measure::switch_noise 27 1 200 100 100] / $four_kt}]] \
        [format %.2f [expr {[measure::switch_noise 27 4 200 100 100] / $four_kt}]]
} -result {400.00 231.25}

test switch-noise-hot {at 125 C the same switches make 398.15/300.15 as much} -body {
    expr {[measure::switch_noise 125 2 200 100 100] / [measure::switch_noise 27 2 200 100 100]}
} -match near -result {1.32650 1e-5}

test switch-noise-gain3 {a gain of 3 fails} -body {
    measure::switch_noise 27 3 200 100 100
} -returnCodes error -match glob -result {gain 3 is not*}

test switch-noise-garbled {a resistance that is no number fails} -body {
    measure::switch_noise 27 2 200 abc 100
} -returnCodes error -match glob -result {unit resistance abc*}

# Signal-to-noise ratio
test snr-known {2.4 Vpp over 1 mV rms is 58.57 dB} -body {
    measure::snr 2.4 1e-3
} -match near -result {58.5733 1e-4}

test snr-zero {no noise fails} -body {
    measure::snr 2.4 0
} -returnCodes error -match glob -result {*must be positive}

# Supply rejection
test rejection-gain {10 mV out of 1 V on the supply at gain 2 is 46.02 dB} -body {
    measure::rejection 2 {0.01 0.0} {1.0 0.0}
} -match near -result {46.0206 1e-4}

test rejection-phase {the phase of the output does not matter} -body {
    measure::rejection 4 {0.0 -0.02} {1.0 0.0}
} -match near -result {46.0206 1e-4}

test rejection-supply {a supply response of 2 adds 6.02 dB} -body {
    measure::rejection 1 {0.001 0.0} {2.0 0.0}
} -match near -result {66.0206 1e-4}

test rejection-none {an output that does not move fails} -body {
    measure::rejection 1 {0.0 0.0} {1.0 0.0}
} -returnCodes error -match glob -result {no output response*}

test rejection-garbled {a garbled response fails} -body {
    measure::rejection 1 {abc 0.0} {1.0 0.0}
} -returnCodes error -match glob -result {*floating-point number*}

# Supply rejection post script on a known case
proc post_script {name folder} {
    set script [file join [file dirname [file dirname [file normalize [info script]]]] benches post $name]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

# Run a post script that must fail, and match its message
proc post_failure {name folder pattern} {
    lassign [post_script $name $folder] status output
    return [list $status [string match $pattern $output]]
}

# Copy some files of a case into a fresh folder of its own
proc partial_case {name source files} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    foreach file $files {
        file copy -force [file join $source $file] $folder
    }
    return $folder
}

test psrr-post-known {the post script reads each gain, picks the worst in the middle and at the end} -body {
    lassign [post_script psrr.tcl [file join $cases psrr]] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(psrr_\S+) = (\S+)$} $line - name value]} {
            lappend figures $name $value
        }
    }
    list $status $figures
} -result {0 {psrr_100k_g1_db 60.00 psrr_100k_g2_db 53.98 psrr_100k_g4_db 72.04 psrr_100k_min_db 53.98 psrr_1m_g1_db 40.00 psrr_1m_g2_db 46.02 psrr_1m_g4_db 38.06 psrr_1m_min_db 38.06}}

test psrr-post-missing {a run without its gain-4 sweep fails} -body {
    set folder [partial_case psrr_missing [file join $cases psrr] {psrr_g1.txt psrr_g2.txt}]
    post_failure psrr.tcl $folder {*no data file*psrr_g4.txt*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Linear range
proc compressed {middle upper lower} {
    set xs {}
    set ys {}
    for {set k 0} {$k <= 2000} {incr k} {
        set x [expr {$middle - 1.0 + $k * 0.001}]
        set d [expr {$x - $middle}]
        set c [expr {$d > 0 ? $upper : $lower}]
        lappend xs $x
        lappend ys [expr {$x + $c * $d * $d * $d}]
    }
    return [list $xs $ys]
}

test linear-range-known {a cubic compression of 0.02 above and 0.08 below mid-scale leaves 1% at +0.4907 and -0.2451 V} -body {
    lassign [compressed 1.65 -0.02 -0.08] xs ys
    lassign [measure::linear_range $xs $ys 1.65 0.3 0.02 0.01] in_low out_low in_high out_high
    list [format %.4f $in_low] [format %.4f $out_low] [format %.4f $in_high] [format %.4f $out_high]
} -result {1.4049 1.4060 2.1407 2.1383}

test linear-range-mirror {the same compression mirrored swaps the sides} -body {
    lassign [compressed 1.65 -0.08 -0.02] xs ys
    lassign [measure::linear_range $xs $ys 1.65 0.3 0.02 0.01] in_low - in_high -
    list [format %.4f [expr {1.65 - $in_low}]] [format %.4f [expr {$in_high - 1.65}]]
} -result {0.4907 0.2451}

test linear-range-wider {a 5% bound reaches further, to -0.4754 and +0.9510 V} -body {
    lassign [compressed 1.65 -0.02 -0.08] xs ys
    lassign [measure::linear_range $xs $ys 1.65 0.3 0.02 0.05] in_low - in_high -
    list [format %.4f $in_low] [format %.4f $in_high]
} -result {1.1746 2.6010}

test linear-range-straight {a straight line never leaves its range, which fails} -body {
    lassign [compressed 1.65 0.0 0.0] xs ys
    measure::linear_range $xs $ys 1.65 0.3 0.02 0.01
} -returnCodes error -match glob -result {*low end of the data is already within*}

test linear-range-bump {a 2% bump in the slope at 1.75 V does not end the range, and is reported} -body {
    lassign [compressed 1.65 -0.02 -0.08] xs ys
    set bumped {}
    foreach x $xs y $ys {
        lappend bumped [expr {$y + 0.02 * 0.03 * tanh(($x - 1.75) / 0.03)}]
    }
    lassign [measure::linear_range $xs $bumped 1.65 0.3 0.02 0.01] in_low - in_high - largest
    list [format %.4f $in_low] [format %.4f $in_high] [format %.3f $largest]
} -result {1.4223 2.1058 0.019}

test linear-range-flat {a flat curve has no mid-scale gain and fails} -body {
    measure::linear_range {1 2 3 4 5} {1 1 1 1 1} 3 1 0.5 0.01
} -returnCodes error -match glob -result {mid-scale gain is*}

test linear-range-garbled {inputs that do not rise fail} -body {
    measure::linear_range {1 2 2 4 5} {1 2 3 4 5} 3 1 0.5 0.01
} -returnCodes error -match glob -result {*does not rise*}

# Range post script on a known compression
# The output is m + u + k u^3 with u = G (s - m) and k = -0.02, so every gain leaves 1% at
# an output excursion of 0.44298 V and 10% at 1.30135 V.
proc range_case {folder skip} {
    file mkdir $folder
    foreach gain {1 2 4} span {1.65 0.9 0.45} {
        if {$gain == $skip} continue
        set channel [open [file join $folder range_g$gain.txt] w]
        foreach t {0 0.5e-6 1e-6} {
            puts $channel "$t [expr {1.65 - $span}] [expr {1.65 - $span}] 0"
        }
        for {set k 1} {$k <= 2000} {incr k} {
            set t [expr {1e-6 + $k * 1e-8}]
            set s [expr {1.65 - $span + 2.0 * $span * $k / 2000.0}]
            set u [expr {$gain * ($s - 1.65)}]
            puts $channel "$t $s $s [expr {1.65 + $u - 0.02 * $u * $u * $u}]"
        }
        close $channel
    }
}

test range-post-known {the post script finds the same output excursion at each gain} -body {
    set folder [file join [temporaryDirectory] range_known]
    range_case $folder 0
    lassign [post_script range.tcl $folder] status output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(range_in_low_g1_v|range_out_low_g1_v|range_out_high_g1_v|range_in_low_g4_v|range_in_high_g4_v|range_out_low_g4_v|swing_in_low_g1_v|swing_out_high_g2_v) = (\S+)$} $line - name value]} {
            lappend figures $name $value
        }
    }
    list $status $figures
} -cleanup {
    file delete -force $folder
} -result {0 {range_in_low_g1_v 1.207 range_out_low_g1_v 1.209 range_out_high_g1_v 2.091 swing_in_low_g1_v 0.349 swing_out_high_g2_v 2.907 range_in_low_g4_v 1.539 range_in_high_g4_v 1.761 range_out_low_g4_v 1.209}}

test range-post-missing {a run without its gain-2 ramp fails} -body {
    set folder [file join [temporaryDirectory] range_missing]
    range_case $folder 2
    post_failure range.tcl $folder {*no data file*range_g2.txt*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Harmonic levels
test harmonic-levels-known {1% second and 0.1% third read -40 and -60 dBc, the rest far down} -body {
    lassign [sampled 0 4e-6 4001 {expr {sin(2 * acos(-1) * 1e6 * $x) + 0.01 * sin(4 * acos(-1) * 1e6 * $x) + 0.001 * cos(6 * acos(-1) * 1e6 * $x)}}] xs ys
    set levels [measure::harmonic_levels $xs $ys 1e6 0 4 4]
    list [format %.2f [lindex $levels 0]] [format %.2f [lindex $levels 1]] [expr {[lindex $levels 2] < -100}]
} -result {-40.00 -60.00 1}

test harmonic-levels-order {the same harmonics the other way round swap places} -body {
    lassign [sampled 0 4e-6 4001 {expr {sin(2 * acos(-1) * 1e6 * $x) + 0.001 * sin(4 * acos(-1) * 1e6 * $x) + 0.01 * cos(6 * acos(-1) * 1e6 * $x)}}] xs ys
    set levels [measure::harmonic_levels $xs $ys 1e6 0 4 3]
    list [format %.2f [lindex $levels 0]] [format %.2f [lindex $levels 1]]
} -result {-60.00 -40.00}

test harmonic-levels-short {a record shorter than its periods fails} -body {
    lassign [sampled 0 2e-6 2001 {expr {sin(2 * acos(-1) * 1e6 * $x)}}] xs ys
    measure::harmonic_levels $xs $ys 1e6 0 4 5
} -returnCodes error -match glob -result {record ends before*}

test harmonic-levels-dead {a flat record has no fundamental and fails} -body {
    lassign [sampled 0 4e-6 401 {expr {1.65}}] xs ys
    measure::harmonic_levels $xs $ys 1e6 0 4 5
} -returnCodes error -match glob -result {no fundamental*}

# Window post script on one-pole responses
# Each point is one pole, placed so that it falls 3 dB (not 3.01 dB) at a bandwidth in MHz,
# swept from 100 kHz to 300 MHz at 200 points a decade; gains, when given, replace each
# setting's own low-frequency gain.
proc window_case {folder bandwidths {gains {}}} {
    file mkdir $folder
    set freqs [sweep 1e5 3e8 200]
    set index 0
    foreach gain {1 2 4} {
        foreach level {-1 -0.5 0 0.5 1} {
            set pole [expr {1e6 * [lindex $bandwidths $index] / sqrt(pow(10.0, 0.3) - 1.0)}]
            set low [expr {[llength $gains] ? [lindex $gains $index] : $gain}]
            set channel [open [file join $folder window_g${gain}_$level.txt] w]
            foreach f $freqs {
                set x [expr {$f / $pole}]
                puts $channel "$f [expr {$low / (1.0 + $x * $x)}] [expr {-$low * $x / (1.0 + $x * $x)}]"
            }
            close $channel
            incr index
        }
    }
}

proc window_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(bw_win_g\d_min_mhz|bw_win_g1_m0p9_mhz|bw_win_g2_p0p225_mhz|bw_win_g4_m0p1125_mhz|bw_window_min_mhz) = (\S+)$} $line - name value]} {
            lappend figures $name [format %.2f $value]
        } elseif {[string match {least bandwidth*} $line]} {
            lappend figures $line
        }
    }
    return $figures
}

test window-post-known {each point reads its pole, and the least is found last at gain 4} -body {
    set folder [file join [temporaryDirectory] window_known]
    window_case $folder {20 21 31 30 30  22 24 32 31 30.4  23.2 26.8 30.4 29.6 18}
    lassign [post_script window.tcl $folder] status output
    list $status [window_figures $output]
} -cleanup {
    file delete -force $folder
} -result {0 {bw_win_g1_m0p9_mhz 20.00 bw_win_g1_min_mhz 20.00 bw_win_g2_p0p225_mhz 31.00 bw_win_g2_min_mhz 22.00 bw_win_g4_m0p1125_mhz 26.80 bw_win_g4_min_mhz 18.00 {least bandwidth at gain 4 with the input at vcm + 0.225 V} bw_window_min_mhz 18.00}}

test window-post-first {the least found first, at gain 1 below mid-rail} -body {
    set folder [file join [temporaryDirectory] window_first]
    window_case $folder {14.4 21 31 30 30  22 24 32 31 30.4  23.2 26.8 30.4 29.6 18}
    lassign [post_script window.tcl $folder] status output
    list $status [lrange [window_figures $output] end-2 end]
} -cleanup {
    file delete -force $folder
} -result {0 {{least bandwidth at gain 1 with the input at vcm - 0.9 V} bw_window_min_mhz 14.40}}

test window-post-clipped {a point whose low-frequency gain is half the setting's fails} -body {
    set folder [file join [temporaryDirectory] window_clipped]
    window_case $folder {20 21 31 30 30  22 24 32 31 30.4  23.2 26.8 30.4 29.6 18} {1 1 1 1 1  2 2 2 2 1  4 4 4 4 4}
    post_failure window.tcl $folder {*gain 2, input at vcm + 0.45 V: low-frequency gain 1.0000 is not within 10% of 2*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

test window-post-missing {a run without one of its sweeps fails} -body {
    set folder [file join [temporaryDirectory] window_missing]
    window_case $folder {20 21 31 30 30  22 24 32 31 30.4  23.2 26.8 30.4 29.6 18}
    file delete [file join $folder window_g2_-0.5.txt]
    post_failure window.tcl $folder {*no data file*window_g2_-0.5.txt*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Change post script on exponential changes
proc change_case {folder up down {high 2.85}} {
    file mkdir $folder
    lassign [change_record $up $down $high] times values
    set channel [open [file join $folder change.txt] w]
    foreach t $times v $values {
        puts $channel "$t 0.45 2.85 $v"
    }
    close $channel
}

proc change_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(change_\S+_ns) = (\S+)$} $line - name value]} {
            lappend figures $name [format %.2f $value]
        } elseif {[string match {slower change*} $line]} {
            lappend figures $line
        }
    }
    return $figures
}

test change-post-worst {the slower change is picked, a fall of 20 ns time constant and then a rise} -body {
    set result {}
    foreach {name up down} {fall 10e-9 20e-9 rise 20e-9 10e-9} {
        set folder [file join [temporaryDirectory] change_$name]
        change_case $folder $up $down
        lassign [post_script change.tcl $folder] status output
        file delete -force $folder
        lappend result $status [change_figures $output]
    }
    return $result
} -result {0 {change_up_ns 69.08 change_down_ns 138.16 {slower change: the fall} change_settle_ns 138.16} 0 {change_up_ns 138.16 change_down_ns 69.08 {slower change: the rise} change_settle_ns 138.16}}

test change-post-stuck {a channel that never switches fails instead of reading 0} -body {
    set folder [file join [temporaryDirectory] change_stuck]
    change_case $folder 10e-9 10e-9 0.45
    lassign [post_script change.tcl $folder] status output
    list $status [string match {*settles at 0.45,*} $output] [string match {*change_up_ns*} $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 0}

test change-post-garbled {a record with a garbled row fails} -body {
    set folder [file join [temporaryDirectory] change_garbled]
    file mkdir $folder
    file copy -force [file join $cases change_garbled.txt] [file join $folder change.txt]
    post_failure change.tcl $folder {*change.txt line 4:*not a number*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Stage offsets across the gain-2 window
# Follower offsets of 5 and 8 mV, copy offsets of -10 and -6 mV and buffer offsets of 3 and
# -1 mV, with ym 0.6 V apart and vcm 0.4 mV above mid-rail.
set stage_low [dict create ym 1.349 x 1.354 zg 1.0476 out 1.0506 vcm 1.6504]
set stage_high [dict create ym 1.949 x 1.957 zg 2.2576 out 2.2566 vcm 1.6504]

proc rounded {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result $name [format %.4f $value]
    }
    return $result
}

test stage-offsets-known {each stage's offset at each end, and a share of 0.3/0.6 - 0.4/1.21 %} -body {
    rounded [measure::stage_offsets $stage_low $stage_high 2]
} -result {vos_gain_low_mv 5.0000 vos_gain_high_mv 8.0000 vos_copy_low_mv -10.0000 vos_copy_high_mv -6.0000 vos_buffer_low_mv 3.0000 vos_buffer_high_mv -1.0000 handover_share_pct 0.1694}

test stage-offsets-swapped {the ends swapped make ym fall, which fails} -body {
    measure::stage_offsets $stage_high $stage_low 2
} -returnCodes error -match glob -result {ym and zg must rise*}

test stage-offsets-gain {the copy is judged against the gain given, so gain 4 moves it by 2 (x - vcm)} -body {
    lrange [rounded [measure::stage_offsets $stage_low $stage_high 4]] 4 7
} -result {vos_copy_low_mv 582.8000 vos_copy_high_mv -619.2000}

test stage-offsets-missing {a level without zg fails} -body {
    measure::stage_offsets [dict remove $stage_low zg] $stage_high 2
} -returnCodes error -result {no zg at the low level}

test stage-offsets-garbled {a node voltage that is no number fails} -body {
    measure::stage_offsets $stage_low [dict replace $stage_high x nan] 2
} -returnCodes error -result {x at the high level is not a number: nan}

# Offset post script on the same stage offsets
proc offset_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line - name value]} {
            lappend figures $name [format %.4f $value]
        }
    }
    return $figures
}

test offset-post-known {the post script prints the offsets, both slopes and the stage offsets} -body {
    lassign [post_script offset.tcl [file join $cases offset]] status output
    list $status [offset_figures $output]
} -result {0 {vos_in_mv 20.4000 gain_error_g2_signed_pct 0.5000 gain_error_g2_pct 0.5000 vos_gain_low_mv 5.0000 vos_gain_high_mv 8.0000 vos_copy_low_mv -10.0000 vos_copy_high_mv -6.0000 vos_buffer_low_mv 3.0000 vos_buffer_high_mv -1.0000 handover_share_pct 0.1694 gain_factor_g1_pct -0.5000}}

test offset-post-missing {a run without its gain-1 sweep fails} -body {
    set folder [partial_case offset_missing [file join $cases offset] {offset_g2.txt offset_g4.txt}]
    post_failure offset.tcl $folder {*no data file*offset_g1.txt*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

test offset-post-no-probes {a gain-2 sweep without the stage nodes fails} -body {
    set folder [partial_case offset_no_probes [file join $cases offset] {offset_g1.txt offset_g4.txt}]
    set channel [open [file join $folder offset_g2.txt] w]
    puts $channel "1.35 1.35 1.0506 1.6504\n1.95 1.95 2.2566 1.6504"
    close $channel
    post_failure offset.tcl $folder {*4 columns, expected 7*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Operating points in ngspice's ASCII raw form, and the fingers of one device
set standby [file join $cases standby]
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
# Copy the standby case, with one raw file's text changed by a string map
proc standby_variant {name file map} {
    set folder [partial_case $name $::standby {cells.spice standby_corner.op standby_3.0.op standby_3.3.op standby_3.6.op}]
    set path [file join $folder $file]
    write_text $path [string map $map [read_text $path]]
    return $folder
}

test raw-point-known {an operating point reads as a dict of every vector, names in lower case} -body {
    set point [measure::raw_point [file join $standby standby_3.0.op]]
    list [dict size $point] [dict get $point v(vdd)] [dict get $point i(vcell)] \
        [dict get $point i(@m.xbench.xdut.xgain.x2.msky130_fd_pr__nfet_g5v0d10v5\[id\])]
} -result {9 3.0 -0.00049 4e-5}

test raw-point-missing {a missing raw file fails} -body {
    measure::raw_point [file join $standby no_such.op]
} -returnCodes error -match glob -result {no raw file*}

test raw-point-garbled {a value that is no number fails} -body {
    set folder [standby_variant raw_garbled standby_3.0.op {-4.900000000000000e-04 abc}]
    measure::raw_point [file join $folder standby_3.0.op]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*value of i(vcell) is not a number*}

test raw-point-sweep {a raw file of more than one point fails} -body {
    set folder [standby_variant raw_sweep standby_3.0.op {{No. Points: 1} {No. Points: 2}}]
    measure::raw_point [file join $folder standby_3.0.op]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds 2 points, not one operating point}

test raw-point-short {a raw file that ends before its last value fails} -body {
    set folder [partial_case raw_short $standby {standby_3.0.op}]
    set path [file join $folder standby_3.0.op]
    set lines [split [string trimright [read_text $path]] \n]
    write_text $path [join [lrange $lines 0 end-2] \n]
    measure::raw_point $path
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*is not a number: ''}

test raw-point-complex {an ac or noise raw file of complex values fails} -body {
    set folder [standby_variant raw_complex standby_3.0.op {{Flags: real} {Flags: complex}}]
    measure::raw_point [file join $folder standby_3.0.op]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*holds complex data, not real}

test cell-devices-known {the MOSFETs of one subcircuit, continuation joined, in lower case} -body {
    lmap device [measure::cell_devices [file join $standby cells.spice] gamux_ccii] {lrange $device 0 5}
} -result {{x1 sky130_fd_pr__nfet_g5v0d10v5 nx gn vss vss} {x2 sky130_fd_pr__nfet_g5v0d10v5 vss gn nx vss} {x3 sky130_fd_pr__nfet_g5v0d10v5 nz gn vss vss} {x4 sky130_fd_pr__pfet_g5v0d10v5 px gp vdd vdd} {x5 sky130_fd_pr__pfet_g5v0d10v5 vdd gp px vdd}}

test cell-devices-no-cell {a netlist without the subcircuit fails} -body {
    measure::cell_devices [file join $standby cells.spice] nokit_cell
} -returnCodes error -match glob -result {*has no subcircuit nokit_cell}

test cell-devices-missing {a missing netlist fails} -body {
    measure::cell_devices [file join $standby no_such.spice] gamux_ccii
} -returnCodes error -match glob -result {no netlist*}

test finger-current-known {the fingers of MNX either way round add up, without the Z finger or the other instance} -body {
    set point [measure::raw_point [file join $standby standby_3.0.op]]
    set devices [measure::cell_devices [file join $standby cells.spice] gamux_ccii]
    list [format %.3f [expr {1e6 * [measure::finger_current $point xbench.xdut.xgain $devices gn vss nx]}]] \
        [format %.3f [expr {1e6 * [measure::finger_current $point xbench.xdut.xgain $devices gp vdd px]}]] \
        [format %.3f [expr {1e6 * [measure::finger_current $point xbench.xdut.xgain $devices gn vss nz]}]]
} -result {70.000 70.000 1000.000}

test finger-current-none {a gate that no device of the channel has fails} -body {
    set point [measure::raw_point [file join $standby standby_3.0.op]]
    set devices [measure::cell_devices [file join $standby cells.spice] gamux_ccii]
    measure::finger_current $point xbench.xdut.xgain $devices gp vss nx
} -returnCodes error -result {no device with its gate on gp joins nx and vss}

test finger-current-no-vector {a finger whose current was not saved fails} -body {
    set point [measure::raw_point [file join $standby standby_3.0.op]]
    set devices [measure::cell_devices [file join $standby cells.spice] gamux_ccii]
    measure::finger_current $point xbench.xdut.xbuffer $devices gn vss nx
} -returnCodes error -match glob -result {the operating point has no current i(@m.xbench.xdut.xbuffer.x1.*}

test finger-current-reversed {a finger that carries no current or a reversed one fails} -body {
    set point [measure::raw_point [file join $standby standby_3.0.op]]
    set devices [measure::cell_devices [file join $standby cells.spice] gamux_ccii]
    dict set point i(@m.xbench.xdut.xgain.x2.msky130_fd_pr__nfet_g5v0d10v5\[id\]) -4e-5
    measure::finger_current $point xbench.xdut.xgain $devices gn vss nx
} -returnCodes error -result {x2 between nx and vss carries -4e-5 A, not a positive current}

# Standby post script
test standby-post-known {the post script prints both mains at each supply and the larger change} -body {
    lassign [post_script standby.tcl $standby] status output
    list $status [offset_figures $output] [string match "*larger change on mpx*" $output]
} -result {0 {icell_corner_ua 500.0000 isb_mnx_3v0_ua 70.0000 isb_mpx_3v0_ua 70.0000 icell_3v0_ua 490.0000 isb_mnx_3v3_ua 73.0000 isb_mpx_3v3_ua 74.0000 icell_3v3_ua 500.0000 isb_mnx_3v6_ua 77.0000 isb_mpx_3v6_ua 80.0000 icell_3v6_ua 539.0000 isb_change_mnx_pct 10.0000 isb_change_mpx_pct 14.2857 isb_change_pct 14.2857 icell_change_pct 10.0000} 1}

test standby-post-other-order {the larger change is taken when it is the NMOS main's} -body {
    set folder [standby_variant standby_nmos standby_3.6.op {4.2e-05 4.9e-05}]
    lassign [post_script standby.tcl $folder] status output
    list $status [dict get [offset_figures $output] isb_change_pct] [string match "*larger change on mnx*" $output]
} -cleanup {
    file delete -force $folder
} -result {0 20.0000 1}

test standby-post-falling {a current that falls with the supply counts as a change too} -body {
    set folder [standby_variant standby_falling standby_3.6.op {4.0e-05 2.8e-05}]
    lassign [post_script standby.tcl $folder] status output
    list $status [dict get [offset_figures $output] isb_change_mpx_pct] [dict get [offset_figures $output] isb_change_pct]
} -cleanup {
    file delete -force $folder
} -result {0 20.0000 20.0000}

test standby-post-missing {a run without its 3.6 V point fails and prints no figure} -body {
    set folder [partial_case standby_missing $standby {cells.spice standby_corner.op standby_3.0.op standby_3.3.op}]
    lassign [post_script standby.tcl $folder] status output
    list $status [string match {*no raw file*standby_3.6.op*} $output] [offset_figures $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 {}}

test standby-post-no-netlist {a run without the netlist that it included fails} -body {
    set folder [partial_case standby_no_netlist $standby {standby_corner.op standby_3.0.op standby_3.3.op standby_3.6.op}]
    post_failure standby.tcl $folder {*no netlist*cells.spice*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

test standby-post-wrong-supply {a point taken at another supply than its name fails} -body {
    set folder [standby_variant standby_supply standby_3.6.op {3.600000000000000e+00 3.300000000000000e+00}]
    post_failure standby.tcl $folder {*standby_3.6.op has vdd at 3.3 V*}
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Fail on any failed or skipped test
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
