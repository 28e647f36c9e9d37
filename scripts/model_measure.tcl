# Channel model measurements

source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]

namespace eval modelfit {}

# Straight line through points by least squares
# Returns the slope and the value at x = 0.
proc modelfit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points, and as many values as abscissae"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} {
        error "all abscissae are equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Gain and input-referred offset of a stage about a reference
# Inputs and outputs are measured against the reference of each point.
proc modelfit::gain_offset {inputs outputs references} {
    set xs {}
    set ys {}
    foreach input $inputs output $outputs reference $references {
        lappend xs [expr {$input - $reference}]
        lappend ys [expr {$output - $reference}]
    }
    lassign [modelfit::line $xs $ys] gain intercept
    if {$gain <= 0} {
        error "the stage does not follow its input, gain $gain"
    }
    return [list $gain [expr {$intercept / $gain}]]
}

# Frequency where a response first falls a number of dB below its first point
proc modelfit::level {freqs magnitudes decibels} {
    return [measure::falls_to $freqs $magnitudes $decibels]
}

# Levels in dB through which a pole pair is fitted
# They are -1 and -2 dB, unless the response dips and rises again before it reaches -2 dB,
# as it does where the buffer's own peak lifts it. The levels are then the dip and half the
# dip, provided that the dip lies 0.2 dB or more down.
proc modelfit::levels {freqs magnitudes} {
    set reference [lindex $magnitudes 0]
    set limit [expr {$reference * pow(10.0, -0.1)}]
    set count [llength $magnitudes]
    for {set k 1} {$k < $count - 1} {incr k} {
        set m [lindex $magnitudes $k]
        if {$m < $limit} break
        if {$m < $reference * pow(10.0, -0.01) && $m < [lindex $magnitudes [expr {$k - 1}]] && $m <= [lindex $magnitudes [expr {$k + 1}]]} {
            set dip [expr {20.0 * log10($m / $reference)}]
            return [list [expr {0.5 * $dip}] $dip]
        }
    }
    return {-1.0 -2.0}
}

# Pole pair of a response from its magnitude
# The pair |1 + a1 s + a2 s^2| passes exactly through the response's -1 dB and -2 dB
# points, the part of a block's response that sets the channel's -3 dB frequency once the
# source ladder has taken its share. With x = w^2 that is |H(0)/H|^2 = 1 + b1 x + b2 x^2,
# b1 = a1^2 - 2 a2 and b2 = a2^2. A response that falls no faster than one pole (b2 <= 0)
# gets a lone pole through its -2 dB point and a second pole a hundred times higher.
# Returns the natural frequency in Hz and the quality factor.
proc modelfit::pole_pair {freqs magnitudes} {
    set points {}
    foreach decibels [modelfit::levels $freqs $magnitudes] {
        set f [modelfit::level $freqs $magnitudes $decibels]
        lappend points [expr {(2.0 * acos(-1) * $f) ** 2}] [expr {pow(10.0, -$decibels / 10.0) - 1.0}]
    }
    lassign $points x1 y1 x2 y2
    set determinant [expr {$x1 * $x2 * $x2 - $x2 * $x1 * $x1}]
    if {$determinant == 0} {
        error "the -1 dB and -2 dB points coincide"
    }
    set b1 [expr {($y1 * $x2 * $x2 - $y2 * $x1 * $x1) / $determinant}]
    set b2 [expr {($x1 * $y2 - $x2 * $y1) / $determinant}]
    if {$b2 <= 0} {
        set a1 [expr {sqrt($y2 / $x2)}]
        set a2 [expr {0.01 * $a1 * $a1}]
    } else {
        set a2 [expr {sqrt($b2)}]
        set square [expr {$b1 + 2.0 * $a2}]
        if {$square <= 0} {
            error "the response peaks beyond any pole pair (a1^2 = $square)"
        }
        set a1 [expr {sqrt($square)}]
    }
    return [list [expr {1.0 / (2.0 * acos(-1) * sqrt($a2))}] [expr {sqrt($a2) / $a1}]]
}

# Capacitance of an admittance at one frequency
# The admittance comes as re and im columns over rising frequency.
proc modelfit::capacitance {freqs res ims frequency} {
    set susceptance [measure::at $freqs $ims $frequency]
    set capacitance [expr {$susceptance / (2.0 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        error "the admittance is not capacitive at $frequency Hz"
    }
    return $capacitance
}

# Clip levels and knee widths of a swing sweep
# Outputs over a rising input. Each side is taken as a soft-plus limit y = x - k ln(1 +
# exp((x - h) / k)), whose incremental gain falls to 90% of its mid-range value at
# y90 = h - 2.303 k and to half at y50 = h - k ln 2. Returns the high limit, the low limit
# and the knee widths of the high and the low side.
proc modelfit::clip {inputs outputs} {
    measure::rising $inputs
    set count [llength $inputs]
    if {$count < 9 || $count != [llength $outputs]} {
        error "a swing needs more points, and as many outputs as inputs"
    }
    set slopes {}
    set levels {}
    for {set k 1} {$k < $count} {incr k} {
        set dx [expr {[lindex $inputs $k] - [lindex $inputs [expr {$k - 1}]]}]
        lappend slopes [expr {([lindex $outputs $k] - [lindex $outputs [expr {$k - 1}]]) / $dx}]
        lappend levels [expr {0.5 * ([lindex $outputs $k] + [lindex $outputs [expr {$k - 1}]])}]
    }
    set middle [expr {[llength $slopes] / 2}]
    set peak [lindex $slopes $middle]
    if {$peak <= 0} {
        error "the output does not rise with the input at mid-range"
    }
    set result {}
    set knees {}
    foreach direction {1 -1} {
        set y90 [modelfit::slope_level $slopes $levels $middle $direction [expr {0.9 * $peak}]]
        set y50 [modelfit::slope_level $slopes $levels $middle $direction [expr {0.5 * $peak}]]
        if {$y90 eq "" || $y50 eq ""} {
            error "the sweep does not reach both limits"
        }
        set knee [expr {$direction * ($y50 - $y90) / (2.303 - log(2.0))}]
        if {$knee <= 0} {
            error "no knee before the limit"
        }
        lappend result [expr {$y50 + $direction * $knee * log(2.0)}]
        lappend knees $knee
    }
    return [concat $result $knees]
}

# Level where the incremental gain first falls below a value, walking from a middle index
# up (direction 1) or down (-1); empty when it never does
proc modelfit::slope_level {slopes levels middle direction value} {
    set count [llength $slopes]
    for {set k [expr {$middle + $direction}]} {$k >= 0 && $k < $count} {incr k $direction} {
        set slope [lindex $slopes $k]
        if {$slope < $value} {
            set before [expr {$k - $direction}]
            set s0 [lindex $slopes $before]
            set fraction [expr {($s0 - $value) / ($s0 - $slope)}]
            set y0 [lindex $levels $before]
            return [expr {$y0 + $fraction * ([lindex $levels $k] - $y0)}]
        }
    }
    return {}
}

# Slew rate and tail of one full-scale step
# The levels before the edge and at stop are the means over the window ahead of each. The
# ramp is the line through the 20% and 80% crossings, and it ends where that line reaches
# 100%. The output starts to slew some ns after the edge, and the model's ramp starts at once,
# so the slew rate is the step over the time from the edge to the ramp's end. The tail is the
# last monotonic approach of the output to its final level, fitted as an exponential from 70%
# of its peak down to floor, a fraction of the step. An approach that peaks inside band has no
# tail. The model drives its tail only while it slews, and stops a time fade ahead of the
# ramp's end, where its pole pair leaves slewing. The lead, in s, is the excess over the ramp
# per unit of slew rate that such a tail needs, so that what is left of it at the ramp's end
# is the fitted exponential there.
# An output that still moves by more than floor over the last window has not settled, whether
# it is still slewing or rings about its level (a starved buffer at ff_cold does). Its ramp is
# then drawn against the expected size of the step, and it has no tail.
# Returns the slew rate, the lead, the decay time constant (both 0 without a tail) and 1 for a
# settled output, 0 for one that was not.
proc modelfit::large_step {times values edge stop fade expected {window 20e-9} {band 1e-3} {floor 3e-4}} {
    measure::rising $times
    if {[llength $values] != [llength $times]} {
        error "[llength $times] times but [llength $values] values"
    }
    set before [measure::mean $times $values [expr {$edge - $window}] $edge]
    set final [measure::mean $times $values [expr {$stop - $window}] $stop]
    set step [expr {$final - $before}]
    set size [expr {abs($step)}]
    if {$size < 1e-3} {
        error "no step after $edge s"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]

    # Judge the settling over the last window
    lassign [measure::extremes $times $values [expr {$stop - $window}] $stop] low high
    set settled [expr {$high - $low <= $floor * $size}]
    if {!$settled} {
        set size $expected
        set step [expr {$sign * $size}]
        set final [expr {$before + $step}]
    }

    # Draw the ramp through the 20% and 80% crossings
    set t20 [measure::cross $times $values [expr {$before + 0.2 * $step}] either $edge]
    if {[catch {measure::cross $times $values [expr {$before + 0.8 * $step}] either $t20} t80] || $t80 > $stop} {
        error "the step does not reach 80% before $stop s"
    }
    set end [expr {$t20 + 0.8 * ($t80 - $t20) / 0.6}]
    set ramp [expr {$end - $edge}]
    set slew [expr {$size / $ramp}]
    if {!$settled} {
        return [list $slew 0.0 0.0 0]
    }

    # Take the residual from the ramp's end, as a fraction of the step towards its direction
    set first [measure::index_at $times $end]
    set last [expr {[measure::index_at $times $stop] - 1}]
    set residuals {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend residuals [expr {$sign * ([lindex $values $k] - $final) / $size}]
    }

    # Find where the output enters the floor for good, and the peak of its approach before that
    set count [llength $residuals]
    set settled $count
    while {$settled > 0 && abs([lindex $residuals [expr {$settled - 1}]]) < $floor} {
        incr settled -1
    }
    if {$settled == $count} {
        error "the output does not settle within [expr {100.0 * $floor}]% of its step by $stop s"
    }
    if {$settled == 0} {
        return [list $slew 0.0 0.0 1]
    }
    set peak [expr {$settled - 1}]
    set side [expr {[lindex $residuals $peak] > 0}]
    while {$peak > 0} {
        set previous [lindex $residuals [expr {$peak - 1}]]
        if {($previous > 0) != $side || abs($previous) < abs([lindex $residuals $peak])} break
        incr peak -1
    }
    set height [expr {abs([lindex $residuals $peak])}]
    if {$height < $band} {
        return [list $slew 0.0 0.0 1]
    }

    # Fit the exponential from 70% of the peak to the floor
    set xs {}
    set ys {}
    for {set k $peak} {$k <= $settled} {incr k} {
        set residual [expr {abs([lindex $residuals $k])}]
        if {$residual > 0.7 * $height || $residual == 0} continue
        lappend xs [expr {[lindex $times [expr {$first + $k}]] - $end}]
        lappend ys [expr {log($residual)}]
    }
    if {[llength $xs] < 5} {
        error "the tail after [format %.4g $end] s has [llength $xs] points"
    }
    lassign [modelfit::line $xs $ys] slope intercept
    if {$slope >= 0} {
        error "the tail after [format %.4g $end] s does not decay"
    }
    set decay [expr {-1.0 / $slope}]
    set excess [expr {($side ? 1.0 : -1.0) * $size * exp($intercept)}]
    if {$fade < 0 || $fade >= $ramp} {
        error "fade $fade s does not lie within the ramp of $ramp s"
    }
    set drive [expr {$ramp - $fade}]
    set lead [expr {$excess * exp($fade / $decay) / ($slew * (1.0 - exp(-$drive / $decay)))}]
    return [list $slew $lead $decay 1]
}

# Magnitude of an error in percent of a reference
proc modelfit::error_pct {value reference} {
    if {![string is double -strict $reference] || $reference == 0} {
        error "reference $reference is not a nonzero number"
    }
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

# Settling time of one state to a fraction of its step
# The state runs from start to stop. Its final value is the mean of its last window
# seconds, and its step is taken from the previous state's final value. Returns the
# settling time and the final value.
proc modelfit::settling {times values start stop previous fraction {window 10e-9}} {
    set first [measure::index_at $times $start]
    set last [measure::index_at $times $stop]
    set xs [lrange $times $first $last]
    set ys [lrange $values $first $last]
    set final [measure::mean $xs $ys [expr {$stop - $window}] $stop]
    set step [expr {$final - $previous}]
    if {abs($step) < 1e-6} {
        error "no step from $previous"
    }
    return [list [measure::settle $xs $ys $final [expr {$fraction * abs($step)}] $start] $final]
}

# Harmonics of a spectrum against its fundamental
# Magnitudes over rising frequency; each harmonic is the largest magnitude within a bin's
# half width of its frequency. Returns THD and the harmonics 2 to count + 1, all in dBc.
proc modelfit::harmonics {freqs magnitudes fundamental count} {
    measure::rising $freqs
    set width [expr {0.5 * ([lindex $freqs 1] - [lindex $freqs 0])}]
    set levels {}
    for {set h 1} {$h <= $count + 1} {incr h} {
        set target [expr {$h * $fundamental}]
        if {$target > [lindex $freqs end]} {
            error "harmonic $h at $target Hz lies beyond the spectrum"
        }
        set level 0.0
        foreach f $freqs m $magnitudes {
            if {abs($f - $target) <= $width} {
                set level [expr {max($level, $m)}]
            }
        }
        lappend levels $level
    }
    set carrier [lindex $levels 0]
    if {$carrier <= 0} {
        error "no fundamental at $fundamental Hz"
    }
    set power 0.0
    set decibels {}
    foreach level [lrange $levels 1 end] {
        set power [expr {$power + ($level / $carrier) ** 2}]
        lappend decibels [expr {20.0 * log10(max($level / $carrier, 1e-15))}]
    }
    return [concat [expr {10.0 * log10(max($power, 1e-30))}] $decibels]
}
