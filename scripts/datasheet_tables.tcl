# Datasheet tables

package require csv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

namespace eval sheet {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable tables {results settling scan thd psrr noise switches range}
}

proc sheet::fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc sheet::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the [[spec]] and [[bench]] entries of a configuration and of the files it includes
# Only the plain key = value lines that these files use are read: strings, numbers, true and
# flat lists.
proc sheet::config {path {entries {}}} {
    set kind {}
    set entry {}
    set included {}
    foreach line [split [sheet::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$kind ne ""} {
                lappend entries [list $kind $entry]
            }
            set kind $table
            set entry [dict create]
            continue
        }
        if {[regexp {^\[} $line]} {
            if {$kind ne ""} {
                lappend entries [list $kind $entry]
            }
            set kind {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] {"}}]
        }
        if {$kind eq "" && $key eq "include"} {
            lappend included $value
        } elseif {$kind ne ""} {
            dict set entry $key $value
        }
    }
    if {$kind ne ""} {
        lappend entries [list $kind $entry]
    }
    foreach file $included {
        set entries [sheet::config [file join $::root $file] $entries]
    }
    return $entries
}

# Load a sign-off report: its values, its table lines and the rows and benches of its configuration
proc sheet::report {folder config} {
    set report [dict create values {} lines {} rows {} benches {}]
    set number 0
    foreach line [split [string trim [sheet::slurp [file join $folder values.csv]]] \n] {
        incr number
        set fields [csv::split $line]
        if {$number == 1} {
            if {$fields ne {row where value unit netlist}} {
                error "[file join $folder values.csv] starts with '$line', not its header"
            }
            continue
        }
        if {[llength $fields] != 5} {
            error "[file join $folder values.csv] line $number has [llength $fields] fields"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || $value != $value} {
            error "[file join $folder values.csv] line $number: '$value' is not a number"
        }
        dict update report values values {
            dict lappend values $row [list $where $value]
        }
    }
    foreach line [split [sheet::slurp [file join $folder table.md]] \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8 || [lindex $cells 0] in {Row ---}} continue
        dict set report lines [string map {\\| |} [lindex $cells 0]] $cells
    }
    foreach item [sheet::config [file join $::root $config]] {
        lassign $item kind entry
        if {$kind eq "spec"} {
            dict set report rows [dict get $entry name] $entry
        } elseif {$kind eq "bench"} {
            dict set report benches [dict get $entry name] $entry
        }
    }
    return $report
}

# Corner of a report's place, such as "tt vdd=3.0" or "tt, 3sigma of 30 samples"
proc sheet::corner_of {where} {
    return [string trimright [lindex [split $where " "] 0] ,]
}

# Values of a row at a corner; a row with none there fails
proc sheet::values {report row corner} {
    if {![dict exists $report values $row]} {
        error "the report has no figure for row $row"
    }
    set found {}
    foreach pair [dict get $report values $row] {
        lassign $pair where value
        if {[sheet::corner_of $where] eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "the report has no figure for row $row at $corner"
    }
    return $found
}

# Place of a crossing row, such as "ff_cold temp=125 vdd=3.0", in words
proc sheet::crossing {where} {
    set words [split [string trim $where] " "]
    set corner [lindex $words 0]
    if {$corner eq "" || [string match *=* $corner]} {
        error "place '$where' names no corner"
    }
    set parts {}
    foreach word [lrange $words 1 end] {
        if {![regexp {^(temp|vdd)=(-?[0-9.]+)$} $word -> key value]} {
            error "place '$where' has '$word', not temp= or vdd="
        }
        lappend parts [expr {$key eq "temp" ? "[format %g $value] C" : "[format %.1f $value] V"}]
    }
    if {[llength $parts] == 0} {
        error "place '$where' names no crossing"
    }
    return "$corner at [join $parts {, }]"
}

# Worst of a row's values against its limit: the least for an "at least" row
proc sheet::worst_of {values word} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set sorted [lsort -real $values]
    switch -- $word {
        least { return [lindex $sorted 0] }
        most { return [lindex $sorted end] }
    }
    error "limit word '$word' is not least or most"
}

# The one value of a row at a corner
proc sheet::single {report row corner} {
    set found [sheet::values $report $row $corner]
    if {[llength $found] != 1} {
        error "row $row has [llength $found] figures at $corner"
    }
    return [lindex $found 0]
}

# A number with its unit, in the given format or with three significant figures
proc sheet::number {value unit {format ""}} {
    if {$format eq ""} {
        if {$value == round($value) && abs($value) < 1e6} {
            set format %.0f
        } elseif {abs($value) >= 10} {
            set format %.1f
        } else {
            set format %.2f
        }
    }
    set text [format $format $value]
    if {$unit eq "" } {
        return $text
    } elseif {$unit eq "%"} {
        return "$text%"
    }
    return "$text $unit"
}

# An RST simple table from a header and rows, each a list of cells
proc sheet::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row has [llength $row] cells against [llength $header]"
        }
        set k 0
        foreach cell $row {
            if {$cell eq ""} {
                error "a table cell is empty"
            }
            lset widths $k [expr {max([lindex $widths $k], [string length $cell])}]
            incr k
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [concat [list $header] {{}} $rows] {
        if {$row eq ""} {
            lappend lines $rule
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# Results: each row of the specification and the project's own rows
# Each entry holds the label, the row, the configuration (gamux or core) and the source.
set sheet::results {
    {"Bandwidth at gain 1" bandwidth_gain1 gamux "extracted, bench ac"}
    {"Bandwidth at gain 2" bandwidth_gain2 gamux "extracted, bench ac"}
    {"Bandwidth at gain 4" bandwidth_gain4 gamux "extracted, bench ac"}
    {"Least bandwidth over the input window (project row)" bandwidth_window gamux "extracted, bench window"}
    {"Gain-4 over gain-1 bandwidth" bandwidth_ratio gamux "extracted, bench ac"}
    {"Bandwidth at gain 1, each corner at 3.0 and 3.6 V, -40 and 125 C (project row)" bandwidth_gain1_crossings gamux "extracted, bench ac"}
    {"Bandwidth at gain 2, each corner at 3.0 and 3.6 V, -40 and 125 C (project row)" bandwidth_gain2_crossings gamux "extracted, bench ac"}
    {"Bandwidth at gain 4, each corner at 3.0 and 3.6 V, -40 and 125 C (project row)" bandwidth_gain4_crossings gamux "extracted, bench ac"}
    {"Gain-4 over gain-1 bandwidth, each corner at 3.0 and 3.6 V, -40 and 125 C (project row)" bandwidth_ratio_crossings gamux "extracted, bench ac"}
    {"DC gain error at gain 2" gain_error gamux "extracted, bench dc"}
    {"Gain-2 error, mean and 3-sigma over 30 mismatch samples (project row)" gain_error_mismatch gamux "extracted, bench offset"}
    {"THD, 1 MHz, 2.4 Vpp out, gain 2, 3.0 V" thd gamux "extracted, bench thd"}
    {"Off-channel isolation at 10 MHz, gain 4" isolation gamux "extracted, bench iso"}
    {"Step overshoot at gain 1" overshoot gamux "extracted, bench step"}
    {"Step overshoot at gain 1, 20 mV at vcm and near vcm + 1.1 V into 2 pF alone, each corner at 3.0 and 3.6 V, -40 and 125 C (project row)" overshoot_light_crossings gamux "extracted, bench overshoot"}
    {"Full-scale channel change at gain 1, settling to 0.1% (project row)" channel_change_settling gamux "extracted, bench change"}
    {"Supply current, 3.3 V, 27 C" supply_current gamux "extracted, bench idd"}
    {"Input offset at gain 4, 3-sigma (stretch)" offset gamux "extracted, bench offset"}
    {"X-stage standby change from 3.0 to 3.6 V (stretch)" standby_drift gamux "extracted, bench standby"}
    {"Channel scan, 12 states, from the sequencer through the level shifters" scan gamux "extracted, bench scan"}
    {"Phase margin, gain stage" stability_gain_stage gamux "extracted, bench stab"}
    {"Phase margin, buffer over its swing" stability_buffer gamux "extracted, bench stab"}
    {"Phase margin of the drawn core (gamux_core configuration)" stability_core core "extracted, bench core"}
    {"Bias start-up after a 10 us or 1 ms ramp" startup gamux "extracted, bench startup"}
    {"Least break-before-make gap in the scan" block_bbm_gap_ns gamux "extracted, bench scan"}
    {"Model against transistors, gain-2 bandwidth" model_agreement gamux "model and extracted, bench model"}
    {"Model against transistors, full-scale change settling (project row)" model_settling_agreement gamux "model and extracted, bench model"}
    {"Model's own gain-2 bandwidth (project row)" model_bandwidth_gain2 gamux "model, bench model"}
    {"Sequencer bench against the model, misses" logic_bench gamux "model, bench logic"}
    {"Unknown outputs after reset" logic_reset gamux "Icarus, bench logic"}
    {"Flow: routing violations" flow_violations gamux "OpenROAD, bench flow"}
    {"Flow: slack at the slow corner, 5% derate" flow_slack_slow gamux "OpenROAD, bench flow"}
    {"Flow: slack at the fast corner, 5% derate" flow_slack_fast gamux "OpenROAD, bench flow"}
}

# Span of the two ends of a 3-sigma row, lower first
proc sheet::span {ends unit} {
    lassign [lsort -real $ends] low high
    return "[format %+.2f $low] to [sheet::number $high $unit %+.2f]"
}

# Status of a row from its table line: met, missed, or open when the pending list holds it
proc sheet::status {line entry pending} {
    set word [lindex $line 7]
    if {[string match "met*" $word]} {
        return met
    } elseif {[string match "missed*" $word]} {
        if {![dict exists $entry stretch] && "gamux:spec:[dict get $entry name]" in $pending} {
            return open
        }
        return missed
    }
    error "row [dict get $entry name] reads '$word'"
}

# Limit of a row from its table line, in words
proc sheet::limit {line unit} {
    set text [lindex $line 1]
    if {[regexp {^at least (-?[0-9.e+]+), at most ([0-9.e+]+)$} $text -> low high] && $low == -$high} {
        return [string trimright "within [sheet::number $high $unit %g]"]
    }
    if {![regexp {^at (least|most) (-?[0-9.e+]+)$} $text -> word bar]} {
        error "limit '$text' is not a least or a most"
    }
    return "at $word [sheet::number $bar $unit %g]"
}

proc sheet::results {reports pending} {
    variable corners
    set rows {}
    foreach item $sheet::results {
        lassign $item label row config source
        set report [dict get $reports $config]
        if {![dict exists $report rows $row]} {
            error "the configuration has no row $row"
        }
        set entry [dict get $report rows $row]
        set about [expr {[dict exists $entry about] ? [dict get $entry about] : $row}]
        if {![dict exists $report lines $about]} {
            error "the report's table has no line for row $row"
        }
        set line [dict get $report lines $about]
        set unit [lindex $line 3]
        set bench [lindex [split [dict get $entry figure] .] 0]

        # Read the typical value, or the span of a 3-sigma row
        # A row taken at every crossing of supply and temperature gives the worst of tt's
        # crossings and names the crossing of its worst.
        set typical [sheet::values $report $row tt]
        if {[dict exists $entry at]} {
            if {![regexp {^at (least|most) } [lindex $line 1] -> word]} {
                error "limit '[lindex $line 1]' of row $row is not a least or a most"
            }
            set tt [sheet::number [sheet::worst_of $typical $word] $unit]
            foreach corner $corners {
                sheet::values $report $row $corner
            }
            set worst "[sheet::number [lindex $line 2] $unit] ([sheet::crossing [lindex $line 4]])"
        } elseif {[llength $typical] == 2} {
            set tt [sheet::span $typical $unit]
            set worst "tt only"
        } else {
            set tt [sheet::number [sheet::single $report $row tt] $unit]
            if {[dict exists $report benches $bench no_corners]} {
                set worst "no corner"
            } elseif {[dict exists $entry corners] && [dict get $entry corners] eq "tt"} {
                set worst "tt only"
            } else {
                foreach corner $corners {
                    sheet::values $report $row $corner
                }
                set value [lindex $line 2]
                set place [sheet::corner_of [lindex $line 4]]
                set spread [expr {[lindex $line 5] == [lindex $line 6]}]
                set worst "[sheet::number $value $unit] ([expr {$spread ? {every corner} : $place}])"
            }
        }
        lappend rows [list $label [sheet::limit $line $unit] $tt $worst [sheet::status $line $entry $pending] $source]
    }
    return [sheet::table {Row Limit tt "Worst (corner)" Status Source} $rows]
}

# Settling of the full-scale change on transistors and the model's agreement, every corner
proc sheet::settling {reports} {
    variable corners
    set report [dict get $reports gamux]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner \
            [sheet::number [sheet::single $report channel_change_settling $corner] ns %.1f] \
            [sheet::number [sheet::single $report model_settling_agreement $corner] % %.1f]]
    }
    return [sheet::table {Corner "Full-scale change, transistors" "Model against transistors"} $rows]
}

# Settling of each scan state on the model, from make model-scan
proc sheet::scan {folder} {
    set rows [measure::table [file join $folder settling.txt] 3]
    set times [dict create]
    foreach row $rows {
        lassign $row channel gain time
        dict set times [expr {int($gain)}] [expr {int($channel)}] $time
    }
    set lines {}
    foreach gain {1 2 4} {
        set line [list $gain]
        foreach channel {0 1 2 3} {
            if {![dict exists $times $gain $channel]} {
                error "[file join $folder settling.txt] has no state channel $channel gain $gain"
            }
            lappend line [format %.1f [dict get $times $gain $channel]]
        }
        lappend lines $line
    }
    return [sheet::table {Gain in0 in1 in2 in3} $lines]
}

# THD and harmonics of the model's long record, from make model-thd
proc sheet::thd {folder} {
    set terms [measure::terms [file join $folder thd.txt]]
    set header {}
    set line {}
    foreach name {thd_dbc hd2_dbc hd3_dbc hd4_dbc hd5_dbc hd6_dbc} label {THD 2nd 3rd 4th 5th 6th} {
        if {![dict exists $terms $name]} {
            error "[file join $folder thd.txt] has no $name"
        }
        lappend header $label
        lappend line [sheet::number [dict get $terms $name] dBc %.1f]
    }
    return [sheet::table $header [list $line]]
}

# Supply rejection at each corner
proc sheet::psrr {reports} {
    variable corners
    set report [dict get $reports gamux]
    set rows {}
    foreach corner $corners {
        set line [list $corner]
        foreach frequency {100k 1m} {
            foreach gain {1 2 4} {
                lappend line [sheet::number [sheet::single $report psrr_${frequency}_gain$gain $corner] dB %.1f]
            }
        }
        lappend rows $line
    }
    return [sheet::table {Corner "100 kHz, gain 1" "100 kHz, gain 2" "100 kHz, gain 4" "1 MHz, gain 1" "1 MHz, gain 2" "1 MHz, gain 4"} $rows]
}

# Noise at each corner and gain
proc sheet::noise {reports} {
    variable corners
    set report [dict get $reports gamux]
    set rows {}
    foreach corner $corners {
        foreach gain {1 2 4} {
            set density [expr {$gain == 4 ? "noise_input_gain4_corners" : "noise_input_gain$gain"}]
            lappend rows [list $corner $gain \
                [format %.1f [sheet::single $report $density $corner]] \
                [format %.0f [sheet::single $report noise_output_gain$gain $corner]] \
                [format %.1f [sheet::single $report snr_gain$gain $corner]]]
        }
    }
    return [sheet::table {Corner Gain "Input noise at 1 MHz (nV/rtHz)" "Output noise, 100 Hz to 100 MHz (uV rms)" "SNR, 2.4 Vpp output sine (dB)"} $rows]
}

# Switch resistances of the noise estimate and its share at each corner
proc sheet::switches {reports} {
    variable corners
    set report [dict get $reports gamux]
    set rows {}
    foreach corner $corners {
        set line [list $corner]
        foreach row {noise_ron_mux noise_ron_unit noise_ron_rz} {
            lappend line [sheet::number [sheet::single $report $row $corner] ohm %.0f]
        }
        set shares {}
        foreach gain {1 2 4} {
            lappend shares [format %.3f%% [sheet::single $report noise_switch_share_gain$gain $corner]]
        }
        lappend line [join $shares ", "]
        lappend rows $line
    }
    return [sheet::table {Corner "Ron, mux" "Ron, unit switch" "Ron, R_Z switch" "Estimate's share at 1 MHz (gain 1, 2, 4)"} $rows]
}

# Input and output ranges at each corner
proc sheet::range {reports} {
    variable corners
    set report [dict get $reports gamux]
    set rows {}
    foreach corner $corners {
        set line [list $corner]
        foreach {low high} {
            range_input_low_gain1 range_input_high_gain1
            range_output_low_gain2 range_output_high_gain2
            range_output_low_gain4 range_output_high_gain4
            swing_output_low_gain4 swing_output_high_gain4
        } {
            lappend line "[format %.3f [sheet::single $report $low $corner]] to [format %.3f [sheet::single $report $high $corner]] V"
        }
        set departures {}
        foreach gain {1 2 4} {
            lappend departures [format %.2f [sheet::single $report range_gain_deviation_gain$gain $corner]]
        }
        lappend line "[join $departures {, }]%"
        lappend rows $line
    }
    return [sheet::table {Corner "Input range, gain 1" "Output range, gain 2" "Output range, gain 4" "Swing at the output, gain 4" "Largest departure inside (gain 1, 2, 4)"} $rows]
}

# Write one generated table, with a header that says where it comes from
proc sheet::write {folder name text sources} {
    set path [file join $folder $name.rst]
    set channel [open $path.new w]
    puts $channel ".. Generated by scripts/datasheet_tables.tcl (make datasheet) from [join $sources { and }]."
    puts $channel ".. Do not edit: run make datasheet again after a sign-off run."
    puts $channel ""
    puts $channel $text
    close $channel
    file rename -force $path.new $path
    puts "wrote $path"
}

proc sheet::main {arguments} {
    variable corners
    variable tables
    set options [dict create -only $tables -corners $corners]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option [split $value ,]
    }
    if {[llength $arguments] != 5} {
        error "usage: datasheet_tables.tcl ?-only TABLES? ?-corners CORNERS? REPORT CORE_REPORT MODEL_SCAN MODEL_THD FOLDER"
    }
    lassign $arguments gamux core scan thd folder
    set corners [dict get $options -corners]
    set chosen [dict get $options -only]
    foreach name $chosen {
        if {$name ni $tables} {
            error "unknown table $name"
        }
    }

    # Read what the chosen tables need
    set reports [dict create]
    if {[llength [lsearch -all -inline -not -regexp $chosen {^(scan|thd)$}]]} {
        puts "reading the sign-off report in $gamux"
        dict set reports gamux [sheet::report $gamux signoff/gamux.toml]
    }
    if {"results" in $chosen} {
        puts "reading the core's report in $core"
        dict set reports core [sheet::report $core signoff/gamux_core.toml]
    }
    set pending {}
    foreach line [split [sheet::slurp [file join $::root signoff pending]] \n] {
        lappend pending [lindex $line 0]
    }

    # Build every table before writing any, so that a missing figure leaves the old files
    set texts [dict create]
    foreach name $chosen {
        switch -- $name {
            results { dict set texts $name [list [sheet::results $reports $pending] [list $gamux $core]] }
            scan { dict set texts $name [list [sheet::scan $scan] [list "[file join $scan settling.txt] (make model-scan)"]] }
            thd { dict set texts $name [list [sheet::thd $thd] [list "[file join $thd thd.txt] (make model-thd)"]] }
            default { dict set texts $name [list [sheet::$name $reports] [list $gamux]] }
        }
    }
    file mkdir $folder
    dict for {name item} $texts {
        sheet::write $folder $name {*}$item
    }
}

# Run when called as a script, not when sourced
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        sheet::fail $message
    }
}
