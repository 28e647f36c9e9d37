# Bench measurements

namespace eval measure {
    namespace export *
}

# Stop the run with a message
proc measure::fail {message} {
    puts stderr "measure: $message"
    exit 1
}

# Print one figure as the sign-off reads it
proc measure::emit {name value {format %.6g}} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "figure $name is not a finite number: $value"
    }
    puts "$name = [format $format $value]"
}

# Read a whole file; what names it in the message when it is missing
proc measure::read_file {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a table of numbers written by wrdata
proc measure::table {path {columns 0}} {
    set text [measure::read_file $path "data file"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || $field != $field} {
                error "$path line $number: '$field' is not a number"
            }
            lappend row [expr {double($field)}]
        }
        if {$columns > 0 && [llength $row] != $columns} {
            error "$path line $number: [llength $row] columns, expected $columns"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# Take one column of a table
proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Check that abscissae rise strictly
proc measure::rising {xs} {
    if {[llength $xs] < 2} {
        error "fewer than two points"
    }
    set previous [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            error "abscissa does not rise at $x"
        }
        set previous $x
    }
}

# Interpolate y at x
proc measure::at {xs ys x} {
    measure::rising $xs
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the data, [lindex $xs 0] to [lindex $xs end]"
    }
    set count [llength $xs]
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x1 >= $x} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Find where y crosses a level, first after a start
# Edge is rise, fall or either.
proc measure::cross {xs ys level {edge either} {start -Inf}} {
    measure::rising $xs
    if {$edge ni {rise fall either}} {
        error "unknown edge $edge"
    }
    set count [llength $xs]
    for {set k 1} {$k < $count} {incr k} {
        set x1 [lindex $xs $k]
        if {$x1 <= $start} continue
        set x0 [lindex $xs [expr {$k - 1}]]
        set y0 [expr {[lindex $ys [expr {$k - 1}]] - $level}]
        set y1 [expr {[lindex $ys $k] - $level}]
        set up [expr {$y0 < 0 && $y1 >= 0}]
        set down [expr {$y0 > 0 && $y1 <= 0}]
        if {($up && $edge ne "fall") || ($down && $edge ne "rise")} {
            set x [expr {$x0 + ($x1 - $x0) * (-$y0) / ($y1 - $y0)}]
            if {$x >= $start} {
                return $x
            }
        }
    }
    error "no $edge crossing of $level after $start"
}

# Mean of y over x from a start to the end
proc measure::mean {xs ys start {stop Inf}} {
    measure::rising $xs
    set area 0.0
    set span 0.0
    set count [llength $xs]
    for {set k 1} {$k < $count} {incr k} {
        set x0 [expr {max([lindex $xs [expr {$k - 1}]], $start)}]
        set x1 [expr {min([lindex $xs $k], $stop)}]
        if {$x1 <= $x0} continue
        set y0 [measure::at $xs $ys $x0]
        set y1 [measure::at $xs $ys $x1]
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set span [expr {$span + $x1 - $x0}]
    }
    if {$span <= 0} {
        error "no data between $start and $stop"
    }
    return [expr {$area / $span}]
}

# Least and greatest y from a start
proc measure::extremes {xs ys {start -Inf} {stop Inf}} {
    set low Inf
    set high -Inf
    foreach x $xs y $ys {
        if {$x < $start || $x > $stop} continue
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$low == Inf} {
        error "no data between $start and $stop"
    }
    return [list $low $high]
}

# Time from a start until y enters a band about a target and stays there
proc measure::settle {xs ys target tolerance start} {
    measure::rising $xs
    if {$tolerance <= 0} {
        error "tolerance must be positive"
    }
    if {abs([lindex $ys end] - $target) > $tolerance} {
        error "never settles within $tolerance of $target, ends at [lindex $ys end]"
    }
    set entry $start
    set count [llength $xs]
    for {set k [expr {$count - 1}]} {$k > 0} {incr k -1} {
        set x0 [lindex $xs [expr {$k - 1}]]
        set y0 [lindex $ys [expr {$k - 1}]]
        if {$x0 < $start} break
        if {abs($y0 - $target) > $tolerance} {
            set x1 [lindex $xs $k]
            set y1 [lindex $ys $k]
            set edge [expr {$y0 > $target ? $target + $tolerance : $target - $tolerance}]
            set entry [expr {$x0 + ($x1 - $x0) * ($edge - $y0) / ($y1 - $y0)}]
            break
        }
    }
    return [expr {max($entry - $start, 0.0)}]
}

# Overshoot of a step from v0 to v1, in percent of the step
# The figure is negative when the response never passes v1.
proc measure::overshoot {xs ys v0 v1 start {stop Inf}} {
    set step [expr {$v1 - $v0}]
    if {$step == 0} {
        error "zero step"
    }
    lassign [measure::extremes $xs $ys $start $stop] low high
    if {$step > 0} {
        set peak [expr {$high - $v1}]
    } else {
        set peak [expr {$v1 - $low}]
    }
    return [expr {100.0 * $peak / abs($step)}]
}

# Overshoot of each step of a record, in percent of its step
# steps holds a name, an edge time and the end of the step's segment for each step. A step runs
# from the mean over the window before its edge to the mean over the segment's last window.
# Returns name overshoot pairs in the order of steps.
proc measure::step_overshoots {times values steps {window 40e-9}} {
    if {[llength $steps] == 0 || [llength $steps] % 3} {
        error "steps needs name edge end triples"
    }
    set figures {}
    foreach {name edge end} $steps {
        if {$end - $window <= $edge} {
            error "step $name ends within $window of its edge"
        }
        if {[lindex $times end] < $end} {
            error "step $name ends at $end, after the record's end [lindex $times end]"
        }
        set before [measure::mean $times $values [expr {$edge - $window}] $edge]
        set after [measure::mean $times $values [expr {$end - $window}] $end]
        lappend figures $name [measure::overshoot $times $values $before $after $edge $end]
    }
    return $figures
}

# Print each step's overshoot of a two-column record and the largest, named by its step
proc measure::report_overshoots {path steps} {
    set rows [measure::table $path 2]
    set figures [measure::step_overshoots [measure::column $rows 0] [measure::column $rows 1] $steps]
    foreach {name overshoot} $figures {
        measure::emit overshoot_${name}_pct $overshoot
    }
    lassign [measure::worst max $figures] overshoot worst
    puts "largest overshoot on step $worst"
    measure::emit overshoot_pct $overshoot
}

# Magnitude of a complex number in re im form
proc measure::magnitude {re im} {
    return [expr {hypot($re, $im)}]
}

# Frequency where a response first falls 3 dB below its first point
proc measure::bandwidth {freqs magnitudes} {
    return [measure::falls_to $freqs $magnitudes -3.0]
}

# Frequency where a response first falls to a level in dB against its first point
proc measure::falls_to {freqs magnitudes level} {
    measure::rising $freqs
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "response at the first frequency is $reference"
    }
    set decibels {}
    set logs {}
    foreach f $freqs m $magnitudes {
        if {$m <= 0 || $f <= 0} {
            error "non-positive magnitude or frequency at $f"
        }
        lappend decibels [expr {20.0 * log10($m / $reference)}]
        lappend logs [expr {log10($f)}]
    }
    return [expr {pow(10.0, [measure::cross $logs $decibels $level fall])}]
}

# Largest departure in dB from the first frequency's magnitude, over the sweep up to a stop
# frequency; a peak and a dip of equal size are told apart by sign, and the larger in size wins
proc measure::flatness {freqs magnitudes stop} {
    measure::rising $freqs
    if {[llength $freqs] != [llength $magnitudes]} {
        error "[llength $freqs] frequencies against [llength $magnitudes] magnitudes"
    }
    if {$stop <= [lindex $freqs 0] || $stop > [lindex $freqs end]} {
        error "$stop lies outside the sweep, [lindex $freqs 0] to [lindex $freqs end]"
    }
    set reference [lindex $magnitudes 0]
    if {$reference <= 0} {
        error "response at the first frequency is $reference"
    }
    set worst 0.0
    foreach f $freqs m $magnitudes {
        if {$f > $stop} break
        if {$m <= 0} {
            error "non-positive magnitude at $f"
        }
        set decibels [expr {20.0 * log10($m / $reference)}]
        if {abs($decibels) > abs($worst)} {
            set worst $decibels
        }
    }
    set last [measure::at $freqs $magnitudes $stop]
    set decibels [expr {20.0 * log10($last / $reference)}]
    if {abs($decibels) > abs($worst)} {
        set worst $decibels
    }
    return $worst
}

# Fail unless two currents that flow in series agree within a fraction of the larger
proc measure::series_current {first a second b fraction} {
    foreach name [list $first $second] value [list $a $b] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name carries $value A, not a positive current"
        }
    }
    set larger [expr {max($a, $b)}]
    if {abs($a - $b) > $fraction * $larger} {
        error "$first carries [format %.4g [expr {1e6 * $a}]] uA and $second\
            [format %.4g [expr {1e6 * $b}]] uA in series"
    }
    return [expr {1e6 * $larger}]
}

# Complex arithmetic on {re im} pairs
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc measure::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc measure::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Loop gain from Tian's two injections
# Run v injects 1 V in series at the break, run i injects 1 A into the break node.
# vv and iv are the node voltage and the probe current of run v, vi and ii those of run i.
proc measure::tian {vv iv vi ii} {
    set cross [measure::csub [measure::cmul $iv $vi] [measure::cmul $vv $ii]]
    set sum [measure::cadd [measure::cadd [measure::cmul {2.0 0.0} $cross] $vv] $ii]
    set inner [measure::csub {1.0 0.0} [measure::cdiv {1.0 0.0} $sum]]
    return [measure::cmul {-1.0 0.0} [measure::cdiv {1.0 0.0} $inner]]
}

# Phase margin and unity-gain frequency of a loop gain
# The loop gain comes as lists of re and im over rising frequency, in Tian's sign, which
# is positive at low frequency for negative feedback. The margin is 180 degrees plus the
# phase unwrapped from the first point up to the first unity crossing.
proc measure::phase_margin {freqs res ims} {
    measure::rising $freqs
    set magnitudes {}
    foreach re $res im $ims {
        lappend magnitudes [expr {20.0 * log10(max(hypot($re, $im), 1e-300))}]
    }
    if {[lindex $magnitudes 0] <= 0} {
        error "loop gain starts at [lindex $magnitudes 0] dB, below unity"
    }
    set logs {}
    foreach f $freqs {
        lappend logs [expr {log10($f)}]
    }
    set crossing [measure::cross $logs $magnitudes 0.0 fall]
    set unity [expr {pow(10.0, $crossing)}]

    # Unwrap the phase so that a lagging loop keeps falling
    set phases {}
    set previous {}
    set offset 0.0
    foreach re $res im $ims {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
            while {$phase + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }
    if {abs([lindex $phases 0]) > 60.0} {
        error "loop gain starts at [format %.1f [lindex $phases 0]] degrees, not near 0: positive feedback or a reversed probe"
    }
    set phase [measure::at $logs $phases $crossing]
    return [list [expr {180.0 + $phase}] $unity]
}

# Phase margin and unity-gain frequency of a loop from its two-injection table
# Each row holds the frequency, then vv, iv, vi and ii as re and im pairs, as the stab and
# core decks write them.
proc measure::loop_margin {path} {
    set freqs {}
    set res {}
    set ims {}
    foreach row [measure::table $path 9] {
        lassign $row f vvr vvi ivr ivi vir vii iir iii
        lassign [measure::tian [list $vvr $vvi] [list $ivr $ivi] [list $vir $vii] [list $iir $iii]] re im
        lappend freqs $f
        lappend res $re
        lappend ims $im
    }
    return [measure::phase_margin $freqs $res $ims]
}

# Amplitude of each harmonic from the first up to a count, by a direct Fourier sum
# The record is resampled on an even grid of samples points per period over whole periods.
# Returns the amplitudes and the largest magnitude on the grid.
proc measure::harmonics {times values frequency start periods count {samples 200}} {
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $samples}]
    set total [expr {$samples * $periods}]
    if {$start + $periods * $period > [lindex $times end] * (1 + 1e-9)} {
        error "record ends before $periods periods from $start"
    }
    set grid {}
    set scale 0.0
    for {set k 0} {$k < $total} {incr k} {
        set v [measure::at $times $values [expr {min($start + ($k + 0.5) * $step, [lindex $times end])}]]
        lappend grid $v
        set scale [expr {max($scale, abs($v))}]
    }
    set amplitudes {}
    for {set h 1} {$h <= $count} {incr h} {
        set re 0.0
        set im 0.0
        set k 0
        foreach v $grid {
            set angle [expr {2.0 * acos(-1) * $h * ($k + 0.5) / $samples}]
            set re [expr {$re + $v * cos($angle)}]
            set im [expr {$im + $v * sin($angle)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * hypot($re, $im) / $total}]
    }
    return [list $amplitudes $scale]
}

# Harmonic distortion of a record over whole periods
proc measure::thd {times values frequency start periods {harmonics 9} {samples 200}} {
    set amplitudes [lindex [measure::harmonics $times $values $frequency $start $periods $harmonics $samples] 0]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental in the record"
    }
    set rest 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set rest [expr {$rest + $amplitude * $amplitude}]
    }
    return [list [expr {10.0 * log10(max($rest, 1e-30) / ($fundamental * $fundamental))}] $fundamental]
}

# Worst of named values
# Mode is min or max; returns the value and its name.
proc measure::worst {mode pairs} {
    if {$mode ni {min max}} {
        error "unknown mode $mode"
    }
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "worst needs name value pairs"
    }
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "value of $name is not a number: $value"
        }
        if {$best eq "" || ($mode eq "min" && $value < [lindex $best 1]) || ($mode eq "max" && $value > [lindex $best 1])} {
            set best [list $name $value]
        }
    }
    return [lreverse $best]
}

# Run a post script body and turn any error into a failed run
proc measure::run {body} {
    if {[catch {uplevel 1 $body} message]} {
        measure::fail $message
    }
}

# Folder of the run, from the sign-off or the current one
proc measure::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    return [pwd]
}

# Break-before-make gap of one channel change
# From an edge on, the old channel is off once its last gate drive has finished turning off
# (on falls through 10% of the supply and on_b rises through 90%), and the new channel starts
# to turn on when its first gate drive does (on rises through 10% or on_b falls through 90%).
# The gap is the second time less the first, so a positive gap breaks before it makes.
proc measure::bbm_gap {times old_on old_on_b new_on new_on_b supply edge} {
    set low [expr {0.1 * $supply}]
    set high [expr {0.9 * $supply}]
    set off [expr {max([measure::cross $times $old_on $low fall $edge], [measure::cross $times $old_on_b $high rise $edge])}]
    set on [expr {min([measure::cross $times $new_on $low rise $edge], [measure::cross $times $new_on_b $high fall $edge])}]
    return [expr {$on - $off}]
}

# Judge one settled state of a scan
# The output must lie within 5% of the expected step plus 10 mV of reference + gain
# (input - reference), where the step is taken from the previous state's expected value.
# Returns the expected value, the miss and the tolerance.
proc measure::judge_state {output input reference gain previous} {
    set expected [expr {$reference + $gain * ($input - $reference)}]
    set tolerance [expr {0.05 * abs($expected - $previous) + 0.01}]
    return [list $expected [expr {$output - $expected}] $tolerance]
}

# First index whose time is at or after t
proc measure::index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t > [lindex $times $high]} {
        error "time $t lies after the end of the run"
    }
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] < $t} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# Levels of the control outputs for a select and a gain code, 1 for vdd
# The order is on0..on3, on0_b..on3_b, gb, gb_b, gcd, gcd_b.
proc measure::control_levels {select gain} {
    if {$select ni {0 1 2 3} || $gain ni {0 1 2 3}} {
        error "select $select or gain code $gain out of range"
    }
    set levels {}
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {$select == $k}]
    }
    for {set k 0} {$k < 4} {incr k} {
        lappend levels [expr {$select != $k}]
    }
    set gb [expr {$gain != 0}]
    set gcd [expr {$gain >> 1}]
    return [concat $levels [list $gb [expr {!$gb}] $gcd [expr {!$gcd}]]]
}

# Abscissa where |y| first leaves a bound, walking from a start up or down
# |y| must lie within the bound at the start and must leave it before the data ends.
proc measure::reach {xs ys bound start direction} {
    measure::rising $xs
    if {$direction ni {up down}} {
        error "unknown direction $direction"
    }
    if {![string is double -strict $bound] || $bound <= 0} {
        error "bound must be a positive number, not $bound"
    }
    set y0 [measure::at $xs $ys $start]
    if {abs($y0) > $bound} {
        error "|y| is [format %.4g [expr {abs($y0)}]] at $start, already beyond $bound"
    }
    set x0 $start
    set count [llength $xs]
    if {$direction eq "up"} {
        set order {}
        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $xs $k] > $start} { lappend order $k }
        }
    } else {
        set order {}
        for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
            if {[lindex $xs $k] < $start} { lappend order $k }
        }
    }
    foreach k $order {
        set x1 [lindex $xs $k]
        set y1 [lindex $ys $k]
        if {abs($y1) > $bound} {
            set level [expr {$y1 > 0 ? $bound : -$bound}]
            return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    error "|y| stays within $bound from $start to the end of the data"
}

# Time from a start until y stays within a fraction of its final value
# The final value is the last sample, so the record must run well past the settling. It must
# also lie within a band (a fraction) of the expected value, so that a wrong level fails.
proc measure::settle_final {xs ys fraction start expected band} {
    if {[llength $ys] != [llength $xs]} {
        error "[llength $xs] times but [llength $ys] values"
    }
    if {$fraction <= 0 || $band <= 0 || $expected == 0} {
        error "fraction, band and expected value must be nonzero and the first two positive"
    }
    set final [lindex $ys end]
    if {abs($final - $expected) > $band * abs($expected)} {
        error "ends at $final, outside [expr {100.0 * $band}]% of $expected"
    }
    return [measure::settle $xs $ys $final [expr {$fraction * abs($final)}] $start]
}

# Series resistance and capacitance of a branch from its admittance at one frequency
# The admittance is a {re im} pair; a branch that is not capacitive fails.
proc measure::series_rc {admittance frequency} {
    if {$frequency <= 0} {
        error "frequency must be positive"
    }
    lassign [measure::cdiv {1.0 0.0} $admittance] resistance reactance
    if {$reactance >= 0} {
        error "branch is not capacitive, reactance $reactance ohm"
    }
    return [list $resistance [expr {-1.0 / (2.0 * acos(-1) * $frequency * $reactance)}]]
}

# Small-signal resistance between two nodes from a current sweep
# Each row holds the forced current, then the voltages of the two ends; the slope is taken
# between the first and the last row.
proc measure::resistance {rows} {
    if {[llength $rows] < 2} {
        error "a resistance needs at least two points"
    }
    lassign [lindex $rows 0] i0 a0 b0
    lassign [lindex $rows end] i1 a1 b1
    if {$i1 <= $i0} {
        error "the forced current does not rise, $i0 to $i1 A"
    }
    set value [expr {(($a1 - $b1) - ($a0 - $b0)) / ($i1 - $i0)}]
    if {!($value > 0)} {
        error "resistance of $value ohm"
    }
    return $value
}

# Read the name = value lines that ngspice prints for a plot of scalars
proc measure::terms {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set terms [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line - name value]} {
            error "$path line $number: not a name = value line"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$path line $number: '$value' is not a finite number"
        }
        dict set terms $name [expr {double($value)}]
    }
    if {[dict size $terms] == 0} {
        error "$path holds no data"
    }
    return $terms
}

# Split the noise of a .noise run among the channel, its on-switches and the testbench
# Terms are device shares in V^2/Hz or V^2 named PREFIX.TYPE.PATH or PREFIX_TYPE.PATH, with
# each device's generators under its name; total names the sum that ngspice gives. Every MOS
# of the multiplexer and of the resistor array counts as a switch, anything outside
# xbench.xdut as the testbench. The array's own resistors are also returned on their own.
proc measure::noise_shares {terms prefix total} {
    if {![dict exists $terms $total]} {
        error "no $total among the noise terms"
    }
    set shares [dict create channel 0.0 switches 0.0 testbench 0.0 array_resistors 0.0]
    set sum 0.0
    set scale 0.0
    set devices 0
    dict for {name value} $terms {
        if {![regexp "^[string map {. \\.} $prefix]\[._\](\[a-z\]+)\\.(.+)\$" $name - type path]} continue

        # Skip a generator, whose parent device is also listed
        if {[regexp {^(.*)[._][^._]+$} $name - parent] && [dict exists $terms $parent]} continue

        incr devices
        set sum [expr {$sum + $value}]
        set scale [expr {$scale + abs($value)}]
        if {![string match xbench.xdut.* $path]} {
            dict set shares testbench [expr {[dict get $shares testbench] + $value}]
        } elseif {$type eq "m" && ([string match xbench.xdut.xmux.* $path] || [string match xbench.xdut.xarray.* $path])} {
            dict set shares switches [expr {[dict get $shares switches] + $value}]
        } else {
            dict set shares channel [expr {[dict get $shares channel] + $value}]
            if {$type eq "r" && [string match xbench.xdut.xarray.* $path]} {
                dict set shares array_resistors [expr {[dict get $shares array_resistors] + $value}]
            }
        }
    }
    if {$devices == 0} {
        error "no device shares under $prefix"
    }
    set expected [dict get $terms $total]
    if {abs($sum - $expected) > 1e-6 * max($scale, abs($expected))} {
        error "device shares add up to $sum against $total = $expected"
    }
    return $shares
}

# Integral of a power density over frequency
# Each interval is taken as a power law between its end points, which is exact for white
# and 1/f noise.
proc measure::integrate_power {freqs powers} {
    measure::rising $freqs
    if {[llength $freqs] != [llength $powers]} {
        error "[llength $freqs] frequencies against [llength $powers] densities"
    }
    set total 0.0
    set f0 [lindex $freqs 0]
    set p0 [lindex $powers 0]
    foreach f1 [lrange $freqs 1 end] p1 [lrange $powers 1 end] {
        if {!($p0 > 0) || !($p1 > 0) || $f0 <= 0} {
            error "density $p0 at $f0 Hz or $p1 at $f1 Hz is not positive"
        }
        set slope [expr {log($p1 / $p0) / log($f1 / $f0)}]
        if {abs($slope + 1.0) < 1e-9} {
            set area [expr {$p0 * $f0 * log($f1 / $f0)}]
        } else {
            set area [expr {$p0 * $f0 / ($slope + 1.0) * (pow($f1 / $f0, $slope + 1.0) - 1.0)}]
        }
        set total [expr {$total + $area}]
        set f0 $f1
        set p0 $p1
    }
    return $total
}

# Input-referred noise density of the on-switches, in V^2/Hz, from their on-resistance
# The multiplexer switch is in series with the input. Each of the gain's R_X units (one, two
# or four) has its own switch, whose noise reaches Z through R_Z over R_X, and the R_Z switch
# is in series with Z, so both divide by the gain once referred to the input.
proc measure::switch_noise {temperature gain mux unit rz} {
    if {$gain ni {1 2 4}} {
        error "gain $gain is not 1, 2 or 4"
    }
    foreach name {mux unit rz} {
        set value [set $name]
        if {![string is double -strict $value] || $value < 0} {
            error "$name resistance $value is not a number of ohms"
        }
    }
    set kelvin [expr {$temperature + 273.15}]
    if {$kelvin <= 0} {
        error "temperature $temperature C is below absolute zero"
    }
    set four_kt [expr {4.0 * 1.380649e-23 * $kelvin}]
    return [expr {$four_kt * ($mux + ($gain * $unit + $rz) / double($gain * $gain))}]
}

# Signal-to-noise ratio of a full-scale sine of a peak-to-peak swing over an rms noise
proc measure::snr {swing noise} {
    if {!($swing > 0) || !($noise > 0)} {
        error "swing $swing and noise $noise must be positive"
    }
    return [expr {20.0 * log10($swing / (2.0 * sqrt(2.0)) / $noise)}]
}

# Supply rejection referred to the input, in dB, from complex output and supply responses
proc measure::rejection {gain output supply} {
    set out [measure::magnitude {*}$output]
    set rail [measure::magnitude {*}$supply]
    if {!($gain > 0) || !($rail > 0)} {
        error "gain $gain and supply response $rail must be positive"
    }
    if {!($out > 0)} {
        error "no output response to the supply"
    }
    return [expr {20.0 * log10($gain * $rail / $out)}]
}

# Interpolate y at x from a moving index, for abscissae taken in rising order
proc measure::walk {xs ys name x} {
    upvar 1 $name index
    set count [llength $xs]
    while {$index < $count - 2 && [lindex $xs [expr {$index + 1}]] < $x} {
        incr index
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs [expr {$index + 1}]]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys [expr {$index + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Linear range of a transfer curve about a mid-scale input
# The reference is the chord slope over middle +- span. The incremental gain at x is the chord
# over x +- window. Each end of the range is where the incremental gain, walking in from that
# end of the data, first comes within a fraction of the reference, so that a local departure
# inside the range (an input-pair handover) does not end it. Returns the input and the output at
# the low and the high end, and the largest departure inside the range as a fraction.
proc measure::linear_range {xs ys middle span window fraction} {
    measure::rising $xs
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] inputs against [llength $ys] outputs"
    }
    if {!($span > 0) || !($window > 0) || !($fraction > 0)} {
        error "span $span, window $window and fraction $fraction must be positive"
    }
    set reference [expr {([measure::at $xs $ys [expr {$middle + $span}]] -
        [measure::at $xs $ys [expr {$middle - $span}]]) / (2.0 * $span)}]
    if {!($reference > 0)} {
        error "mid-scale gain is $reference"
    }

    # Walk a window along the curve, keeping its ends inside the data
    set first [expr {[lindex $xs 0] + $window}]
    set last [expr {[lindex $xs end] - $window}]
    set inner {}
    set departures {}
    set below 0
    set above 0
    foreach x $xs {
        if {$x < $first || $x > $last} continue
        set y0 [measure::walk $xs $ys below [expr {$x - $window}]]
        set y1 [measure::walk $xs $ys above [expr {$x + $window}]]
        lappend inner $x
        lappend departures [expr {($y1 - $y0) / (2.0 * $window) / $reference - 1.0}]
    }

    # Walk in from each end to the first point within the fraction
    set count [llength $inner]
    set ends {}
    foreach side {low high} {
        if {$side eq "low"} {
            set order {}
            for {set k 0} {$k < $count} {incr k} { lappend order $k }
        } else {
            set order {}
            for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} { lappend order $k }
        }
        set previous {}
        foreach k $order {
            set departure [lindex $departures $k]
            if {abs($departure) <= $fraction} break
            set previous $k
        }
        if {$previous eq ""} {
            error "the incremental gain at the $side end of the data is already within $fraction"
        }
        if {abs($departure) > $fraction} {
            error "the incremental gain is nowhere within $fraction"
        }
        set x0 [lindex $inner $previous]
        set d0 [lindex $departures $previous]
        set x1 [lindex $inner $k]
        set level [expr {$d0 > 0 ? $fraction : -$fraction}]
        lappend ends [expr {$x0 + ($x1 - $x0) * ($level - $d0) / ($departure - $d0)}]
    }
    lassign $ends bottom top
    if {$bottom > $middle || $top < $middle} {
        error "the range from $bottom to $top does not hold mid-scale, $middle"
    }

    # Find the largest departure inside the range
    set largest 0.0
    foreach x $inner departure $departures {
        if {$x >= $bottom && $x <= $top && abs($departure) > abs($largest)} {
            set largest $departure
        }
    }
    return [list $bottom [measure::at $xs $ys $bottom] $top [measure::at $xs $ys $top] $largest]
}

# Noise figures of one gain from a .noise sweep, a .noise point at 1 MHz and the switches'
# on-resistances (a dict of mux, x and z in ohms)
# The sweep rows hold the frequency and the output and input powers. The simulated shares of
# the switches are replaced by 4kT Ron, carried to the output by the channel's own transfer.
# Returns name value pairs: the input density at 1 MHz in nV/rtHz, the output noise in uV rms,
# the signal-to-noise ratio of a 2.4 Vpp output sine, the shares of the estimate and of the
# simulated switches at 1 MHz in percent, and the array resistors' noise over that of
# 10 kohm units, which must lie between 0.5 and 2.
proc measure::noise_figures {gain temperature rons spectrum point total} {
    set freqs [measure::column $spectrum 0]
    set transfer {}
    foreach row $spectrum {
        lassign $row f output input
        if {!($input > 0) || !($output / $input > 0)} {
            error "gain $gain: no transfer at $f Hz ($output over $input)"
        }
        lappend transfer [expr {$output / $input}]
    }
    set bandwidth [measure::integrate_power $freqs $transfer]
    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $point $name]} {
            error "gain $gain: no $name in the 1 MHz point"
        }
    }
    if {abs([dict get $point frequency] - 1e6) > 1.0} {
        error "gain $gain: the point run is at [dict get $point frequency] Hz"
    }
    set transfer_1mhz [expr {[dict get $point onoise_spectrum] / [dict get $point inoise_spectrum]}]
    if {!($transfer_1mhz > 0)} {
        error "gain $gain: no transfer at 1 MHz"
    }

    # Split both runs among the channel, its switches and the testbench
    set density [measure::noise_shares $point onoise onoise_spectrum]
    set integrated [measure::noise_shares $total onoise_total onoise_total]
    set switches [measure::switch_noise $temperature $gain [dict get $rons mux] [dict get $rons x] [dict get $rons z]]

    # Check that the array's res_high_po units make their thermal noise
    # R_Z and each R_X unit reach the output with the transfer over the gain.
    set expected [expr {[measure::switch_noise $temperature 1 0 10e3 0] * (1 + $gain) * $transfer_1mhz / ($gain * $gain)}]
    set ratio [expr {[dict get $density array_resistors] / $expected}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "gain $gain: the array resistors make [format %.3g $ratio] times the noise of 10 kohm units"
    }

    # Refer the density at 1 MHz to the input, and integrate the output
    set output [expr {[dict get $density channel] + $switches * $transfer_1mhz}]
    set power [expr {[dict get $integrated channel] + $switches * $bandwidth}]
    if {!($output > 0) || !($power > 0)} {
        error "gain $gain: channel noise of $output V^2/Hz at 1 MHz and $power V^2 in all"
    }
    set rms [expr {sqrt($power)}]
    return [list \
        noise_in_1mhz_nv_g$gain [expr {1e9 * sqrt($output / $transfer_1mhz)}] \
        noise_out_uv_g$gain [expr {1e6 * $rms}] \
        snr_db_g$gain [measure::snr 2.4 $rms] \
        noise_switch_est_pct_g$gain [expr {100.0 * $switches * $transfer_1mhz / $output}] \
        noise_switch_sim_pct_g$gain [expr {100.0 * [dict get $density switches] / $output}] \
        noise_array_res_ratio_g$gain $ratio]
}

# Level of each harmonic from the second up to a count, in dB below the fundamental
proc measure::harmonic_levels {times values frequency start periods count {samples 200}} {
    if {$count < 2} {
        error "count $count leaves no harmonic"
    }
    lassign [measure::harmonics $times $values $frequency $start $periods $count $samples] amplitudes scale
    set fundamental [lindex $amplitudes 0]
    if {!($fundamental > 1e-9 * $scale)} {
        error "no fundamental in the record"
    }
    set levels {}
    foreach amplitude [lrange $amplitudes 1 end] {
        lappend levels [expr {20.0 * log10(max($amplitude, 1e-15) / $fundamental)}]
    }
    return $levels
}

# Mean of y over a short window of a long record
# Only the samples about the window are handed to measure::mean, which interpolates each one.
proc measure::window_mean {xs ys start stop} {
    set first [expr {max([measure::index_at $xs $start] - 1, 0)}]
    set last [measure::index_at $xs $stop]
    return [measure::mean [lrange $xs $first $last] [lrange $ys $first $last] $start $stop]
}

# Settling time of a channel change to a fraction of its step
# The level before the change is the mean over the window ahead of the edge, and the settled
# value the mean over the window ahead of the stop. A change that settles further than a band
# (a fraction of the expected step) from the expected level fails, so that a channel that
# never switches cannot read as settled. Returns the time from the edge in seconds.
proc measure::change_settling {times values edge stop fraction expected {window 30e-9} {band 0.05}} {
    if {[llength $values] != [llength $times]} {
        error "[llength $times] times but [llength $values] values"
    }
    foreach value [concat $values [list $edge $stop $fraction $expected $window $band]] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    measure::rising $times
    if {!($fraction > 0) || !($window > 0) || !($band > 0)} {
        error "fraction $fraction, window $window and band $band must be positive"
    }
    if {$stop - $window < $edge} {
        error "the window of $window s does not fit between the edge at $edge and the stop at $stop"
    }

    # Allow for rounding in the times, which a simulator prints to a few digits
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$first > $edge - $window + $slack || $last < $stop - $slack} {
        error "the record runs from [format %.4g $first] to [format %.4g $last] s, short of\
            [format %.4g [expr {$edge - $window}]] to [format %.4g $stop] s"
    }
    set stop [expr {min($stop, $last)}]

    # Take the levels before and after the change
    set before [measure::window_mean $times $values [expr {$edge - $window}] $edge]
    set settled [measure::window_mean $times $values [expr {$stop - $window}] $stop]
    set step [expr {$expected - $before}]
    if {$step == 0} {
        error "the output already sits at the expected $expected before the edge"
    }
    if {abs($settled - $expected) > $band * abs($step)} {
        error "settles at [format %.5g $settled], more than [expr {100.0 * $band}]% of the\
            [format %.4g $step] step from the expected [format %.5g $expected]"
    }

    # Cut the record to the change and find where it last leaves the band
    set head [measure::index_at $times $edge]
    set tail [measure::index_at $times $stop]
    if {[lindex $times $tail] > $stop} {
        incr tail -1
    }
    set tolerance [expr {$fraction * abs($settled - $before)}]
    return [measure::settle [lrange $times $head $tail] [lrange $values $head $tail] $settled $tolerance $edge]
}

# Offset of each stage at two input levels of a gain, and their handover share
# Low and high are dicts of the node voltages ym, x, zg, out and vcm. The gain stage's follower
# offset is x - ym, the copy's zg - (vcm + gain (x - vcm)) and the buffer's out - zg. The
# handover share is the part of the slope error that the change of the follower and buffer
# offsets across the two levels makes, in percent. Returns name value pairs in mV and percent.
proc measure::stage_offsets {low high gain} {
    foreach side {low high} {
        foreach node {ym x zg out vcm} {
            if {![dict exists [set $side] $node]} {
                error "no $node at the $side level"
            }
            set value [dict get [set $side] $node]
            if {![string is double -strict $value] || $value != $value} {
                error "$node at the $side level is not a number: $value"
            }
            set ${node}_$side $value
        }
        set follower_$side [expr {[set x_$side] - [set ym_$side]}]
        set copy_$side [expr {[set zg_$side] - ([set vcm_$side] + $gain * ([set x_$side] - [set vcm_$side]))}]
        set buffer_$side [expr {[set out_$side] - [set zg_$side]}]
    }
    if {!($ym_high > $ym_low) || !($zg_high > $zg_low)} {
        error "ym and zg must rise from the low to the high level, ym $ym_low to $ym_high V, zg $zg_low to $zg_high V"
    }
    set share [expr {100.0 * (($follower_high - $follower_low) / ($ym_high - $ym_low) +
        ($buffer_high - $buffer_low) / ($zg_high - $zg_low))}]
    return [list \
        vos_gain_low_mv [expr {1e3 * $follower_low}] \
        vos_gain_high_mv [expr {1e3 * $follower_high}] \
        vos_copy_low_mv [expr {1e3 * $copy_low}] \
        vos_copy_high_mv [expr {1e3 * $copy_high}] \
        vos_buffer_low_mv [expr {1e3 * $buffer_low}] \
        vos_buffer_high_mv [expr {1e3 * $buffer_high}] \
        handover_share_pct $share]
}

# Read an operating point that ngspice wrote as an ASCII raw file
# Returns a dict from each vector's name, in lower case, to its value.
proc measure::raw_point {path} {
    set lines [split [measure::read_file $path "raw file"] \n]
    set count -1
    set points -1
    set start -1
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path holds $flags data, not real"
        }
        if {$line eq "Variables:"} {
            set start [expr {$k + 1}]
            break
        }
    }
    if {$start < 0 || $count < 1} {
        error "$path has no variable list"
    }
    if {$points != 1} {
        error "$path holds $points points, not one operating point"
    }
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [split [string trim [lindex $lines [expr {$start + $k}]]] \t]
        if {[llength $fields] < 2 || [lindex $fields 0] ne $k} {
            error "$path variable $k is garbled: '[lindex $lines [expr {$start + $k}]]'"
        }
        lappend names [string tolower [lindex $fields 1]]
    }
    if {[lindex $lines [expr {$start + $count}]] ne "Values:"} {
        error "$path has no values after its $count variables"
    }
    set point {}
    set first [expr {$start + $count + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        set fields [regexp -all -inline {\S+} [lindex $lines [expr {$first + $k}]]]
        if {$k == 0} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne "0"} {
                error "$path value of $name is garbled"
            }
            set fields [lrange $fields 1 end]
        }
        set value [lindex $fields 0]
        if {[llength $fields] != 1 || ![string is double -strict $value] || $value != $value} {
            error "$path value of $name is not a number: '[lindex $lines [expr {$first + $k}]]'"
        }
        dict set point $name [expr {double($value)}]
    }
    return $point
}

# Devices of one subcircuit in a SPICE netlist, continuation lines joined
# Returns a list of {name model drain gate source body}, in lower case, for each
# four-terminal device line (an X or M line whose sixth field names a kit MOSFET).
proc measure::cell_devices {path cell} {
    set text [measure::read_file $path netlist]
    set cards {}
    foreach line [split [string tolower $text] \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path starts with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    set cell [string tolower $cell]
    foreach card $cards {
        set fields [regexp -all -inline {\S+} $card]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index [lindex $fields 0] 0] in {x m}
                && [regexp {^sky130_fd_pr__[np]fet_} [lindex $fields 5]]} {
            lappend devices [list [lindex $fields 0] [lindex $fields 5] {*}[lrange $fields 1 4]]
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    if {$inside} {
        error "$path: subcircuit $cell has no .ends"
    }
    return $devices
}

# Drain current of one device made of fingers, from an operating point with every device's currents
# The device is every MOSFET of the list whose gate is on gate and whose channel joins rail
# and drain (either way round); instance is the subcircuit's path, as in xa.xb. ngspice's [id]
# of a kit MOSFET is its channel current, positive in either orientation.
proc measure::finger_current {point instance devices gate rail drain} {
    set total 0.0
    set fingers 0
    foreach device $devices {
        lassign $device name model d g s b
        if {$g ne $gate} continue
        if {!(($d eq $drain && $s eq $rail) || ($d eq $rail && $s eq $drain))} continue
        set vector "i(@m.$instance.$name.m$model\[id\])"
        if {![dict exists $point $vector]} {
            error "the operating point has no current $vector"
        }
        set current [dict get $point $vector]
        if {!($current > 0)} {
            error "$name between $drain and $rail carries $current A, not a positive current"
        }
        set total [expr {$total + $current}]
        incr fingers
    }
    if {$fingers == 0} {
        error "no device with its gate on $gate joins $drain and $rail"
    }
    return $total
}
