# Channel model parameters
#
# Usage: tclsh scripts/model_params.tcl FOLDER
# Runs the model's block decks at the corner that SIGNOFF_HEADER and SIGNOFF_NETLIST give,
# in FOLDER, prints each parameter as model_NAME = value and writes FOLDER/model_params.spice.
# Including that file loads build/model/gamux_channel.osdi (its own pre_osdi) and defines
# the subcircuit gamux_channel_model with the pins of gamux_channel, so a deck that
# includes it must not load the OSDI file again. It also sets Gear integration.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

namespace eval modelparams {}

# Stop with a message that names the step
proc modelparams::stop {message} {
    puts stderr "model_params: $message"
    exit 1
}

# Read a file whole
proc modelparams::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck from a block deck, with the corner's header and cells after its title
# $ROOT in the deck becomes the project's root, as signoff does for its own decks.
proc modelparams::compose {source target header netlist} {
    global root
    set lines [split [string map [list {$ROOT} $root] [modelparams::slurp $source]] \n]
    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
}

# Run ngspice on a deck in its folder and return its log
# A non-zero exit or a line that ngspice prints for a failed run stops the script.
proc modelparams::simulate {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    puts "simulating $deck"
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    return [modelparams::checked_log $folder $deck $status $message]
}

# Read the log of a finished ngspice run on a deck and stop on its exit status or a failure line
proc modelparams::checked_log {folder deck status message} {
    set log [file join $folder [file rootname $deck].log]
    set text [modelparams::slurp $log]
    if {$status} {
        modelparams::stop "ngspice ended abnormally on $deck ($message); see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such vector} $line]} {
            modelparams::stop "ngspice reported '[string trim $line]' on $deck; see $log"
        }
    }
    return $text
}

# Take one printed value from a log
proc modelparams::printed {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value] || $value != $value} {
        error "the log has no number for $name"
    }
    return $value
}

# Magnitudes of a complex ratio of two columns pairs
proc modelparams::ratio {rows numerator denominator} {
    set magnitudes {}
    foreach row $rows {
        set top [list [lindex $row $numerator] [lindex $row [expr {$numerator + 1}]]]
        set bottom [list [lindex $row $denominator] [lindex $row [expr {$denominator + 1}]]]
        lassign [measure::cdiv $top $bottom] re im
        lappend magnitudes [measure::magnitude $re $im]
    }
    return $magnitudes
}

proc modelparams::main {folder} {
    global root env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            modelparams::stop "$name does not name a readable file"
        }
    }
    set osdi [file join $root build model gamux_channel.osdi]
    if {![file readable $osdi]} {
        modelparams::stop "no compiled model at $osdi (make model builds it)"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set params [dict create]

    # Run the block decks
    foreach block {mux gain} {
        modelparams::compose [file join $root benches model $block.sp] [file join $folder $block.sp] $header $netlist
    }
    set here [pwd]
    cd $folder
    set muxlog [modelparams::simulate $folder mux.sp]
    modelparams::simulate $folder gain.sp
    cd $here

    # Input network from the multiplexer
    dict set params ron [modelparams::printed $muxlog ron_ohm]
    set rows [measure::table [file join $folder mux_ac.txt] 7]
    set freqs [measure::column $rows 0]
    foreach {name column} {c_in_on 1 c_in_off 3 c_ym 5} {
        dict set params $name [modelfit::capacitance $freqs [measure::column $rows $column] \
            [measure::column $rows [expr {$column + 1}]] 10e6]
    }

    # Supply current and bias pin over the last 200 ns of the idle run
    set rows [measure::table [file join $folder idle.txt] 3]
    set times [measure::column $rows 0]
    if {[lindex $times end] < 1.999e-6} {
        error "the idle run stopped at [lindex $times end] s, short of 2 us"
    }
    set start [expr {[lindex $times end] - 200e-9}]
    dict set params idd [measure::mean $times [measure::column $rows 1] $start]
    dict set params v_ib [measure::mean $times [measure::column $rows 2] $start]

    # Buffer alone into its load
    set rows [measure::table [file join $folder ac_buffer.txt] 5]
    set buffer [modelparams::ratio $rows 3 1]

    # Gain, offset and poles of each gain setting
    foreach gain {1 2 4} {
        set rows [measure::table [file join $folder dc_g$gain.txt] 4]
        lassign [modelfit::gain_offset [measure::column $rows 1] [measure::column $rows 2] [measure::column $rows 3]] slope offset
        dict set params gain_g$gain $slope
        dict set params vos_g$gain $offset

        # Columns: frequency, then y, zg, out and the Y current as re and im pairs
        # The pole pair is fitted to Y to Z times the lone buffer's response.
        set rows [measure::table [file join $folder ac_g$gain.txt] 9]
        set freqs [measure::column $rows 0]
        set product {}
        foreach stage [modelparams::ratio $rows 3 1] load $buffer {
            lappend product [expr {$stage * $load}]
        }
        lassign [modelfit::pole_pair $freqs $product] f0 q
        dict set params f0_g$gain $f0
        dict set params q_g$gain $q
        if {$gain == 2} {
            set admittance {}
            foreach row $rows {
                lappend admittance [measure::cdiv [lrange $row 7 8] [lrange $row 1 2]]
            }
            dict set params c_y [modelfit::capacitance $freqs [measure::column $admittance 0] [measure::column $admittance 1] 10e6]
        }
    }

    # Clip levels against the rails
    set rows [measure::table [file join $folder swing.txt] 4]
    lassign [modelfit::clip [measure::column $rows 0] [measure::column $rows 2]] high low knee_high knee_low
    set supply $env(SIGNOFF_VDD)
    dict set params clip_high [expr {$supply - $high}]
    dict set params clip_low $low
    dict set params knee_high $knee_high
    dict set params knee_low $knee_low

    # Slew rate and tail of each direction at each gain, from the full-scale steps
    # The model's pole pair leaves slewing about 1/(2 pi f0 q) before the ramp's end.
    foreach gain {1 2 4} {
        set rows [measure::table [file join $folder step_g$gain.txt] 3]
        set times [measure::column $rows 0]
        set output [measure::column $rows 1]
        set fade [expr {1.0 / (2.0 * acos(-1) * [dict get $params f0_g$gain] * [dict get $params q_g$gain])}]
        set expected [expr {2.4 * [dict get $params gain_g$gain] / $gain}]
        set decays {}
        foreach direction {rise fall} edge {20e-9 420e-9} stop {420e-9 820e-9} {
            lassign [modelfit::large_step $times $output $edge $stop $fade $expected] slew lead decay settled
            if {!$settled} {
                puts "the $direction at gain $gain has not settled by [expr {round($stop * 1e9)}] ns, so its slew rate is read against the expected step of [format %.3f $expected] V and it has no tail"
            }
            dict set params slew_${direction}_g$gain $slew
            dict set params lead_${direction}_g$gain $lead
            if {$decay > 0} {
                lappend decays $decay
            }
        }
        dict set params decay_g$gain [expr {[llength $decays] ? [tcl::mathop::+ {*}$decays] / [llength $decays] : 0.0}]
    }

    # Print and write the parameters
    set words {}
    dict for {name value} $params {
        measure::emit model_$name $value
        lappend words "$name=[format %.6g $value]"
    }
    set channel [open [file join $folder model_params.spice] w]
    puts $channel "* GAMUX channel model at $env(SIGNOFF_CORNER)"
    puts $channel ".control\npre_osdi $osdi\n.endc"
    puts $channel "* Gear integration, because the trapezoidal rule rings on the model's state nodes"
    puts $channel "* and stalls the time step some tens of ns after a gain change"
    puts $channel ".option method=gear"
    puts $channel ".model gamux_channel_va gamux_channel"
    puts $channel ".subckt gamux_channel_model in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss"
    puts $channel "nmodel in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss gamux_channel_va"
    foreach word $words {
        puts $channel "+ $word"
    }
    puts $channel ".ends gamux_channel_model"
    close $channel
    puts "wrote [file join $folder model_params.spice]"
}

# Run when called as a script, not when sourced
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        modelparams::stop "usage: tclsh scripts/model_params.tcl FOLDER"
    }
    if {[catch {modelparams::main [lindex $argv 0]} message]} {
        modelparams::stop $message
    }
}
