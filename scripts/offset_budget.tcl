# Offset budget of the conveyors

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_params.tcl]

namespace eval budget {}

# Device groups of gamux_ccii, in table order
set budget::groups {
    {"NMOS input pair" {xmni1 xmni2}}
    {"PMOS input pair" {xmpi1 xmpi2}}
    {"PMOS folding sources" {xmps1 xmps2}}
    {"NMOS folding sinks" {xmns1 xmns2}}
    {"PMOS folding cascodes" {xmpc1 xmpc2}}
    {"NMOS folding cascodes" {xmnc1 xmnc2}}
    {"PMOS tail-switch returns" {xmpsb1 xmpsb2}}
    {"NMOS tail-switch returns" {xmnsb1 xmnsb2}}
    {"Floating PMOS" {xmpf xmpf2}}
    {"Floating NMOS" {xmnf xmnf2}}
    {"PMOS X and Z mains" {xmpx xmpz}}
    {"NMOS X and Z mains" {xmnx xmnz}}
    {"PMOS X and Z cascodes" {xmpxc xmpzc}}
    {"NMOS X and Z cascodes" {xmnxc xmnzc}}
    {"PMOS class-AB replica" {xmpr1 xmprc xmpr2 xmnbpa}}
    {"NMOS class-AB replica" {xmnr1 xmnrc xmnr2 xmpbna}}
    {"Tails and tail switches" {xmptl xmntl xmpsw xmnsw xmnswd xmnswm xmnswt xmpsbd xmpswd xmpswm xmpswt xmnsbd xmpka xmnka}}
    {"Switch-level divider" {xmpvd xmnvd}}
    {"Bias and cascode lines" {xmb0 xmbvp xmpbvp xmnbs xmpbs xmnbcp xmnbcs xmpcpb xmpcpt xmpcs xmpbcs xmncs xmpbcn xmncnt xmncnb}}
}

# Conveyors of the channel: instance, subcircuit copy and table label
set budget::conveyors {
    {xgain gamux_ccii_gain "Gain stage"}
    {xbuffer gamux_ccii_buffer "Buffer"}
}

# Resistor units of gamux_rarray and their halves
set budget::units {
    {rz "R_Z unit" {xrz1 xrz2}}
    {ra "R_X unit A" {xra1 xra2}}
    {rb "R_X unit B" {xrb1 xrb2}}
    {rc "R_X unit C" {xrc1 xrc2}}
    {rd "R_X unit D" {xrd1 xrd2}}
}

# Gain, gate shift, unit stretch, samples and table floor
set budget::gain 4.0
set budget::shift 1e-3
set budget::stretch 0.01
set budget::seeds 100
set budget::floor 1e-4
set budget::loop_gain 1e4

# Join the continuation lines of a netlist
proc budget::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Take the body of one subcircuit, with its port list
proc budget::subckt {lines name} {
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "the netlist holds no whole subcircuit $name"
}

# Split a MOSFET instance line into name, nodes, model and parameters
# Returns nothing for any other line.
proc budget::device {line} {
    if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_g5v0d10v5)\s+(.*)$} $line -> name drain gate source body model type parameters]} {
        return {}
    }
    return [dict create name [string tolower $name] drain $drain gate $gate source $source body $body \
        model [string tolower $model] type [string tolower $type] parameters $parameters]
}

# List the MOSFETs of a subcircuit body
proc budget::devices {body} {
    set devices {}
    foreach line $body {
        set device [budget::device $line]
        if {$device ne ""} {
            lappend devices $device
        }
    }
    return $devices
}

# Check that every MOSFET sits in exactly one group and every group names MOSFETs
proc budget::check_groups {devices groups} {
    set names {}
    foreach device $devices {
        lappend names [dict get $device name]
    }
    set grouped {}
    foreach group $groups {
        lassign $group label members
        if {[llength $members] == 0} {
            error "group $label has no devices"
        }
        foreach member $members {
            if {$member ni $names} {
                error "group $label names $member, which the conveyor does not hold"
            }
            if {$member in $grouped} {
                error "$member sits in two groups"
            }
            lappend grouped $member
        }
    }
    foreach name $names {
        if {$name ni $grouped} {
            error "$name sits in no group"
        }
    }
}

# Write a renamed copy of the conveyor with a source in series with every MOSFET gate
# Each source raises its gate above the net that drives it.
proc budget::shifted_copy {ports body name} {
    set lines [list ".subckt $name [join $ports]"]
    foreach line $body {
        set device [budget::device $line]
        if {$device eq ""} {
            lappend lines $line
            continue
        }
        set device_name [dict get $device name]
        lappend lines "vshift_$device_name gate_$device_name [dict get $device gate] 0"
        lappend lines [join [list $device_name [dict get $device drain] gate_$device_name [dict get $device source] \
            [dict get $device body] [dict get $device model] [dict get $device parameters]]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Write the array with the length of each unit's halves scaled by its own parameter
proc budget::scaled_array {ports body units} {
    set lines [list ".subckt gamux_rarray_budget [join $ports]"]
    set found {}
    foreach line $body {
        set name [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        foreach unit $units {
            lassign $unit key label halves
            if {$name in $halves} {
                if {[regsub -nocase {(\sl\s*=\s*)([0-9.eE+-]+)} $line "\\1{\\2*unit_$key}" line] != 1} {
                    error "$name of $label has no plain length"
                }
                lappend found $name
            }
        }
        lappend lines $line
    }
    foreach unit $units {
        foreach half [lindex $unit 2] {
            if {$half ni $found} {
                error "the array holds no $half of [lindex $unit 1]"
            }
        }
    }
    lappend lines ".ends gamux_rarray_budget"
    return [join $lines \n]
}

# Point the channel's conveyors and array at their copies
proc budget::channel_copy {text conveyors} {
    foreach conveyor $conveyors {
        lassign $conveyor instance copy
        if {[regsub -line -nocase "^($instance\\s.*\\s)gamux_ccii\\s*$" $text "\\1$copy" text] != 1} {
            error "the channel holds no conveyor $instance"
        }
    }
    if {[regsub -line -nocase {^(xarray\s.*\s)gamux_rarray\s*$} $text {\1gamux_rarray_budget} text] != 1} {
        error "the channel holds no array xarray"
    }
    return $text
}

# Read a one-row wrdata file with vector names into a dictionary
proc budget::named_row {path} {
    set text [modelparams::slurp $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 2} {
        error "[file tail $path] holds [llength $lines] lines, expected a header and one row"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $names] != [llength $values]} {
        error "[file tail $path] has [llength $names] names and [llength $values] values"
    }
    set row [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "[file tail $path]: $name is not a number: $value"
        }
        dict set row [string tolower $name] [expr {double($value)}]
    }
    return $row
}

# Take one value of a named row
proc budget::pick {row name path} {
    set key [string tolower $name]
    if {![dict exists $row $key]} {
        error "[file tail $path] has no $name"
    }
    return [dict get $row $key]
}

# Slope of out against a gate shift from a sweep of two points
# The rows hold the shift and out, and the shift goes from -step to +step.
proc budget::slope {rows step} {
    if {[llength $rows] != 2} {
        error "a shift sweep holds [llength $rows] points, expected 2"
    }
    foreach row $rows expected [list [expr {-$step}] $step] {
        if {[llength $row] != 2} {
            error "a shift sweep row holds [llength $row] values, expected 2"
        }
        if {abs([lindex $row 0] - $expected) > 1e-3 * $step} {
            error "a shift sweep point sits at [lindex $row 0], expected $expected"
        }
    }
    return [expr {([lindex $rows 1 1] - [lindex $rows 0 1]) / (2.0 * $step)}]
}

# Sample standard deviation
proc budget::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two or more values, got $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "a sample is not a number: $value"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Root sum of squares
proc budget::root_sum {values} {
    set total 0.0
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "a share is not a number: $value"
        }
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

# Input-referred share of independent terms, each a sensitivity and a sigma
proc budget::share {terms gain} {
    if {[llength $terms] == 0} {
        error "a share needs one or more terms"
    }
    if {$gain <= 0} {
        error "the gain must be positive, not $gain"
    }
    set products {}
    foreach term $terms {
        if {[llength $term] != 2} {
            error "a term must be a sensitivity and a sigma, not '$term'"
        }
        lassign $term sensitivity sigma
        if {![string is double -strict $sensitivity] || ![string is double -strict $sigma] || $sigma < 0} {
            error "a term is not a sensitivity and a sigma: '$term'"
        }
        lappend products [expr {$sensitivity * $sigma}]
    }
    return [expr {[budget::root_sum $products] / $gain}]
}

# Input-referred offset of the channel, as bench offset reads it
proc budget::input_offset {output input reference gain} {
    if {$gain <= 0} {
        error "the gain must be positive, not $gain"
    }
    return [expr {($output - $reference) / $gain - ($input - $reference)}]
}

# Index of the term with the largest product of sensitivity and sigma
proc budget::largest {terms} {
    if {[llength $terms] == 0} {
        error "no terms to rank"
    }
    set best 0
    set most -1.0
    set k 0
    foreach term $terms {
        lassign $term sensitivity sigma
        set product [expr {abs($sensitivity) * $sigma}]
        if {$product > $most} {
            set most $product
            set best $k
        }
        incr k
    }
    return $best
}

# Split rows whose last cell is a share into those at or above a floor and the rest
# Returns the kept rows in order, the count of the rest and their root sum.
proc budget::lump {rows floor} {
    set kept {}
    set rest {}
    foreach row $rows {
        set share [lindex $row end]
        if {![string is double -strict $share]} {
            error "a row ends in '$share', not a share"
        }
        if {$share >= $floor} {
            lappend kept $row
        } else {
            lappend rest $share
        }
    }
    return [list $kept [llength $rest] [budget::root_sum $rest]]
}

# Device name as the schematic shows it
proc budget::label {name} {
    return [string toupper [regsub {^x} $name {}]]
}

# Write the sensitivity deck of one conveyor in the channel at gain 4 with the input at mid-rail
# Every point of a dc sweep through the conveyor needs gmin stepping, about a second each, so
# each gate source is swept over two points only and each conveyor has a deck of its own.
proc budget::sensitivity_deck {path header cells channel instance devices units} {
    global root
    set probes {}
    foreach device $devices {
        set name [dict get $device name]
        set model [dict get $device model]
        foreach quantity {id vgs vds vbs} {
            lappend probes "@m.xbench.xdut.$instance.$name.m$model\[$quantity\]"
        }
    }
    set out [open $path w]
    puts $out "* GAMUX offset budget, sensitivity of out to $instance at gain 4"
    puts $out ".include \"$header\""
    puts $out ".include \"$cells\""
    puts $out ".include \"[file join $root benches lib harness.sp]\""
    puts $out ".include \"$channel\""
    puts $out ".param [join [lmap unit $::budget::units {string cat unit_[lindex $unit 0]=1}]]"
    puts $out {vsupply vdd 0 {vdd}
vsource0 s0 0 {vdd/2}
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 0
vgain1 d_gain1 0 {vdd}
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness}

    # Compare a unit with a longer copy
    foreach {label stretch} [list nominal 1.0 stretched [expr {1.0 + $::budget::stretch}]] {
        puts $out "vcheck_$label check_$label 0 1"
        puts $out "xcheck_${label}_1 check_$label middle_$label 0 sky130_fd_pr__res_high_po_2p85 l={42.64*$stretch}"
        puts $out "xcheck_${label}_2 middle_$label 0 0 sky130_fd_pr__res_high_po_2p85 l={42.64*$stretch}"
    }

    puts $out ".control"
    puts $out "save out xbench.in0 xbench.vcm i(vcheck_nominal) i(vcheck_stretched) [join $probes]"
    puts $out "set wr_singlescale\nset wr_vecnames"
    puts $out "op\nwrdata oppoint_$instance.txt v(out) v(xbench.in0) v(xbench.vcm) i(vcheck_nominal) i(vcheck_stretched) [join $probes]"
    puts $out "unset wr_vecnames"

    # Sweep each gate source either side of zero
    set step $::budget::shift
    foreach device $devices {
        set name [dict get $device name]
        puts $out "set previous = \$curplot"
        puts $out "dc v.xbench.xdut.$instance.vshift_$name [expr {-$step}] $step [expr {2 * $step}]"
        puts $out "strcmp same \$curplot \$previous"
        puts $out "if \$same = 0\n  echo \"Error: the sweep of $instance $name made no plot\"\n  quit 1\nend"
        puts $out "wrdata shift_${instance}_$name.txt v(out)"
    }

    # Lengthen each resistor unit in turn
    foreach unit $units {
        lassign $unit key
        puts $out "alterparam unit_$key=[expr {1.0 + $::budget::stretch}]\nreset"
        puts $out "set previous = \$curplot\nop\nstrcmp same \$curplot \$previous"
        puts $out "if \$same = 0\n  echo \"Error: the operating point with unit $key lengthened made no plot\"\n  quit 1\nend"
        puts $out "wrdata unit_$key.txt v(out)"
        puts $out "alterparam unit_$key=1"
    }
    puts $out ".endc\n.end"
    close $out
}

# Run decks in their folder two at a time, and check each log
proc budget::simulate_pairs {folder decks} {
    foreach {first second} $decks {
        set pipes {}
        foreach deck [list $first $second] {
            if {$deck eq ""} continue
            puts "simulating $deck"
            lappend pipes $deck [open |[list ngspice -b $deck >& [file rootname $deck].log] w]
        }
        foreach {deck pipe} $pipes {
            set status [catch {close $pipe} message]
            modelparams::checked_log $folder $deck $status $message
        }
    }
}

# Write one sample of single devices at their operating points, and of single resistor units
# Each device's drain is fed its channel current and held at its channel vds by a high-gain
# source on its gate, so the gate reads vgs at that current. The vds and vbs are the intrinsic
# ones that ngspice reports, so a gate can sit a few mV from its channel value where the device
# is near triode. The kit draws g5v0d10v5 mismatch as a threshold shift, which moves vgs alike.
proc budget::mismatch_deck {path header seed conveyors devices operating units} {
    set text [modelparams::slurp $header]
    if {[regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $text {.param MC_MM_SWITCH=1} text] != 1} {
        error "the header does not switch mismatch off exactly once"
    }
    if {[regsub -all -line {^\.option seed=1(\s|$)} $text ".option seed=$seed\\1" text] != 1} {
        error "the header does not set the seed exactly once"
    }
    set out [open $path w]
    puts $out "* GAMUX offset budget, mismatch sample $seed of single devices"
    puts $out $text
    set vectors {}
    foreach conveyor $conveyors {
        lassign $conveyor instance
        foreach device $devices {
            set name [dict get $device name]
            set point [dict get $operating $instance $name]
            set node ${instance}_$name
            set current [format %.9g [expr {abs([dict get $point id])}]]
            # Give a PMOS its signs back, because ngspice reports its vds and vbs as for an NMOS
            if {[dict get $device type] eq "n"} {
                puts $out "i$node 0 d_$node $current"
                set sign 1.0
            } else {
                puts $out "i$node d_$node 0 $current"
                set sign -1.0
            }
            puts $out "vref_$node r_$node 0 [format %.9g [expr {$sign * [dict get $point vds]}]]"
            puts $out "vbody_$node b_$node 0 [format %.9g [expr {$sign * [dict get $point vbs]}]]"
            puts $out "egate_$node g_$node 0 d_$node r_$node $::budget::loop_gain"
            puts $out "x$node d_$node g_$node 0 b_$node [dict get $device model] [dict get $device parameters]"
            lappend vectors v(g_$node)
        }
    }
    foreach unit $units {
        lassign $unit key
        puts $out "vunit_$key top_$key 0 1"
        puts $out "xunit_${key}_1 top_$key middle_$key 0 sky130_fd_pr__res_high_po_2p85 l=42.64"
        puts $out "xunit_${key}_2 middle_$key 0 0 sky130_fd_pr__res_high_po_2p85 l=42.64"
        lappend vectors i(vunit_$key)
    }
    puts $out ".control\nsave [join $vectors]\nop"
    puts $out "set wr_singlescale\nset wr_vecnames\nwrdata sample_$seed.txt [join $vectors]"
    puts $out ".endc\n.end"
    close $out
}

# Format a number with a fixed count of decimals, keeping the sign of a signed figure
proc budget::figure {value decimals {signed 0}} {
    set text [format "%.${decimals}f" $value]
    if {$signed && $value >= 0} {
        set text "+$text"
    }
    return $text
}

# Lay out rows as a reStructuredText simple table
proc budget::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set k 0
        foreach cell $row {
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-${width}s" $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc budget::main {} {
    global root env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; run this script through make offset-budget"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $env($name)]} {
            error "$name does not name a readable file"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set header [file normalize $env(SIGNOFF_HEADER)]
    set conveyors $::budget::conveyors
    set units $::budget::units
    set gain $::budget::gain

    # Copy the conveyor and the array with their probes
    set cells [modelparams::slurp $env(SIGNOFF_NETLIST)]
    set lines [budget::logical_lines $cells]
    lassign [budget::subckt $lines gamux_ccii] ports body
    set devices [budget::devices $body]
    budget::check_groups $devices $::budget::groups
    puts "the conveyor holds [llength $devices] MOSFETs in [llength $::budget::groups] groups"
    set copies [list $cells]
    foreach conveyor $conveyors {
        lappend copies [budget::shifted_copy $ports $body [lindex $conveyor 1]]
    }
    lassign [budget::subckt $lines gamux_rarray] array_ports array_body
    lappend copies [budget::scaled_array $array_ports $array_body $units]
    set cells_path [file join $folder budget_cells.spice]
    set out [open $cells_path w]
    puts $out [join $copies \n\n]
    close $out
    set channel_path [file join $folder budget_channel.spice]
    set out [open $channel_path w]
    puts $out [budget::channel_copy [modelparams::slurp [file join $root spice gamux_channel.spice]] $conveyors]
    close $out

    # Run the channel for its operating point and every sensitivity, a conveyor a deck
    cd $folder
    set decks {}
    foreach conveyor $conveyors {
        lassign $conveyor instance
        set deck sensitivity_$instance.sp
        budget::sensitivity_deck [file join $folder $deck] $header $cells_path $channel_path $instance $devices \
            [expr {$instance eq "xgain" ? $units : {}}]
        lappend decks $deck
    }
    budget::simulate_pairs $folder $decks

    # Read the operating point and the sweeps
    set operating [dict create]
    set sensitivities [dict create]
    set outputs {}
    foreach conveyor $conveyors {
        lassign $conveyor instance
        set path [file join $folder oppoint_$instance.txt]
        set row [budget::named_row $path]
        lappend outputs [budget::pick $row v(out) $path]
        set vcm [budget::pick $row v(xbench.vcm) $path]
        set input [budget::pick $row v(xbench.in0) $path]
        set stretch [expr {[budget::pick $row i(vcheck_nominal) $path] / [budget::pick $row i(vcheck_stretched) $path] - 1.0}]
        foreach device $devices {
            set name [dict get $device name]
            set model [dict get $device model]
            set point [dict create]
            foreach quantity {id vgs vds vbs} {
                dict set point $quantity [budget::pick $row "@m.xbench.xdut.$instance.$name.m$model\[$quantity\]" $path]
            }
            dict set operating $instance $name $point
            set rows [measure::table [file join $folder shift_${instance}_$name.txt] 2]
            dict set sensitivities $instance $name [budget::slope $rows $::budget::shift]
        }
    }
    lassign $outputs vout other
    if {abs($vout - $other) > 1e-6} {
        error "the two decks disagree on out by [format %.3g [expr {$vout - $other}]] V"
    }
    measure::emit budget_nominal_offset_mv [expr {1e3 * [budget::input_offset $vout $input $vcm $gain]}]
    if {$stretch <= 0} {
        error "a longer unit does not read a higher resistance"
    }
    puts [format "a unit lengthened by %.2f%% reads %.4f%% more resistance" [expr {100 * $::budget::stretch}] [expr {100 * $stretch}]]
    set unit_sensitivities [dict create]
    foreach unit $units {
        lassign $unit key
        set rows [measure::table [file join $folder unit_$key.txt]]
        if {[llength $rows] != 1} {
            error "unit_$key.txt holds [llength $rows] points, expected 1"
        }
        # Take volts at out per percent of the unit's resistance
        dict set unit_sensitivities $key [expr {([lindex $rows 0 end] - $vout) / (100.0 * $stretch)}]
    }

    # Sample single devices at their channel currents
    set seeds $::budget::seeds
    set decks {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend decks mismatch_$seed.sp
        budget::mismatch_deck [file join $folder mismatch_$seed.sp] $header $seed $conveyors $devices $operating $units
    }
    budget::simulate_pairs $folder $decks
    set samples [dict create]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set path [file join $folder sample_$seed.txt]
        set row [budget::named_row $path]
        foreach conveyor $conveyors {
            lassign $conveyor instance
            foreach device $devices {
                set name [dict get $device name]
                dict lappend samples $instance.$name [budget::pick $row v(g_${instance}_$name) $path]
            }
        }
        foreach unit $units {
            lassign $unit key
            dict lappend samples $key [expr {-1.0 / [budget::pick $row i(vunit_$key) $path]}]
        }
    }
    puts "sampled $seeds seeds"

    # Write each device's figures
    set device_rows {}
    set sigmas [dict create]
    foreach conveyor $conveyors {
        lassign $conveyor instance copy label
        foreach device $devices {
            set name [dict get $device name]
            set sigma [budget::sigma [dict get $samples $instance.$name]]
            dict set sigmas $instance $name $sigma
            set point [dict get $operating $instance $name]
            set sensitivity [dict get $sensitivities $instance $name]
            lappend device_rows [list $label [budget::label $name] \
                [budget::figure [expr {1e6 * [dict get $point id]}] 3 1] \
                [budget::figure [dict get $point vgs] 3 1] [budget::figure [dict get $point vds] 3 1] \
                [budget::figure [expr {1e3 * $sigma}] 3] [budget::figure $sensitivity 4 1] \
                [budget::figure [expr {1e3 * abs($sensitivity) * $sigma / $gain}] 3]]
        }
    }
    set out [open [file join $folder devices.rst] w]
    puts $out [budget::rst_table {Conveyor Device "Id (uA)" "Vgs (V)" "Vds (V)" "Sigma (mV)" "Sensitivity" "Share (mV)"} $device_rows]
    close $out

    # Combine each group
    set rows {}
    foreach conveyor $conveyors {
        lassign $conveyor instance copy label
        foreach group $::budget::groups {
            lassign $group title members
            set terms [lmap member $members {
                list [dict get $sensitivities $instance $member] [dict get $sigmas $instance $member]
            }]
            set share [budget::share $terms $gain]
            if {[llength $members] > 2} {
                set k [budget::largest $terms]
                set shown [list [lindex $terms $k]]
                set devices_cell "[llength $members] devices, largest [budget::label [lindex $members $k]]"
            } else {
                set shown $terms
                set devices_cell [join [lmap member $members {budget::label $member}] ", "]
            }
            lappend rows [list "$label, $title" $devices_cell \
                [join [lmap term $shown {budget::figure [expr {1e3 * [lindex $term 1]}] 2}] " / "] \
                [join [lmap term $shown {budget::figure [lindex $term 0] 3 1}] " / "] $share]
        }
    }
    set unit_rows {}
    foreach unit $units {
        lassign $unit key title halves
        set values [dict get $samples $key]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set sigma_pct [expr {100.0 * [budget::sigma $values] / $mean}]
        set sensitivity [dict get $unit_sensitivities $key]
        lappend unit_rows [list $title [join [lmap half $halves {budget::label $half}] ", "] \
            "[budget::figure $sigma_pct 3]%" "[budget::figure [expr {1e3 * $sensitivity}] 3 1] per %" \
            [budget::share [list [list $sensitivity $sigma_pct]] $gain]]
    }
    set total [budget::root_sum [lmap row [concat $rows $unit_rows] {lindex $row end}]]

    # Write the whole table and the short one
    set header {Group Devices "Sigma of Vgs (mV)" "Sensitivity at out (mV/mV)" "Share at gain 4 (mV)"}
    set sum_row [list "Root sum" "" "" "" [budget::figure [expr {1e3 * $total}] 2]]
    set whole [lmap row [concat $rows $unit_rows] {lreplace $row end end [budget::figure [expr {1e3 * [lindex $row end]}] 3]}]
    set out [open [file join $folder budget.rst] w]
    puts $out [budget::rst_table $header [concat $whole [list $sum_row]]]
    close $out
    lassign [budget::lump $rows $::budget::floor] kept count rest
    set short [lmap row $kept {lreplace $row end end [budget::figure [expr {1e3 * [lindex $row end]}] 2]}]
    lappend short [list "$count other groups, each under [budget::figure [expr {1e3 * $::budget::floor}] 2] mV" \
        "" "" "" [budget::figure [expr {1e3 * $rest}] 2]]
    set resistor_share [budget::root_sum [lmap row $unit_rows {lindex $row end}]]
    lappend short [list "R_Z and R_X units" "[llength $unit_rows] units" "" "" [budget::figure [expr {1e3 * $resistor_share}] 3]]
    lappend short $sum_row
    set text [budget::rst_table $header $short]
    set out [open [file join $folder summary.rst] w]
    puts $out $text
    close $out
    puts [modelparams::slurp [file join $folder budget.rst]]
    puts $text

    # Print the figures
    measure::emit budget_sigma_mv [expr {1e3 * $total}]
    measure::emit budget_three_sigma_mv [expr {3e3 * $total}]
}

# Run when called as a script, not when sourced
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch budget::main message]} {
        puts stderr "offset_budget: $message"
        exit 1
    }
}
