# Channel model measurement tests
package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_params.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

customMatch near {apply {{expected value} {
    lassign $expected target tolerance
    expr {abs($value - $target) <= $tolerance}
}}}

customMatch nearlist {apply {{expected value} {
    foreach {target tolerance} $expected actual $value {
        if {$actual eq "" || abs($actual - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}}}

# Frequencies on a log grid, 40 a decade
proc grid {start stop} {
    set freqs {}
    for {set k 0} {1} {incr k} {
        set f [expr {$start * pow(10.0, $k / 40.0)}]
        if {$f > $stop} break
        lappend freqs $f
    }
    return $freqs
}

# Magnitude of a pole pair with a DC gain
proc pair {freqs f0 q gain} {
    set magnitudes {}
    foreach f $freqs {
        set x [expr {$f / $f0}]
        lappend magnitudes [expr {$gain / hypot(1 - $x * $x, $x / $q)}]
    }
    return $magnitudes
}

# Gain and offset
test gain-offset {a stage of gain 2 with 5 mV of input offset} -body {
    set inputs {1.5 1.65 1.8}
    set references {1.65 1.65 1.65}
    set outputs {}
    foreach input $inputs {
        lappend outputs [expr {1.65 + 2.0 * ($input - 1.65 + 0.005)}]
    }
    modelfit::gain_offset $inputs $outputs $references
} -match nearlist -result {2.0 1e-9 0.005 1e-9}

test gain-offset-sign {a negative offset keeps its sign} -body {
    lindex [modelfit::gain_offset {1.5 1.65 1.8} {1.285 1.585 1.885} {1.65 1.65 1.65}] 1
} -match near -result {-0.0325 1e-9}

test gain-offset-inverted {an inverting stage fails} -body {
    modelfit::gain_offset {1.5 1.65 1.8} {1.8 1.65 1.5} {1.65 1.65 1.65}
} -returnCodes error -match glob -result {*does not follow*}

test gain-offset-garbled {a non-number fails} -body {
    modelfit::gain_offset {1.5 abc 1.8} {1.5 1.65 1.8} {1.65 1.65 1.65}
} -returnCodes error -match glob -result {*}

test gain-offset-short {one point fails} -body {
    modelfit::gain_offset {1.5} {1.5} {1.65}
} -returnCodes error -match glob -result {*two or more points*}

# Pole pairs from magnitude
test pole-pair-known {a pole pair at 50 MHz with a Q of 0.8 is recovered} -body {
    set freqs [grid 1e5 1e9]
    modelfit::pole_pair $freqs [pair $freqs 50e6 0.8 2.0]
} -match nearlist -result {50e6 0.1e6 0.8 0.002}

test pole-pair-damped {a pole pair at 30 MHz with a Q of 0.5 is recovered} -body {
    set freqs [grid 1e5 1e9]
    modelfit::pole_pair $freqs [pair $freqs 30e6 0.5 1.0]
} -match nearlist -result {30e6 0.06e6 0.5 0.001}

test pole-pair-single {a lone pole at 100 MHz keeps its -3 dB frequency} -body {
    set freqs [grid 1e5 1e10]
    set magnitudes {}
    foreach f $freqs {
        lappend magnitudes [expr {1.0 / hypot(1, $f / 100e6)}]
    }
    lassign [modelfit::pole_pair $freqs $magnitudes] f0 q
    measure::bandwidth $freqs [pair $freqs $f0 $q 1.0]
} -match near -result {100e6 1e6}

test pole-pair-flat {a response that never falls 1 dB fails} -body {
    set freqs [grid 1e5 1e9]
    modelfit::pole_pair $freqs [lrepeat [llength $freqs] 1.0]
} -returnCodes error -match glob -result {no fall crossing*}

test pole-pair-garbled {a non-number in the response fails} -body {
    set freqs [grid 1e5 1e9]
    set magnitudes [pair $freqs 50e6 0.8 1.0]
    lset magnitudes 100 nan
    modelfit::pole_pair $freqs $magnitudes
} -returnCodes error -match glob -result {*}

test pole-pair-peaked {a pole pair with a Q of 1.2 that peaks 2.3 dB is recovered} -body {
    set freqs [grid 1e5 1e9]
    modelfit::pole_pair $freqs [pair $freqs 40e6 1.2 4.0]
} -match nearlist -result {40e6 0.1e6 1.2 0.006}

test levels-plain {a falling response is fitted through -1 and -2 dB} -body {
    set freqs [grid 1e5 1e9]
    modelfit::levels $freqs [pair $freqs 50e6 0.7 1.0]
} -result {-1.0 -2.0}

test levels-dip {a response that dips 0.8 dB and rises again is fitted through its dip} -body {
    set freqs [grid 1e5 1e9]
    set magnitudes {}
    foreach f $freqs {
        set x [expr {$f / 60e6}]
        lappend magnitudes [expr {$x < 1 ? 1.0 - 0.0879 * $x * $x : 0.9121 + 0.2 * ($x - 1)}]
    }
    modelfit::levels $freqs $magnitudes
} -match nearlist -result {-0.4 0.01 -0.8 0.02}

test level-known {a lone pole at 10 MHz is 1 dB down at 5.09 MHz} -body {
    set freqs [grid 1e5 1e9]
    set magnitudes {}
    foreach f $freqs {
        lappend magnitudes [expr {1.0 / hypot(1, $f / 10e6)}]
    }
    modelfit::level $freqs $magnitudes -1.0
} -match near -result {5.088e6 0.005e6}

# Capacitance from admittance
test capacitance-known {150 fF in parallel with 1 kohm at 10 MHz} -body {
    set freqs {5e6 10e6 15e6}
    set res {1e-3 1e-3 1e-3}
    set ims {}
    foreach f $freqs {
        lappend ims [expr {2.0 * $pi * $f * 150e-15}]
    }
    modelfit::capacitance $freqs $res $ims 10e6
} -match near -result {150e-15 1e-18}

test capacitance-inductive {a negative susceptance fails} -body {
    modelfit::capacitance {5e6 10e6 15e6} {0 0 0} {-1e-6 -2e-6 -3e-6} 10e6
} -returnCodes error -match glob -result {*not capacitive*}

test capacitance-outside {a frequency outside the sweep fails} -body {
    modelfit::capacitance {5e6 10e6 15e6} {0 0 0} {1e-6 2e-6 3e-6} 20e6
} -returnCodes error -match glob -result {*outside the data*}

# Clip levels
proc clipped {high low knee {lower {}}} {
    if {$lower eq ""} {
        set lower $knee
    }
    set inputs {}
    set outputs {}
    for {set k 0} {$k <= 280} {incr k} {
        set x [expr {1.65 + 4.0 * (-0.7 + 0.005 * $k)}]
        set y [expr {$x - $knee * log(1 + exp(($x - $high) / $knee)) + $lower * log(1 + exp(($low - $x) / $lower))}]
        lappend inputs $k
        lappend outputs $y
    }
    return [list $inputs $outputs]
}

test clip-known {soft limits at 3.2 and 0.1 V with 50 mV knees} -body {
    lassign [clipped 3.2 0.1 0.05] inputs outputs
    modelfit::clip $inputs $outputs
} -match nearlist -result {3.2 0.003 0.1 0.003 0.05 0.003 0.05 0.003}

test clip-unequal {unequal margins and knees keep their sides} -body {
    lassign [clipped 3.0 0.3 0.08 0.04] inputs outputs
    modelfit::clip $inputs $outputs
} -match nearlist -result {3.0 0.003 0.3 0.003 0.08 0.004 0.04 0.003}

test clip-swapped {the knees swapped give the swapped answer} -body {
    lassign [clipped 3.0 0.3 0.04 0.08] inputs outputs
    lrange [modelfit::clip $inputs $outputs] 2 3
} -match nearlist -result {0.04 0.003 0.08 0.004}

test clip-unreached {a sweep that reaches neither limit fails} -body {
    set inputs {}
    set outputs {}
    for {set k 0} {$k < 50} {incr k} {
        lappend inputs $k
        lappend outputs [expr {1.0 + 0.01 * $k}]
    }
    modelfit::clip $inputs $outputs
} -returnCodes error -match glob -result {*does not reach both limits*}

# Slew rate and tail of a full-scale step
# The output waits delay after the edge at 20 ns, ramps at slew, and from the ramp's end
# carries a tail of amplitude towards the step's direction that rises in 1 ns and decays with
# decay. The record runs to 420 ns in steps of 0.2 ns.
proc full_step {step slew delay amplitude decay} {
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set start [expr {20e-9 + $delay}]
    set end [expr {$start + abs($step) / $slew}]
    set times {}
    set values {}
    for {set k 0} {$k <= 2100} {incr k} {
        set t [expr {$k * 0.2e-9}]
        if {$t < $start} {
            set v 0.45
        } elseif {$t < $end} {
            set v [expr {0.45 + $sign * $slew * ($t - $start)}]
        } else {
            set age [expr {$t - $end}]
            set v [expr {0.45 + $step + $sign * $amplitude * (exp(-$age / $decay) - exp(-$age / 1e-9))}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test large-step-rise {a rise at 20 V/us after 5 ns, with a 60 mV tail of 17 ns} -body {
    modelfit::large_step {*}[full_step 2.4 20e6 5e-9 0.06 17e-9] 20e-9 420e-9 6e-9 2.4
} -match nearlist -result {19.2e6 0.02e6 4.452e-9 0.02e-9 17e-9 0.05e-9 1 0}

test large-step-fall {a fall at 18 V/us after 5 ns, with a 100 mV tail of 20 ns below its level} -body {
    modelfit::large_step {*}[full_step -2.4 18e6 5e-9 0.1 20e-9] 20e-9 420e-9 6e-9 2.4
} -match nearlist -result {17.349e6 0.02e6 7.791e-9 0.03e-9 20e-9 0.05e-9 1 0}

test large-step-undershoot {a tail that approaches from short of the level gives a negative lead} -body {
    lindex [modelfit::large_step {*}[full_step 2.4 20e6 5e-9 -0.06 17e-9] 20e-9 420e-9 6e-9 2.4] 1
} -match near -result {-4.452e-9 0.02e-9}

test large-step-no-tail {a tail that peaks at 0.05% of the step is none} -body {
    modelfit::large_step {*}[full_step 2.4 20e6 5e-9 0.0012 17e-9] 20e-9 420e-9 6e-9 2.4
} -match nearlist -result {19.2e6 0.02e6 0 0 0 0 1 0}

test large-step-slow {a ramp at 5 V/us still slewing at the stop is read against the expected step} -body {
    modelfit::large_step {*}[full_step 2.4 5e6 5e-9 0.06 17e-9] 20e-9 420e-9 6e-9 2.4
} -match nearlist -result {4.948e6 0.005e6 0 0 0 0 0 0}

test large-step-short {a ramp at 4 V/us that is short of 80% at the stop fails} -body {
    modelfit::large_step {*}[full_step 2.4 4e6 5e-9 0.06 17e-9] 20e-9 420e-9 6e-9 2.4
} -returnCodes error -match glob -result {*does not reach 80%*}

test large-step-unsettled {an output that moves by 1% in the last 5 ns, past its expected step, is read against that step with no tail} -body {
    lassign [full_step 2.4 20e6 5e-9 0.06 17e-9] times values
    for {set k 2075} {$k <= 2100} {incr k} {
        lset values $k [expr {[lindex $values $k] + 0.024}]
    }
    set fit [modelfit::large_step $times $values 20e-9 420e-9 6e-9 2.4]
    list [expr {abs([lindex $fit 0] - 19.2e6) < 0.5e6}] [lrange $fit 1 3]
} -result {1 {0.0 0.0 0}}

test large-step-flat {a record with no step fails} -body {
    modelfit::large_step {0 1e-9 2e-9 3e-9 4e-9} {1 1 1 1 1} 2e-9 4e-9 1e-9 2.4 1e-9
} -returnCodes error -match glob -result {no step after*}

test large-step-garbled {a non-number in the record fails} -body {
    lassign [full_step 2.4 20e6 5e-9 0.06 17e-9] times values
    lset values 1000 abc
    modelfit::large_step $times $values 20e-9 420e-9 6e-9 2.4
} -returnCodes error -match glob -result {*}

test large-step-fade {a fade longer than the ramp fails} -body {
    modelfit::large_step {*}[full_step 2.4 20e6 5e-9 0.06 17e-9] 20e-9 420e-9 200e-9 2.4
} -returnCodes error -match glob -result {*does not lie within the ramp*}

# Bandwidth error
test error-pct {36 MHz against 34 MHz is 5.88%} -body {
    modelfit::error_pct 36e6 34e6
} -match near -result {5.882 0.001}

test error-pct-low {34 MHz against 36 MHz is 5.56%} -body {
    modelfit::error_pct 34e6 36e6
} -match near -result {5.556 0.001}

test error-pct-zero {a zero reference fails} -body {
    modelfit::error_pct 34e6 0
} -returnCodes error -match glob -result {*not a nonzero number*}

# Settling
proc settled {from to tau delay} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set v [expr {$t < $delay ? $from : $to + ($from - $to) * exp(-($t - $delay) / $tau)}]
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test settle-rise {a 5 ns pole settles to 0.1% in 34.5 ns} -body {
    lassign [settled 0.5 1.5 5e-9 20e-9] times values
    lindex [modelfit::settling $times $values 20e-9 400e-9 0.5 1e-3] 0
} -match near -result {34.54e-9 0.15e-9}

test settle-fall {a falling step settles alike, with its final value} -body {
    lassign [settled 1.5 0.5 5e-9 20e-9] times values
    modelfit::settling $times $values 20e-9 400e-9 1.5 1e-3
} -match nearlist -result {34.54e-9 0.15e-9 0.5 1e-6}

test settle-slower {a 10 ns pole takes twice as long} -body {
    lassign [settled 0.5 1.5 10e-9 20e-9] times values
    lindex [modelfit::settling $times $values 20e-9 400e-9 0.5 1e-3] 0
} -match near -result {69.08e-9 0.2e-9}

test settle-never {a state cut off before it settles fails} -body {
    lassign [settled 0.5 1.5 100e-9 20e-9] times values
    modelfit::settling $times $values 20e-9 200e-9 0.5 1e-3
} -returnCodes error -match glob -result {*never settles*}

test settle-no-step {a state with no step fails} -body {
    lassign [settled 1.0 1.0 5e-9 20e-9] times values
    modelfit::settling $times $values 20e-9 400e-9 1.0 1e-3
} -returnCodes error -match glob -result {*no step*}

# Harmonics
proc lines {levels} {
    set freqs {}
    set magnitudes {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend freqs [expr {$k * 0.25e6}]
        set level 1e-9
        if {$k % 4 == 0 && $k > 0 && $k / 4 <= [llength $levels]} {
            set level [lindex $levels [expr {$k / 4 - 1}]]
        }
        lappend magnitudes $level
    }
    return [list $freqs $magnitudes]
}

test harmonics-known {HD2 at -40 dBc and HD3 at -60 dBc} -body {
    lassign [lines {2.0 0.02 0.002 0 0 0}] freqs magnitudes
    lrange [modelfit::harmonics $freqs $magnitudes 1e6 5] 0 2
} -match nearlist -result {-39.957 0.001 -40.0 0.001 -60.0 0.001}

test harmonics-order {HD3 above HD2 keeps its place} -body {
    lassign [lines {2.0 0.002 0.02 0 0.0002 0}] freqs magnitudes
    modelfit::harmonics $freqs $magnitudes 1e6 5
} -match nearlist -result {-39.957 0.001 -60.0 0.001 -40.0 0.001 -300 1 -80.0 0.001 -300 1}

test harmonics-beyond {a harmonic beyond the spectrum fails} -body {
    lassign [lines {2.0 0.02}] freqs magnitudes
    modelfit::harmonics $freqs $magnitudes 5e6 5
} -returnCodes error -match glob -result {*beyond the spectrum*}

test harmonics-none {a spectrum with no fundamental fails} -body {
    modelfit::harmonics {0 1e6 2e6 3e6 4e6 5e6 6e6 7e6} {0 0 0 0 0 0 0 0} 1e6 5
} -returnCodes error -match glob -result {*no fundamental*}

# Parameters printed in a log
test printed-known {a printed value is read} -body {
    modelparams::printed "op done\nron_ohm = 1.5810386069e+02\n" ron_ohm
} -result 1.5810386069e+02

test printed-missing {a log without the value fails} -body {
    modelparams::printed "op done\n" ron_ohm
} -returnCodes error -match glob -result {*no number for ron_ohm*}

test printed-garbled {a value that is not a number fails} -body {
    modelparams::printed [read [open [file join $cases model_log_garbled.txt]]] ron_ohm
} -returnCodes error -match glob -result {*no number for ron_ohm*}

cleanupTests
