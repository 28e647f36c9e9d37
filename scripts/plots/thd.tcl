# THD spectrum at gain 2
# Usage: tclsh thd.tcl MODEL RUNS WORK OUTPUT.png, where MODEL holds spectrum.txt and thd.txt
# from make model-thd and RUNS holds thd/CORNER/thd.txt of the transistor bench
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 4} {
    plot::fail "usage: thd.tcl MODEL RUNS WORK OUTPUT.png"
}
lassign $argv model runs work output
file mkdir $work

# Read the model's spectrum and figures
set spectrum_path [file join $model spectrum.txt]
set figures_path [file join $model thd.txt]
plot::need $spectrum_path "model spectrum (make model-thd)"
plot::need $figures_path "model THD figures (make model-thd)"
if {[catch {measure::table $spectrum_path 2} spectrum] || [catch {measure::terms $figures_path} figures]} {
    plot::fail [expr {[info exists figures] ? $figures : $spectrum}]
}
if {![dict exists $figures thd_dbc]} {
    plot::fail "$figures_path has no thd_dbc"
}
set model_data [file join $work thd_model.txt]
plot::write_data $model_data $spectrum
puts "read the model spectrum, [llength $spectrum] lines"

# Draw each line from the floor of the frame, because gnuplot's impulses start at zero, which
# is the top of a scale in dBc
set floor -120
proc from_floor {x colour width title} {
    global floor
    return "using $x:($floor):(0):(\$2 > $floor ? \$2 - ($floor) : 0) with vectors nohead lw $width lc rgb '$colour' title $title"
}
set plots [list "'$model_data' [from_floor {($1/1e6)} #1f4e9c 2 "sprintf('model, THD %.1f dBc', [dict get $figures thd_dbc])"]"]

# Take harmonics 2 to 5 of the transistor bench over its last four periods
foreach corner {tt ss_hot} colour {"#2a8a3e" "#b5301f"} offset {-0.12 0.12} {
    # Take the run at 3.0 V, CORNER_vdd_3.0, because the bench also runs at the corner's own
    # supply for a block figure
    set path [file join $runs thd ${corner}_vdd_3.0 thd.txt]
    plot::need $path "thd run at $corner under [file join $runs thd]"
    if {[catch {
        set rows [measure::table $path 4]
        measure::harmonic_levels [measure::column $rows 0] [measure::column $rows 1] 1e6 2e-6 4 5
    } levels]} {
        plot::fail "$path: $levels"
    }
    set points {}
    set h 2
    foreach level $levels {
        lappend points [list [expr {$h + $offset}] $level]
        incr h
    }
    set data [file join $work thd_$corner.txt]
    plot::write_data $data $points
    lappend plots "'$data' [from_floor 1 $colour 3 "'transistors, $corner (extracted core)' noenhanced"]"
    lappend plots "'$data' using 1:2 with points pt 7 ps 1.0 lc rgb '$colour' notitle"
    puts "read the transistor harmonics at $corner"
}

plot::draw [join [list \
    "set terminal pngcairo size 720,440 font 'sans,10'" \
    "set output '$output'" \
    "set xrange \[0:10.5\]" \
    "set yrange \[$floor:5\]" \
    "set xlabel 'Frequency (MHz)'" \
    "set ylabel 'Level (dBc)'" \
    "set grid" \
    "set key top right" \
    "plot [join $plots {, }]"] \n] $output
