# GAMUX current conveyor layout

# Devices
# Each line gives the name, type, total W and L in um, layout fingers, and the nets on
# drain, gate, source and body. Types: n and p are g5v0d10v5 devices, niso is an NMOS in
# its own p-well over deep n-well, r is a res_high_po_0p35 and c is a cap_mim_m3_1 (W by
# L plate, drain on the top plate, source on the bottom plate). The finger count equals
# the schematic's nf, so that the schematic simulates the drawn finger width. For r it is the
# number of pieces drawn in series side by side, each L / n long. The drain is at the
# bottom of the first piece and the source at the free end of the last.
set devices {
    MB0    n     4     2    1  ib     ib     vss   vss
    MBVP   n     4     2    1  vbp    ib     vss   vss
    MNBS   n     4     2    1  vbps   ib     vss   vss
    MNBPA  n     4.25  2    1  nbpa   ib     vss   vss
    MNBCP  n     4     2    1  vcp    ib     vss   vss
    MNBCS  n     2     2    1  vcasp  ib     vss   vss
    MNKA   n     0.42  2    1  swn    ib     vss   vss
    MNTL   n     7.5   2    1  tn     ib     vss   vss
    MNCS   n     1     4    1  vcasn  vcasn  vss   vss
    MNRC   n     18.4  0.75 1  nr     vcn    nrc   vss
    MNBPAC n     72    0.75 4  vbpa   vcn    nbpa  vss
    MNR1   n     17.25 1    1  nrc    nr     vss   vss
    MNCNT  n     8     0.75 1  vcn    vcn    cna   vss
    MNCNB  n     1.3   0.7  1  cna    vcn    vss   vss
    MNSWD  n     5     2    1  swp    swp    vss   vss
    MNSWM  n     5     2    1  tn     swp    vss   vss
    MNSWT  n     5     2    1  pbt    swp    vss   vss
    MNSBD  n     5     2    1  nbt    nbt    vss   vss
    MNSB1  n     2.5   2    1  fp1    nbt    vss   vss
    MNSB2  n     2.5   2    1  cc     nbt    vss   vss
    MNVD   n     16    1    2  vb     vb     vss   vss
    MNSW   n     32    1    4  swn    vsw    tn    vss
    MNI1   n     32    1    4  cc     y      tn    vss
    MNI2   n     32    1    4  fp1    xs     tn    vss
    MNC1   n     32    0.5  4  ml     vcasn  fn1   vss
    MNC2   n     32    0.5  4  gn     vcasn  fn2   vss
    MNS1   n     24    1    4  fn1    ml     vss   vss
    MNS2   n     24    1    4  fn2    ml     vss   vss
    MNXC   n     160   0.75 8  x      vcn    nx    vss
    MNZC   n     160   0.75 8  z      vcn    nz    vss
    MNX    n     200   1    20 nx     gn     vss   vss
    MNZ    n     200   1    20 nz     gn     vss   vss
    MNR2   niso  4     1    1  vbna   vbna   nr    nr
    MNF2   niso  16    1    2  gpl    vbna   ml    ml
    MNF    niso  16    1    2  gp     vbna   gn    gn
    MPBVP  p     16    2    2  vbp    vbp    vdd   vdd
    MPBS   p     4     1    1  vbps   vbps   vdd   vdd
    MPBNA  p     17    2    2  pbna   vbp    vdd   vdd
    MPBNAC p     90    0.5  6  vbna   vcp    pbna  vdd
    MPBCN  p     16    2    2  vcn    vbp    vdd   vdd
    MPBCS  p     8     2    1  vcasn  vbp    vdd   vdd
    MPCPB  p     2.6   0.5  1  cpa    vcp    vdd   vdd
    MPCPT  p     16    0.5  2  vcp    vcp    cpa   vdd
    MPCS   p     2     4    1  vcasp  vcasp  vdd   vdd
    MPTL   p     30    2    2  tp     vbp    vdd   vdd
    MPKA   p     1.6   2    1  swp    vbp    vdd   vdd
    MPSWD  p     20    2    2  swn    swn    vdd   vdd
    MPSWM  p     20    2    2  tp     swn    vdd   vdd
    MPSWT  p     20    2    2  nbt    swn    vdd   vdd
    MPSBD  p     20    2    2  pbt    pbt    vdd   vdd
    MPSB1  p     10    2    1  fp1    pbt    vdd   vdd
    MPSB2  p     10    2    1  cc     pbt    vdd   vdd
    MPVD   p     32    1    4  va     va     vdd   vdd
    MPR1   p     41.4  1    2  prc    pr     vdd   vdd
    MPRC   p     24.84 0.5  2  pr     vcp    prc   vdd
    MPR2   p     12    1    2  vbpa   vbpa   pr    pr
    MPI1   p     64    1    4  fn2    y      tp    tp
    MPI2   p     64    1    4  fn1    xs     tp    tp
    MPSW   p     64    1    4  swp    vsw    tp    tp
    MPS1   p     52    1    4  fp1    vbps   vdd   vdd
    MPS2   p     52    1    4  cc     vbps   vdd   vdd
    MPC1   p     80    0.5  4  gpl    vcasp  fp1   vdd
    MPC2   p     80    0.5  4  gp     vcasp  cc    vdd
    MPF2   p     48    1    4  ml     vbpa   gpl   gpl
    MPF    p     48    1    4  gn     vbpa   gp    gp
    MPXC   p     360   0.5  24 x      vcp    px    vdd
    MPZC   p     360   0.5  24 z      vcp    pz    vdd
    MPX    p     480   1    24 px     gp     vdd   vdd
    MPZ    p     480   1    24 pz     gp     vdd   vdd
    RSW1   r     0.35  27   2  vsw    -      va    vss
    RSW2   r     0.35  27   2  vb     -      vsw   vss
    RCP    r     0.35  2.16 1  cc     -      cpr   vss
    RCN    r     0.35  2.16 1  fn2    -      cnr   vss
    CCP    c     18.45 18.45  1  x      -      cpr   -
    CCN    c     18.45 18.45  1  x      -      cnr   -
}

# Rows, bottom to top
# A plain name is one device in its own guard ring. "abba A B" draws A and B in one
# diffusion as two-finger units in ABBA order, and needs a finger count that is a
# multiple of 4. "split A B" gives each unit its own ring, for devices that share no
# source or drain. A number after it sets the fingers in each unit (2 by default), and
# the split is common-centroid when each device gets an even number of units. "dummies"
# adds a dummy finger at both ends. The X and Z stacks lead their rows, so larger output
# devices only push the rest of a row to the right.
set rows {
    {{abba MNX MNZ dummies} MNR1 {abba MNS1 MNS2} MB0 MBVP MNBS MNBPA MNBCP MNBCS MNCS MNKA MNCNB}
    {{split MNXC MNZC dummies} MNRC MNCNT MNBPAC {split MNC1 MNC2} MNSB1 MNSB2 MNSBD MNSWT MNSWD MNSWM MNTL {abba MNI1 MNI2 dummies} MNSW MNVD}
    {MNR2 MNF MNF2 MPF MPF2 MPCPT MPCPB MPCS MPBCS RCP RCN CCP CCN RSW1 RSW2}
    {{split MPXC MPZC dummies 4} MPRC MPR2 {split MPC1 MPC2} MPSWD MPSWT MPTL MPSWM {abba MPI1 MPI2 dummies} MPSW}
    {{abba MPX MPZ dummies} MPR1 {abba MPS1 MPS2} MPSB1 MPSB2 MPSBD MPKA MPVD MPBVP MPBS MPBNA MPBNAC MPBCN}
}

# Ports, in the schematic's order
set ports {y x xs z cc ib vdd vss}

# Drawing rules (um)
set track_pitch 0.55
set track_space 0.3
set trunk_pitch 0.8
set rows_left 1.0
set channel_min 2.5
set channel_deep 4.3
set dnwell_margin 1.3
set ring_outside 0.55
set ring_inside 1.03
set resistor_pitch 0.83

set generator(n) sky130_fd_pr__nfet_g5v0d10v5
set generator(niso) sky130_fd_pr__nfet_g5v0d10v5
set generator(p) sky130_fd_pr__pfet_g5v0d10v5
set generator(r) sky130_fd_pr__res_high_po_0p35
set generator(c) sky130_fd_pr__cap_mim_m3_1

# Gate to poly contact centre, as the kit's generators draw it
set gate_contact(n) 0.275
set gate_contact(niso) 0.275
set gate_contact(p) 0.32

proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

# Read the box in internal units, because Magic prints microns at large coordinates
# with too few digits
proc box_um {} {
    units internal
    set values [box values]
    units microns
    return [lmap value $values {expr {$value * 0.005}}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc device {name key} {
    global device_field
    return [dict get $device_field $name $key]
}

# Read the device table
set device_field [dict create]
foreach {name type w l nf drain gate source body} $devices {
    dict set device_field $name [dict create type $type w $w l $l nf $nf \
        drain $drain gate $gate source $source body $body]
}

# Order units of A and B as ABBA ABBA ...
proc abba_order {a b count} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
    }
    return $order
}

# Expand one row entry into units, each a list of fingers ("-" is a dummy)
proc row_units {entry} {
    if {[llength $entry] == 1} {
        return [list [lrepeat [device $entry nf] $entry]]
    }
    lassign $entry style a b
    set dummies [expr {"dummies" in $entry}]
    set size [lsearch -inline -regexp [lrange $entry 3 end] {^[0-9]+$}]
    foreach key {type w l nf} {
        if {[device $a $key] ne [device $b $key]} {
            error "$a and $b differ in $key, so they cannot be matched"
        }
    }
    set nf [device $a nf]
    if {$size eq ""} {
        set size [expr {$nf % 2 == 0 ? 2 : 1}]
    } elseif {$style ne "split" || $nf % $size != 0} {
        error "$a and $b cannot be split into units of $size fingers"
    }
    set count [expr {$nf / $size}]
    if {$style eq "abba" && ($nf % 4 != 0)} {
        error "$a and $b need a multiple of 4 fingers for ABBA"
    }
    set units {}
    foreach name [abba_order $a $b $count] {
        lappend units [lrepeat $size $name]
    }
    if {$style eq "abba"} {
        set units [list [concat {*}$units]]
    }
    if {$dummies} {
        lset units 0 [linsert [lindex $units 0] 0 -]
        lset units end [concat [lindex $units end] -]
    }
    return $units
}

# Assign a net to every diffusion stripe and gate of a unit
# Adjacent fingers share a stripe, so the source and drain sides are chosen to agree.
# Dummy fingers take the net of the stripe next to them on all terminals, so that
# netgen drops them as shorted devices.
proc unit_nets {fingers} {
    set nf [llength $fingers]
    foreach parity {0 1} {
        set stripes [lrepeat [expr {$nf + 1}] ""]
        set agree 1
        for {set i 0} {$i < $nf} {incr i} {
            set name [lindex $fingers $i]
            if {$name eq "-"} continue
            set left [device $name source]
            set right [device $name drain]
            if {$i % 2 != $parity} {
                lassign [list $right $left] left right
            }
            foreach {index net} [list $i $left [expr {$i + 1}] $right] {
                set present [lindex $stripes $index]
                if {$present eq ""} {
                    lset stripes $index $net
                } elseif {$present ne $net} {
                    set agree 0
                }
            }
        }
        if {$agree} break
    }
    if {!$agree} {
        error "fingers $fingers cannot share their stripes"
    }
    set gates {}
    foreach name $fingers {
        lappend gates [expr {$name eq "-" ? "" : [device $name gate]}]
    }
    set first [lsearch -not -exact $fingers -]
    set last [expr {$nf - 1 - [lsearch -not -exact [lreverse $fingers] -]}]
    set head [lindex $stripes $first]
    set tail [lindex $stripes [expr {$last + 1}]]
    for {set i 0} {$i < $first} {incr i} {
        lset stripes $i $head
        lset gates $i $head
    }
    for {set i [expr {$last + 1}]} {$i < $nf} {incr i} {
        lset stripes [expr {$i + 1}] $tail
        lset gates $i $tail
    }
    return [list $stripes $gates]
}

# Space needed between the outlines of two units in a row
# An isolated unit's outline is its n-well ring, 0.55 um outside the deep n-well, so
# 5.4 um keeps deep n-wells 6.3 um apart and 4.2 um keeps them 4.5 um from a PMOS
# n-well. Separate HV n-wells need 2.0 um. An isolated well keeps 1 um from its
# neighbours, because nearer than that the thick-oxide marker grown around its ring
# tap in the top cell disagrees with the one grown in the neighbour's own cell.
proc unit_gap {left right} {
    set kinds [lsort [list [dict get $left kind] [dict get $right kind]]]
    switch -- $kinds {
        {p p} {
            return [expr {[dict get $left body] eq [dict get $right body] ? 0 : 2.2}]
        }
        {niso niso} { return 5.4 }
        {niso p} { return 4.2 }
        {n niso} - {niso r} { return 1.0 }
        {n r} - {r r} { return 0.5 }
        {n p} - {p r} { return 2.0 }
        {c c} { return 2.0 }
        {c n} - {c niso} - {c p} - {c r} { return 1.0 }
        default { return 0 }
    }
}

# Open the cell
# Magic's start-up cell is renamed rather than left beside it, because writeall cannot
# save a cell that has no name.
drc off
units microns
snap internal
cellname rename (UNNAMED) gamux_ccii
load gamux_ccii

# Generate every unit
# Each is first placed in a staging spot of its own, because Magic will not place a
# cell on an exact copy of itself.
set units {}
set serial 0
foreach row $rows {
    set row_list {}
    foreach entry $row {
        foreach fingers [row_units $entry] {
            set name [lindex [lsearch -all -inline -not -exact $fingers -] 0]
            set type [device $name type]
            set nf [llength $fingers]
            set unit [dict create inst u[incr serial]_$name kind $type fingers $fingers \
                nf $nf l [device $name l] body [device $name body]]
            set params [sky130::$generator($type)_defaults]
            if {$type eq "c"} {
                dict set params w [device $name w]
                dict set params l [device $name l]
                dict set unit stripes {}
                dict set unit gates {}
            } elseif {$type eq "r"} {
                dict set unit l [expr {double([device $name l]) / $nf}]
                dict set params l [dict get $unit l]
                dict set params nx $nf
                dict set params hv_guard 1
                dict set params viagl 100
                dict set unit stripes [list [device $name drain]]
                dict set unit gates [list [device $name source]]
            } else {
                set w [expr {double([device $name w]) / [device $name nf]}]
                dict set unit w $w
                dict set params w $w
                dict set params l [device $name l]
                dict set params nf $nf
                dict set params guard 1
                dict set params topc 1
                dict set params botc 0
                dict set params viagl 100
                lassign [unit_nets $fingers] stripes gates
                dict set unit stripes $stripes
                dict set unit gates $gates
            }
            box values [um [expr {$serial * 200}]] -500um [um [expr {$serial * 200}]] -500um
            magic::gencell sky130::$generator($type) [dict get $unit inst] {*}$params
            select cell [dict get $unit inst]
            lassign [box_um] x1 y1 x2 y2
            set halo [expr {$type eq "niso" ? $dnwell_margin + $ring_outside : 0}]
            dict set unit width [expr {$x2 - $x1}]
            dict set unit height [expr {$y2 - $y1}]
            dict set unit halo $halo
            lappend row_list $unit
        }
    }
    lappend units $row_list
}
puts "generated $serial units in [llength $rows] rows"

# Place units left to right with their outlines on each row's baseline
set row_count [llength $rows]
set placement {}
for {set r 0} {$r < $row_count} {incr r} {
    set x $rows_left
    set height 0
    set previous {}
    set row_list {}
    foreach unit [lindex $units $r] {
        if {$previous ne {}} {
            set x [expr {$x + [unit_gap $previous $unit]}]
        }
        set halo [dict get $unit halo]
        dict set unit x [expr {$x + $halo + [dict get $unit width] / 2.0}]
        set x [expr {$x + [dict get $unit width] + 2 * $halo}]
        set height [expr {max($height, [dict get $unit height] + 2 * $halo)}]
        set previous $unit
        lappend row_list $unit
    }
    lset units $r $row_list
    lappend placement [list $x $height]
    puts "row $r: [llength $row_list] units, [format %.2f [expr {$x - $rows_left}]] um wide"
}

# List the wires that leave a unit centred at ox, oy
# A wire runs on metal1 from a point in the unit to a metal2 track in the channel below
# the row (diffusion stripes, rings) or above it (gates, resistor tops).
proc unit_wires {unit ox oy} {
    global gate_contact dnwell_margin resistor_pitch
    set kind [dict get $unit kind]
    set down {}
    set up {}
    if {$kind eq "c"} {
        return [list $down $up]
    }
    if {$kind eq "r"} {
        set reach [expr {[dict get $unit l] / 2.0 + 1.0}]
        set pieces [dict get $unit nf]
        set first [expr {$ox - ($pieces - 1) * $resistor_pitch / 2.0}]
        set last [expr {$ox + ($pieces - 1) * $resistor_pitch / 2.0}]
        set source [lindex [dict get $unit gates] 0]
        lappend down [list $first [expr {$oy - $reach}] [lindex [dict get $unit stripes] 0]]
        if {$pieces % 2} {
            lappend up [list $last [expr {$oy + $reach}] $source]
        } else {
            lappend down [list $last [expr {$oy - $reach}] $source]
        }
        lappend down [list [expr {$first - 0.8}] $oy [dict get $unit body]]
        return [list $down $up]
    }
    set nf [dict get $unit nf]
    set pitch [expr {[dict get $unit l] + 0.29}]
    set centre [expr {$oy - ($gate_contact($kind) + 0.035) / 2.0}]
    set pad [expr {$centre + [dict get $unit w] / 2.0 + $gate_contact($kind)}]
    set index 0
    foreach net [dict get $unit stripes] {
        lappend down [list [expr {$ox + ($index - $nf / 2.0) * $pitch}] $centre $net]
        incr index
    }
    set index 0
    foreach net [dict get $unit gates] {
        lappend up [list [expr {$ox + ($index - ($nf - 1) / 2.0) * $pitch}] $pad $net]
        incr index
    }
    lappend down [list [expr {$ox - ($nf * $pitch + 1.34) / 2.0}] $oy [dict get $unit body]]
    if {$kind eq "niso"} {
        set ring [expr {$ox - [dict get $unit width] / 2.0 - $dnwell_margin - 0.03}]
        lappend down [list $ring $oy vdd]
    }
    return [list $down $up]
}

# Collect where each net lands in each channel
# Channel c lies below row c. Its upper zone takes the wires that come down from row c
# and its lower zone those that come up from row c - 1, so that no two metal1 wires
# cross.
set landing [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set has($r,niso) 0
    set has($r,p) 0
    foreach unit [lindex $units $r] {
        set has($r,[dict get $unit kind]) 1
        lassign [unit_wires $unit [dict get $unit x] 0] down up
        foreach wire $down {
            dict lappend landing [list $r upper [lindex $wire 2]] [lindex $wire 0]
        }
        foreach wire $up {
            dict lappend landing [list [expr {$r + 1}] lower [lindex $wire 2]] [lindex $wire 0]
        }
    }
}

# Note where the capacitors sit
# Their m3 bottom plates keep every other trunk out of their rows and of the channels
# beside them, because unrelated metal3 must stay 1.34 um from a MIM.
set capacitors {}
for {set r 0} {$r < $row_count} {incr r} {
    foreach unit [lindex $units $r] {
        if {[dict get $unit kind] ne "c"} continue
        set name [lindex [dict get $unit fingers] 0]
        lappend capacitors $name
        set cap_row($name) $r
        set cap_x($name) [dict get $unit x]
        set cap_half($name) [expr {[dict get $unit width] / 2.0}]
        set cap_rise($name) [expr {[dict get $unit height] / 2.0}]
    }
}

# Choose the nets that get a metal3 trunk
# A net gets one when it lands in more than one zone, is a port or reaches a capacitor.
# A capacitor's nets reach across its row.
set span [dict create]
set spread [dict create]
dict for {key places} $landing {
    lassign $key c zone net
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high count
        dict set span $net [list [expr {min($low, $c)}] [expr {max($high, $c)}] [incr count]]
    } else {
        dict set span $net [list $c $c 1]
    }
    dict lappend spread $net {*}$places
}
set preferred [dict create]
foreach name $capacitors {
    set r $cap_row($name)
    foreach net [list [device $name drain] [device $name source]] {
        lassign [dict get $span $net] low high count
        dict set span $net [list [expr {min($low, $r)}] [expr {max($high, $r + 1)}] 2]
    }
    dict set preferred [device $name source] $cap_x($name)
}
set trunks {}
dict for {net range} $span {
    if {[lindex $range 2] > 1 || $net in $ports} {
        lappend trunks $net
    }
}

# Give each trunk the free slot nearest the middle of its landings
# Trunks with the longest reach choose first. A slot keeps clear of the net's own via1
# positions, so that via2 never sits on via1.
proc trunk_order {a b} {
    global span
    lassign [dict get $span $a] alow ahigh
    lassign [dict get $span $b] blow bhigh
    return [expr {($bhigh - $blow) - ($ahigh - $alow)}]
}
set trunks [lsort -command trunk_order [lsort $trunks]]
set taken [dict create]
foreach net $trunks {
    set places [lsort -real [dict get $spread $net]]
    if {[dict exists $preferred $net]} {
        set aim [dict get $preferred $net]
    } else {
        set aim [lindex $places [expr {[llength $places] / 2}]]
    }
    lassign [dict get $span $net] low high
    set home [expr {round(($aim - $rows_left) / $trunk_pitch)}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {$slot < 0} continue
        set x [expr {$rows_left + $slot * $trunk_pitch}]
        set free 1
        if {[dict exists $taken $slot]} {
            foreach {other_low other_high} [dict get $taken $slot] {
                if {$low <= $other_high && $other_low <= $high} { set free 0 }
            }
        }
        foreach place $places {
            if {abs($place - $x) < 0.35} { set free 0 }
        }
        foreach name $capacitors {
            set r $cap_row($name)
            if {$net ne [device $name source] && $low <= $r + 1 && $r <= $high &&
                abs($x - $cap_x($name)) < $cap_half($name) + 1.6} {
                set free 0
            }
        }
        if {$free} break
    }
    dict lappend taken $slot $low $high
    set trunk_x($net) $x
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
}
puts "placed [llength $trunks] trunks"

# Pack the tracks of each zone into rows
# Tracks share a row when their spans, with their via landings, stay apart.
set bounds [dict create]
dict for {key places} $landing {
    set net [lindex $key 2]
    set low [expr {[tcl::mathfunc::min {*}$places] - 0.23}]
    set high [expr {[tcl::mathfunc::max {*}$places] + 0.23}]
    if {[info exists trunk_x($net)]} {
        set low [expr {min($low, $trunk_x($net) - 0.34)}]
        set high [expr {max($high, $trunk_x($net) + 0.34)}]
    }
    dict set bounds $key [list $low $high]
}
proc by_low {a b} {
    global bounds
    return [expr {[lindex [dict get $bounds $a] 0] < [lindex [dict get $bounds $b] 0] ? -1 : 1}]
}
for {set c 0} {$c <= $row_count} {incr c} {
    foreach zone {lower upper} {
        set ends {}
        set keys [lsort -command by_low [dict keys $bounds [list $c $zone *]]]
        foreach key $keys {
            lassign [dict get $bounds $key] low high
            set line 0
            while {$line < [llength $ends] && [lindex $ends $line] + $track_space > $low} {
                incr line
            }
            if {$line == [llength $ends]} {
                lappend ends $high
            } else {
                lset ends $line $high
            }
            dict set bounds $key [list $low $high $line]
        }
        set lines($c,$zone) [llength $ends]
    }
}

# Stack channels and rows
# A channel between an isolated well and a PMOS row keeps the deep n-well 4.5 um from
# the PMOS n-wells.
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set height [expr {max($channel_min, ($lines($c,lower) + $lines($c,upper) + 1) * $track_pitch)}]
    set below [expr {$c - 1}]
    if {$c > 0 && $c < $row_count &&
        (($has($below,niso) && $has($c,p)) || ($has($below,p) && $has($c,niso)))} {
        set height [expr {max($height, $channel_deep)}]
    }
    set channel_bottom($c) $y
    set channel_height($c) $height
    set y [expr {$y + $height}]
    if {$c < $row_count} {
        set baseline($c) $y
        set y [expr {$y + [lindex $placement $c 1]}]
    }
}
set top $y
dict for {key range} $bounds {
    lassign $key c zone net
    set line [lindex $range 2]
    if {$zone eq "lower"} {
        set track($key) [expr {$channel_bottom($c) + ($line + 1) * $track_pitch}]
    } else {
        set track($key) [expr {$channel_bottom($c) + $channel_height($c) - ($line + 1) * $track_pitch}]
    }
}

# Move every unit into place
set isolated [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set row_list {}
    foreach unit [lindex $units $r] {
        set ox [dict get $unit x]
        set oy [expr {$baseline($r) + [dict get $unit halo] + [dict get $unit height] / 2.0}]
        select cell [dict get $unit inst]
        move to [um [expr {$ox - [dict get $unit width] / 2.0}]] \
            [um [expr {$oy - [dict get $unit height] / 2.0}]]
        dict set unit y $oy
        lappend row_list $unit
        if {[dict get $unit kind] eq "niso"} {
            set margin [expr {$dnwell_margin + [dict get $unit width] / 2.0}]
            set rise [expr {$dnwell_margin + [dict get $unit height] / 2.0}]
            dict set isolated [lindex [dict get $unit fingers] 0] [list \
                [expr {$ox - $margin}] [expr {$oy - $rise}] \
                [expr {$ox + $margin}] [expr {$oy + $rise}]]
        }
    }
    lset units $r $row_list
}
puts "placed rows, [format %.2f $top] um high"

# Draw the deep n-well under MNF
# Without it the p-well of MNF is the substrate, and its source gn shorts to vss.
rect dnwell {*}[dict get $isolated MNF]

# Draw the deep n-wells under MNF2 and MNR2
foreach name {MNF2 MNR2} {
    rect dnwell {*}[dict get $isolated $name]
}

# Ring each deep n-well with n-well and an n-tap to vdd
# The n-well overlaps the deep n-well edge by ring_outside and ring_inside, and the tap
# runs on a line just outside that edge, as in the kit's own deep n-well drawing.
proc well_ring {x1 y1 x2 y2} {
    global ring_outside ring_inside
    set a [expr {$x1 - $ring_outside}]
    set b [expr {$y1 - $ring_outside}]
    set c [expr {$x2 + $ring_outside}]
    set d [expr {$y2 + $ring_outside}]
    set e [expr {$x1 + $ring_inside}]
    set f [expr {$y1 + $ring_inside}]
    set g [expr {$x2 - $ring_inside}]
    set h [expr {$y2 - $ring_inside}]
    rect nwell $a $b $e $d
    rect nwell $g $b $c $d
    rect nwell $e $b $g $f
    rect nwell $e $h $g $d
    set left [expr {$x1 - 0.03}]
    set bottom [expr {$y1 - 0.03}]
    set right [expr {$x2 + 0.03}]
    set upper [expr {$y2 + 0.03}]
    foreach {sx1 sy1 sx2 sy2} [list $left $bottom $left $upper  $right $bottom $right $upper \
                                   $left $bottom $right $bottom  $left $upper $right $upper] {
        rect mvnsd [expr {$sx1 - 0.185}] [expr {$sy1 - 0.185}] [expr {$sx2 + 0.185}] [expr {$sy2 + 0.185}]
        rect li [expr {$sx1 - 0.085}] [expr {$sy1 - 0.085}] [expr {$sx2 + 0.085}] [expr {$sy2 + 0.085}]
        if {$sx1 == $sx2} {
            rect mvnsc [expr {$sx1 - 0.085}] [expr {$sy1 + 0.3}] [expr {$sx2 + 0.085}] [expr {$sy2 - 0.3}]
        } else {
            rect mvnsc [expr {$sx1 + 0.3}] [expr {$sy1 - 0.085}] [expr {$sx2 - 0.3}] [expr {$sy2 + 0.085}]
        }
    }
    rect mcon [expr {$left - 0.085}] [expr {$bottom + 0.3}] [expr {$left + 0.085}] [expr {$upper - 0.3}]
    rect m1 [expr {$left - 0.115}] [expr {$bottom + 0.24}] [expr {$left + 0.115}] [expr {$upper - 0.24}]
}
dict for {name area} $isolated {
    well_ring {*}$area
}

# Run every wire to its track, with via1 at the end
for {set r 0} {$r < $row_count} {incr r} {
    foreach unit [lindex $units $r] {
        lassign [unit_wires $unit [dict get $unit x] [dict get $unit y]] down up
        foreach wire $down {
            lassign $wire x start net
            set ty $track([list $r upper $net])
            rect m1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] $start
            via1 $x $ty
        }
        foreach wire $up {
            lassign $wire x start net
            set ty $track([list [expr {$r + 1}] lower $net])
            rect m1 [expr {$x - 0.13}] $start [expr {$x + 0.13}] [expr {$ty + 0.16}]
            via1 $x $ty
        }
    }
}

# Join resistor pieces in series, alternately at the top and the bottom
for {set r 0} {$r < $row_count} {incr r} {
    foreach unit [lindex $units $r] {
        if {[dict get $unit kind] ne "r"} continue
        set first [expr {[dict get $unit x] - ([dict get $unit nf] - 1) * $resistor_pitch / 2.0}]
        set reach [expr {[dict get $unit l] / 2.0 + 1.0}]
        for {set i 0} {$i < [dict get $unit nf] - 1} {incr i} {
            set x [expr {$first + $i * $resistor_pitch}]
            set y [expr {[dict get $unit y] + ($i % 2 ? -$reach : $reach)}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + $resistor_pitch + 0.13}] [expr {$y + 0.25}]
        }
    }
}

# Draw the metal2 tracks and join them to their trunks with via2
dict for {key range} $bounds {
    lassign $range low high
    set net [lindex $key 2]
    set ty $track($key)
    rect m2 $low [expr {$ty - 0.185}] $high [expr {$ty + 0.185}]
    if {[info exists trunk_x($net)]} {
        via2 $trunk_x($net) $ty
        set trunk_low($net) [expr {min($trunk_low($net), $ty)}]
        set trunk_high($net) [expr {max($trunk_high($net), $ty)}]
    }
}
puts "drew [dict size $bounds] tracks"

# Join the capacitors to their trunks
# The bottom-plate trunk runs into the plate. The top plate, 0.73 um left of the cell
# centre, is reached on metal4 from below, because the generator's via3 column on the
# right edge carries the bottom plate up to metal4.
foreach name $capacitors {
    set r $cap_row($name)
    foreach unit [lindex $units $r] {
        if {[lindex [dict get $unit fingers] 0] eq $name} { set cap_y($name) [dict get $unit y] }
    }
    set net [device $name source]
    set trunk_low($net) [expr {min($trunk_low($net), $cap_y($name))}]
    set trunk_high($net) [expr {max($trunk_high($net), $cap_y($name))}]

    set net [device $name drain]
    set tx $trunk_x($net)
    set feed [expr {$cap_y($name) - $cap_rise($name) - 0.6}]
    set trunk_low($net) [expr {min($trunk_low($net), $feed)}]
    set trunk_high($net) [expr {max($trunk_high($net), $feed)}]
    via3 $tx $feed
    set plate [expr {$cap_x($name) - 0.73}]
    rect m4 [expr {min($tx, $plate) - 0.2}] [expr {$feed - 0.2}] \
        [expr {max($tx, $plate) + 0.2}] [expr {$feed + 0.2}]
    rect m4 [expr {$plate - 0.2}] [expr {$feed - 0.2}] [expr {$plate + 0.2}] $cap_y($name)
}
puts "joined [llength $capacitors] capacitors"

# Draw the trunks
foreach net $trunks {
    set tx $trunk_x($net)
    set trunk_low($net) [expr {$trunk_low($net) - 0.34}]
    set trunk_high($net) [expr {$trunk_high($net) + 0.34}]
    rect m3 [expr {$tx - 0.2}] $trunk_low($net) [expr {$tx + 0.2}] $trunk_high($net)
}

# Label the ports at the foot of their trunks, in the schematic's order
set index 0
foreach net $ports {
    set tx $trunk_x($net)
    box values [um [expr {$tx - 0.2}]] [um $trunk_low($net)] [um [expr {$tx + 0.2}]] \
        [um [expr {$trunk_low($net) + 0.4}]]
    label $net center metal3
    port make [incr index]
}
puts "labelled [llength $ports] ports"

# Save the cell and its generated devices
select top cell
lassign [box_um] x1 y1 x2 y2
puts "cell size [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
writeall force
gds write gamux_ccii
puts "wrote gamux_ccii.mag and gamux_ccii.gds"

# Report Magic's own full-rule DRC count
# This runs after the GDS is written, because loading the DRC style also switches the
# CIF output style, and GDS written in it loses the high-po resistor markers.
drc style drc(full)
drc on
drc check
drc catchup
puts "magic drc: [drc listall count total] errors"
quit -noprompt
