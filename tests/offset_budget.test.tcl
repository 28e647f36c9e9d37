# Offset budget tests
package require tcltest
namespace import tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts offset_budget.tcl]
set cases [file join $here cases budget]

customMatch near {apply {{expected value} {
    lassign $expected target tolerance
    expr {abs($value - $target) <= $tolerance}
}}}

# Read the test netlist's conveyor
proc test_conveyor {} {
    set lines [budget::logical_lines [modelparams::slurp [file join $::cases cells.spice]]]
    return [budget::subckt $lines gamux_ccii]
}

# Slope of out against a gate shift
test slope-known {3.37 mV of out per mV of shift} -body {
    budget::slope [measure::table [file join $cases shift_good.txt] 2] 1e-3
} -match near -result {3.36996 1e-5}

test slope-sign {out falling with the shift gives a negative slope} -body {
    budget::slope {{-1e-3 1.6557248} {1e-3 1.6383124}} 1e-3
} -match near -result {-8.7062 1e-4}

test slope-wrong-points {a sweep from 0 to 2 mV fails} -body {
    budget::slope {{0 1.6470} {2e-3 1.6537}} 1e-3
} -returnCodes error -match glob -result {*sits at 0*}

test slope-three-points {a sweep of three points fails} -body {
    budget::slope {{-1e-3 1.6436} {0 1.6470} {1e-3 1.6504}} 1e-3
} -returnCodes error -match glob -result {*3 points, expected 2*}

test slope-short-row {a row without out fails} -body {
    budget::slope {{-1e-3} {1e-3 1.6504}} 1e-3
} -returnCodes error -match glob -result {*1 values, expected 2*}

# Sigma and shares
test sigma-known {the sample sigma of 1, 2, 3 and 4} -body {
    budget::sigma {1 2 3 4}
} -match near -result {1.2909944 1e-7}

test sigma-one {one sample fails} -body {
    budget::sigma {1.05}
} -returnCodes error -match glob -result {*two or more*}

test sigma-garbled {a sample that is not a number fails} -body {
    budget::sigma {1.05 abc 1.06}
} -returnCodes error -match glob -result {*not a number*}

test share-pair {a pair of 3.37 mV/mV and 1 mV each is 1.19 mV at the input of gain 4} -body {
    budget::share {{3.37 1e-3} {-3.37 1e-3}} 4
} -match near -result {1.19148e-3 1e-8}

test share-unequal {terms of 3 and 4 mV at out give 1.25 mV at the input} -body {
    budget::share {{3.0 1e-3} {2.0 2e-3}} 4
} -match near -result {1.25e-3 1e-9}

test share-gain {a zero gain fails} -body {
    budget::share {{3.37 1e-3}} 0
} -returnCodes error -match glob -result {*gain must be positive*}

test share-negative-sigma {a negative sigma fails} -body {
    budget::share {{3.37 -1e-3}} 4
} -returnCodes error -match glob -result {*not a sensitivity and a sigma*}

test share-garbled {a term of three numbers fails} -body {
    budget::share {{3.37 1e-3 2}} 4
} -returnCodes error -match glob -result {*must be a sensitivity and a sigma*}

test share-empty {no terms fails} -body {
    budget::share {} 4
} -returnCodes error -match glob -result {*one or more terms*}

test root-sum {3 and 4 sum to 5} -body {
    budget::root_sum {3 -4}
} -match near -result {5.0 1e-12}

# Input offset
test input-offset-known {out 8 mV above four times the input about vcm is 2 mV at the input} -body {
    budget::input_offset [expr {1.65 + 4 * 0.01 + 0.008}] 1.66 1.65 4
} -match near -result {0.002 1e-12}

test input-offset-sign {out below vcm with the input at vcm is a negative offset} -body {
    budget::input_offset 1.647 1.65 1.65 4
} -match near -result {-0.00075 1e-12}

test input-offset-gain {a zero gain fails} -body {
    budget::input_offset 1.647 1.65 1.65 0
} -returnCodes error -match glob -result {*gain must be positive*}

# Largest term of a group
test largest-middle {the largest product wins wherever it sits, by magnitude} -body {
    list [budget::largest {{1 1e-3} {-3 1e-3} {2 1e-3}}] [budget::largest {{2 1e-3} {-3 1e-3} {1 1e-3}}]
} -result {1 1}

test largest-order {a larger sigma beats a larger sensitivity, in either order} -body {
    list [budget::largest {{4 1e-3} {1 5e-3}}] [budget::largest {{1 5e-3} {4 1e-3}}]
} -result {1 0}

test largest-empty {no terms fails} -body {
    budget::largest {}
} -returnCodes error -match glob -result {*no terms*}

# Lumping of small groups
test lump-split {rows under the floor are counted and summed, the rest kept in order} -body {
    lassign [budget::lump {{a 0.5} {b 0.01} {c 0.3} {d 0.02}} 0.1] kept count rest
    list [lmap row $kept {lindex $row 0}] $count [format %.5f $rest]
} -result {{a c} 2 0.02236}

test lump-garbled {a row that ends in no number fails} -body {
    budget::lump {{a 0.5} {b -}} 0.1
} -returnCodes error -match glob -result {*not a share*}

# Named rows of wrdata
test named-row-good {a header and one row read by name} -body {
    set row [budget::named_row [file join $cases oppoint_good.txt]]
    list [budget::pick $row v(out) x] [budget::pick $row {@m.xbench.xdut.xgain.xmni1.msky130_fd_pr__nfet_g5v0d10v5[id]} x]
} -result {1.6469976143 1.487e-5}

test named-row-missing {a missing file fails} -body {
    budget::named_row [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*}

test named-row-garbled {a message inside the row fails} -body {
    budget::named_row [file join $cases oppoint_garbled.txt]
} -returnCodes error -match glob -result {*v(out) is not a number*}

test named-row-short {a row shorter than its header fails} -body {
    budget::named_row [file join $cases oppoint_short.txt]
} -returnCodes error -match glob -result {*3 names and 2 values*}

test named-row-two {two rows fail} -body {
    budget::named_row [file join $cases oppoint_two_rows.txt]
} -returnCodes error -match glob -result {*3 lines*}

test pick-absent {a name that the row lacks fails} -body {
    budget::pick [budget::named_row [file join $cases oppoint_good.txt]] v(zg) oppoint_good.txt
} -returnCodes error -match glob -result {*has no v(zg)*}

# Netlist copies
test devices-parse {the MOSFETs of a cell with their nodes, joined across continuation lines} -body {
    lassign [test_conveyor] ports body
    lmap device [budget::devices $body] {
        list [dict get $device name] [dict get $device gate] [dict get $device type] [string match *nrd=* [dict get $device parameters]]
    }
} -result {{xmni1 y n 1} {xmpi1 y p 0}}

test subckt-missing {a cell that the netlist lacks fails} -body {
    budget::subckt [budget::logical_lines [modelparams::slurp [file join $cases cells.spice]]] gamux_bias
} -returnCodes error -match glob -result {*no whole subcircuit gamux_bias*}

test groups-good {every device in one group passes} -body {
    lassign [test_conveyor] ports body
    budget::check_groups [budget::devices $body] {{"NMOS" {xmni1}} {"PMOS" {xmpi1}}}
} -result {}

test groups-left-out {a device in no group fails} -body {
    lassign [test_conveyor] ports body
    budget::check_groups [budget::devices $body] {{"NMOS" {xmni1}}}
} -returnCodes error -match glob -result {*xmpi1 sits in no group*}

test groups-unknown {a group that names a device the cell lacks fails} -body {
    lassign [test_conveyor] ports body
    budget::check_groups [budget::devices $body] {{"NMOS" {xmni1 xmni2}} {"PMOS" {xmpi1}}}
} -returnCodes error -match glob -result {*xmni2*}

test groups-twice {a device in two groups fails} -body {
    lassign [test_conveyor] ports body
    budget::check_groups [budget::devices $body] {{"NMOS" {xmni1}} {"PMOS" {xmpi1 xmni1}}}
} -returnCodes error -match glob -result {*two groups*}

test shifted-copy {each gate is fed through its own source and other lines stay} -body {
    lassign [test_conveyor] ports body
    set lines [split [budget::shifted_copy $ports $body gamux_ccii_gain] \n]
    list [lindex $lines 0] [lindex $lines 1] [lrange [lindex $lines 2] 0 5] [lindex $lines 5] [lindex $lines end]
} -result {{.subckt gamux_ccii_gain y x xs z cc ib vdd vss} {vshift_xmni1 gate_xmni1 y 0} {xmni1 cc gate_xmni1 tn vss sky130_fd_pr__nfet_g5v0d10v5} {XRCP cc cpr vss sky130_fd_pr__res_high_po_0p35 l=2.7 mult=1 m=1} {.ends gamux_ccii_gain}}

test scaled-array {each half of a unit takes its unit's length parameter} -body {
    set lines [budget::logical_lines [modelparams::slurp [file join $cases cells.spice]]]
    lassign [budget::subckt $lines gamux_rarray] ports body
    set text [budget::scaled_array $ports $body {{rz "R_Z unit" {xrz1 xrz2}}}]
    list [regexp -all {l=\{42.64\*unit_rz\}} $text] [regexp -all {l=0.5 } $text]
} -result {2 1}

test scaled-array-missing {a unit whose half the array lacks fails} -body {
    set lines [budget::logical_lines [modelparams::slurp [file join $cases cells.spice]]]
    lassign [budget::subckt $lines gamux_rarray] ports body
    budget::scaled_array $ports $body {{ra "R_X unit A" {xra1 xra2}}}
} -returnCodes error -match glob -result {*no xra1*}

test channel-copy {both conveyors and the array point at their copies} -body {
    set text "xgain ym x x zg cc_gain ib_gain vdd vss gamux_ccii\nxarray x zg vcm gb gb_b gcd gcd_b vdd vss gamux_rarray\nxbuffer zg out out out cc_buf ib_buf vdd vss gamux_ccii"
    split [budget::channel_copy $text $budget::conveyors] \n
} -result {{xgain ym x x zg cc_gain ib_gain vdd vss gamux_ccii_gain} {xarray x zg vcm gb gb_b gcd gcd_b vdd vss gamux_rarray_budget} {xbuffer zg out out out cc_buf ib_buf vdd vss gamux_ccii_buffer}}

test channel-copy-missing {a channel without the buffer fails} -body {
    budget::channel_copy "xgain ym x x zg cc_gain ib_gain vdd vss gamux_ccii\nxarray x zg vcm gb gb_b gcd gcd_b vdd vss gamux_rarray" $budget::conveyors
} -returnCodes error -match glob -result {*no conveyor xbuffer*}

# Mismatch sample deck
test mismatch-deck {mismatch on, the seed set and a PMOS held at its own signs} -body {
    lassign [test_conveyor] ports body
    set devices [budget::devices $body]
    set point {id 2e-6 vgs 0.97 vds 2.14 vbs 0.1}
    set operating [dict create xgain [dict create xmni1 $point xmpi1 $point]]
    set path [makeFile {} mismatch_test.sp]
    budget::mismatch_deck $path [file join $cases header.spice] 7 {{xgain gamux_ccii_gain Gain}} $devices $operating {}
    set text [modelparams::slurp $path]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=7\s*$} $text] \
        [regexp -line {^vref_xgain_xmni1 r_xgain_xmni1 0 2.14$} $text] [regexp -line {^vref_xgain_xmpi1 r_xgain_xmpi1 0 -2.14$} $text] \
        [regexp -line {^ixgain_xmpi1 d_xgain_xmpi1 0 2e-06$} $text]
} -cleanup {
    removeFile mismatch_test.sp
} -result {1 1 1 1 1}

test mismatch-deck-header {a header that does not switch mismatch off fails} -body {
    set header [makeFile ".param MC_MM_SWITCH=1\n.option seed=1\n" header_on.spice]
    budget::mismatch_deck [file join [temporaryDirectory] deck.sp] $header 7 {} {} {} {}
} -cleanup {
    removeFile header_on.spice
} -returnCodes error -match glob -result {*switch mismatch off exactly once*}

# Table figures
test figure-signed {a signed figure keeps its plus} -body {
    list [budget::figure 3.3699 3 1] [budget::figure -0.0012 3 1] [budget::figure 1.74 2]
} -result {+3.370 -0.001 1.74}

# Fail on any failed or skipped test
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
