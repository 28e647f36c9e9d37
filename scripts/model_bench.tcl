# Channel model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]

# Write the harness deck of one circuit, swept at the given gains from the source at in0
proc write_ac {path title includes gains} {
    set channel [open $path w]
    puts $channel "* $title"
    foreach file $includes {
        puts $channel ".include \"$file\""
    }
    puts $channel ".param vdd=$::env(SIGNOFF_VDD) gain0=0 gain1=0"
    puts $channel {vsupply vdd 0 {vdd}
vsource0 s0 0 dc {vdd/2} ac 1
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 {gain0*vdd}
vgain1 d_gain1 0 {gain1*vdd}
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness
.control
save out
set wr_singlescale}
    foreach gain $gains {
        lassign [dict get {1 {0 0} 2 {1 0} 4 {0 1}} $gain] gain0 gain1
        puts $channel "alterparam gain0=$gain0\nalterparam gain1=$gain1\nreset"
        puts $channel "ac dec 40 100k 1g\nwrdata [file rootname [file tail $path]]_g$gain.txt v(out)"
    }
    puts $channel ".endc\n.end"
    close $channel
}

# Write the full-scale channel change of bench change for one circuit, in a folder of its own
proc write_change {folder title includes} {
    file mkdir $folder
    set channel [open [file join $folder change.sp] w]
    puts $channel "* $title"
    foreach file $includes {
        puts $channel ".include \"$file\""
    }
    puts $channel ".param vdd=$::env(SIGNOFF_VDD)"
    puts $channel ".include \"[file join $::root benches lib change.sp]\""
    puts $channel {.control
save s0 s1 out
set wr_singlescale
set numdgt=16
tran 0.1n 900n 0 0.1n
wrdata change.txt v(s0) v(s1) v(out)
.endc
.end}
    close $channel
}

# Settling of a written change in ns, the slower direction, by the post script of bench change
proc change_settling {folder circuit} {
    set status [catch {exec -ignorestderr env SIGNOFF_DIR=$folder tclsh [file join $::root benches post change.tcl] 2>@1} text]
    if {$status} {
        error "the change post script failed on the $circuit channel: [string trim $text]"
    }
    foreach name {up down settle} {
        set $name [modelparams::printed $text change_${name}_ns]
    }
    puts [format "change on the %s channel settles in %.1f ns up and %.1f ns down" $circuit $up $down]
    return $settle
}

# Bandwidth of a written response
proc bandwidth {path} {
    set rows [measure::table $path 3]
    set magnitudes {}
    foreach row $rows {
        lappend magnitudes [measure::magnitude [lindex $row 1] [lindex $row 2]]
    }
    return [measure::bandwidth [measure::column $rows 0] $magnitudes]
}

proc main {} {
    global root env
    set folder [file normalize $env(SIGNOFF_DIR)]

    # Take the model's parameters from the blocks at this corner
    modelparams::main [file join $folder params]

    # Write the model in place of the transistor channel
    set wrapper [file join $folder model_channel.spice]
    set channel [open $wrapper w]
    puts $channel ".include \"[file join $folder params model_params.spice]\""
    puts $channel ".subckt gamux_channel in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss"
    puts $channel "xmodel in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss gamux_channel_model"
    puts $channel ".ends gamux_channel"
    close $channel

    # Sweep the transistor channel at gain 2 and the model at every gain
    set harness [file join $root benches lib harness.sp]
    set transistor_decks [list [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)] \
        [file join $root spice gamux_channel.spice] $harness]
    write_ac [file join $folder channel.sp] "GAMUX model bench: transistor channel" $transistor_decks {2}
    write_ac [file join $folder model.sp] "GAMUX model bench: channel model" [list $wrapper $harness] {1 2 4}
    write_change [file join $folder change_model] "GAMUX model bench: change on the channel model" [list $wrapper $harness]
    write_change [file join $folder change_transistor] "GAMUX model bench: change on the transistor channel" $transistor_decks
    cd $folder
    modelparams::simulate $folder model.sp
    modelparams::simulate $folder channel.sp
    foreach circuit {model transistor} {
        cd [file join $folder change_$circuit]
        modelparams::simulate [pwd] change.sp
    }
    cd $folder

    # Compare the gain-2 bandwidths
    foreach gain {1 2 4} {
        set model($gain) [bandwidth [file join $folder model_g$gain.txt]]
        measure::emit model_bw_g${gain}_mhz [expr {$model($gain) / 1e6}]
    }
    set transistor [bandwidth [file join $folder channel_g2.txt]]
    measure::emit transistor_bw_g2_mhz [expr {$transistor / 1e6}]
    measure::emit bw_g2_error_pct [modelfit::error_pct $model(2) $transistor]

    # Compare the settling of the full-scale change, the slower direction of each
    # A change that does not settle prints no settling figures, so that row fails as unmeasured
    # while the bandwidth rows above still stand, as a planted fault in the buffer needs.
    if {[catch {
        foreach circuit {model transistor} {
            set settle($circuit) [change_settling [file join $folder change_$circuit] $circuit]
        }
    } message]} {
        puts "no settling figures: $message"
        return
    }
    measure::emit settle_model_ns $settle(model)
    measure::emit settle_transistor_ns $settle(transistor)
    measure::emit settle_error_pct [modelfit::error_pct $settle(model) $settle(transistor)]
}

if {[catch main message]} {
    modelparams::stop $message
}
