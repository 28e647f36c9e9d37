# gamux_rarray layout

# Sides of the MIM capacitors in um, the same as in xschem/gamux_rarray.sch: CG at z for gain 1,
# CG2 at z for gains 1 and 2, and CX4 at x for gain 4
set cap_side 23.5
set cap2_side 15.25
set cap4_side 23

# Set the box and paint a rectangle, corners in um
proc area {x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a Manhattan path of one width through the points given
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Put a contact of the given size at a point, with the kit's own enclosures
proc contact {kind x y size} {
    set half [expr {$size / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc mcon {x y} { contact mcon $x $y 0.17 }

# Stack vias from metal1 up to metal2, metal3 or metal4
# A metal3 landing gets a pad of its own, because two via enclosures fall short of its minimum area.
proc vias {x y top} {
    contact via1 $x $y 0.32
    if {$top >= 3} {
        contact via2 $x $y 0.32
        rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    if {$top >= 4} { contact via3 $x $y 0.32 }
}

# Draw a kit device, place its origin at a point and return its bounding box in um
proc device {name parameters x y {orient 0}} {
    box 0 0 0 0
    set defaults [sky130::${name}_defaults]
    set instance [string map {sky130_fd_pr__ ""} $name]
    magic::gencell sky130::$name $instance {*}[dict merge $defaults $parameters]
    set cell [lindex [lindex [what -list] 2] 0 1]
    delete
    set orientation [expr {$orient == 0 ? {} : $orient}]
    getcell $cell {*}$orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    return [lmap value [box values] {magic::i2u $value}]
}

# Name a net on metal, and make the name a port where a number is given
proc name {net layer x y {number {}}} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$number ne ""} {
        port make $number
    }
}

snap internal

# Start from empty cells, because load would read a copy left by an earlier run
foreach cell {gamux_rarray gamux_rarray_switch} {
    file delete -force $cell.mag
}

# Draw the switch cell
# The cell is drawn once and placed five times, so the switches are identical. Its origin is the
# main switch, and every net leaves on a metal2 stub, sw upward and the others down to y = -12.5.
puts "drawing the switch cell"
load gamux_rarray_switch

# Place the switch 56/0.5 in eight fingers and its body switches 1/0.5
set main_x 0
set high_x 6.2
set low_y -8.8
device sky130_fd_pr__nfet_g5v0d10v5 {w 7 l 0.5 nf 8} $main_x 0
device sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 1} $high_x 0
device sky130_fd_pr__nfet_g5v0d10v5 {w 1 l 0.5 nf 1} $high_x $low_y

# Fill the isolated p-well and draw the deep n-well
# The kit's ring reaches 0.55 um outside the deep n-well and 1.03 um inside, up to the p-well.
rect pwell -4.2 -4.85 7.7 4.85
area -5.23 -5.88 8.73 5.88
sky130::mvdeep_nwell_draw

# Tie the gates of the switch and its high body switch to the gate stub
set gate_y 3.775
wire m1 0.23 -2.995 $gate_y 8.1 $gate_y
wire m1 0.3 $high_x $gate_y $high_x 0.85
vias 8.0 $gate_y 2
wire m2 0.3 8.0 $gate_y 8.0 -12.5

# Join the four drain stripes to sw and the five source stripes to vcm
foreach column {1 3 5 7} {
    vias [expr {-3.16 + 0.79 * $column}] 1.5 2
}
wire m2 0.44 -2.55 1.5 2.55 1.5
wire m2 0.4 0 1.5 0 7.0
foreach column {0 2 4 6 8} {
    vias [expr {-3.16 + 0.79 * $column}] -1.5 2
}
wire m2 0.44 -3.34 -1.5 5.805 -1.5 5.805 0
vias 5.805 0 2
wire m2 0.3 -2.0 -1.5 -2.0 -12.5

# Tie the well to the body switches
vias 6.595 0 2
wire m1 0.3 6.595 0 7.265 0
mcon 7.265 0
wire m2 0.3 6.595 0 6.595 $low_y
vias 6.595 $low_y 2

# Tie the low body switch to vss
wire m1 0.3 5.805 $low_y 4.5 $low_y
mcon 5.135 $low_y
vias 4.5 $low_y 2
wire m2 0.3 4.5 $low_y 4.5 -12.5

# Bring out the low body switch's gate
wire m1 0.3 $high_x [expr {$low_y - 0.8}] $high_x -11.0
vias $high_x -11.0 2
wire m2 0.3 $high_x -11.0 $high_x -12.5

# Tie the n-well ring to vdd
mcon 2.0 -5.91
vias 2.0 -5.91 2
wire m2 0.3 2.0 -5.91 2.0 -12.5

# Place the resistor array
# The generator draws 14 strips at its own pitch inside one tap ring. From the left they are two
# dummies, D1 C1 B1 A1 Z1, then Z2 A2 B2 C2 D2 and two dummies, so each unit is centred.
puts "drawing the array"
load gamux_rarray
set array_y 30.0
set pitch 3.33
device sky130_fd_pr__res_high_po_2p85 {l 42.64 nx 14 guard 1} 0 $array_y
proc strip {index} { return [expr {($index - 6.5) * $::pitch}] }
set pad_top [expr {$array_y + 22.3}]
set pad_bottom [expr {$array_y - 22.3}]
set ring_x 23.635

# Join the halves at the top
# Inner units take the lower tracks, so no track crosses another unit's stub.
set track 55.0
foreach {unit left right} {z 6 7 a 5 8 b 4 9 c 3 10 d 2 11} {
    wire m1 0.8 [strip $left] $pad_top [strip $left] $track
    wire m1 0.8 [strip $right] $pad_top [strip $right] $track
    wire m1 0.4 [strip $left] $track [strip $right] $track
    name mid_$unit metal1 [strip $left] $track
    set track [expr {$track + 0.8}]
}

# Tie the dummies to the tap ring
foreach side {-1 1} {
    foreach y [list $pad_top $pad_bottom] {
        rect m1 [expr {$side * 16.91}] [expr {$y - 1.0}] [expr {$side * 23.8}] [expr {$y + 1.0}]
        mcon [expr {$side * $ring_x}] $y
    }
}

# Collect x from the bottoms of A1, B1, C1 and D1
set x_y 4.5
foreach index {2 3 4 5} {
    wire m1 0.8 [strip $index] $pad_bottom [strip $index] $x_y
}
wire m1 0.4 [strip 2] $x_y [strip 5] $x_y

# Set the switch row
set switch_y -8.0
set switches {z -41.0 a -20.5 b 0.0 c 20.5 d 41.0}

# Place the switches along the vcm edge
# Each well is named on a patch over the cell's own well line, because units C and D are alike
# and LVS would otherwise leave their nets unnamed.
foreach {unit x} $switches {
    getcell gamux_rarray_switch child 0 0 parent [format %.3fum $x] [format %.3fum $switch_y]
    set well_x [expr {$x + 6.595}]
    wire m2 0.3 $well_x [expr {$switch_y - 4.0}] $well_x [expr {$switch_y - 3.0}]
    name well_$unit metal2 $well_x [expr {$switch_y - 3.5}]
}

# Route each unit to its switch
foreach {unit index track} {z 7 3.0 a 8 2.2 b 9 1.4 c 10 2.2 d 11 3.0} {
    set x [dict get $switches $unit]
    wire m1 0.8 [strip $index] $pad_bottom [strip $index] $track
    vias [strip $index] $track 2
    wire m2 0.4 [strip $index] $track $x $track $x [expr {$switch_y + 7.0}]
    name sw_$unit metal2 $x $track
}

# Place a capacitor switch and join its sources, gate and tap ring
# Its drain is left for the bottom plate, at 3 um above the device origin.
proc cap_switch {gx gy} {
    device sky130_fd_pr__nfet_g5v0d10v5 {w 7 l 0.5 nf 2} $gx $gy
    set source_y [expr {$gy - 3.0}]
    set pads_y [expr {$gy - 3.775}]
    set gate_x [expr {$gx + 1.2}]
    foreach x {-0.79 0.79} {
        vias [expr {$gx + $x}] $source_y 2
    }
    wire m2 0.4 [expr {$gx - 0.97}] $source_y [expr {$gx + 0.97}] $source_y
    wire m1 0.23 [expr {$gx - 0.625}] $pads_y [expr {$gate_x + 0.15}] $pads_y
    wire m1 0.3 $gate_x $pads_y $gate_x [expr {$gy - 5.5}]
    vias $gate_x [expr {$gy - 5.5}] 2
    mcon [expr {$gx - 1.46}] $gy
    wire m1 0.3 [expr {$gx - 1.46}] $gy [expr {$gx - 2.0}] $gy
    vias [expr {$gx - 2.0}] $gy 2
}

# Place the gain-1 capacitor and its switch
set cap_x -38.0
set cap_y $array_y
set cap_half [expr {$cap_side / 2.0}]
set cap_box [device sky130_fd_pr__cap_mim_m3_1 [list w $cap_side l $cap_side] $cap_x $cap_y 180]
# The switch sits 1.6 um left of the bottom plate's strip, so that the plate's via and the
# switch's drain wire join without a notch at any capacitor side
set plate_x [expr {[lindex $cap_box 0] + 0.26}]
set gx [expr {round(($plate_x - 1.6) * 200) / 200.0}]
set gy $switch_y
cap_switch $gx $gy

# Route z to the top plate
set z_y 3.5
wire m1 0.8 [strip 6] $pad_bottom [strip 6] $z_y
wire m1 0.4 [strip 6] $z_y -32.0 $z_y -32.0 5.5
vias -32.0 5.5 4
wire m4 0.6 -32.0 5.5 -32.0 [expr {$cap_y - $cap_half + 1.0}]

# Route the bottom plate to the switch
# The generator brings the bottom plate up to metal4 on a strip 0.26 um inside the cell's far edge.
wire m4 0.48 $plate_x [expr {$cap_y - $cap_half}] $plate_x 0.5
vias $plate_x 0.5 4
wire m2 0.4 $plate_x 0.5 $gx 0.5 $gx [expr {$gy + 3.0}]
vias $gx [expr {$gy + 3.0}] 2
name bot_g1 metal2 $gx 0.5

# Place the gains-1-and-2 capacitor at z and its switch, left of the gain-1 one
set cap2_x -66.0
set cap2_half [expr {$cap2_side / 2.0}]
set cap2_box [device sky130_fd_pr__cap_mim_m3_1 [list w $cap2_side l $cap2_side] $cap2_x $cap_y 180]
set gx2 -62.0
cap_switch $gx2 $gy

# Extend z to its top plate on metal3, under the gain-1 capacitor's plate route
set top2_x [expr {$cap2_x + 5.0}]
wire m3 0.6 -32.0 5.5 $top2_x 5.5
vias $top2_x 5.5 4
wire m4 0.6 $top2_x 5.5 $top2_x [expr {$cap_y - $cap2_half + 1.0}]

# Route its bottom plate to the switch
set plate2_x [expr {[lindex $cap2_box 0] + 0.26}]
wire m4 0.48 $plate2_x [expr {$cap_y - $cap2_half}] $plate2_x 0.5
vias $plate2_x 0.5 4
wire m2 0.4 $plate2_x 0.5 $gx2 0.5 $gx2 [expr {$gy + 3.0}]
vias $gx2 [expr {$gy + 3.0}] 2
name bot_g2 metal2 $gx2 0.5

# Place the gain-4 capacitor at x and its switch, mirrored on the right of the array
set cap4_x 38.0
set cap4_half [expr {$cap4_side / 2.0}]
set cap4_box [device sky130_fd_pr__cap_mim_m3_1 [list w $cap4_side l $cap4_side] $cap4_x $cap_y]
set gx4 56.0
cap_switch $gx4 $gy

# Route x to the top plate on metal4, under the array's pads
vias [strip 5] $x_y 4
wire m4 0.6 [strip 5] $x_y 32.0 $x_y 32.0 [expr {$cap_y - $cap4_half + 1.0}]

# Route the bottom plate to its switch
set plate4_x [expr {[lindex $cap4_box 2] - 0.26}]
wire m4 0.48 $plate4_x [expr {$cap_y - $cap4_half}] $plate4_x 0.5
vias $plate4_x 0.5 4
wire m2 0.4 $plate4_x 0.5 $gx4 0.5 $gx4 [expr {$gy + 3.0}]
vias $gx4 [expr {$gy + 3.0}] 2
name bot_g4 metal2 $gx4 0.5

# Run the rails on metal3
set rails {
    vcm -22.0 1.2 vss -23.8 0.8 vdd -25.2 0.8
    gb -26.6 0.6 gb_b -27.8 0.6 gcd -29.0 0.6 gcd_b -30.2 0.6
}
foreach {net y width} $rails {
    set right [expr {$net eq "vss" ? 61.0 : 58.5}]
    wire m3 $width -66.0 $y $right $y
    set rail($net) $y
}

# Drop the stubs onto the rails
proc drop {x from net} {
    wire m2 0.3 $x $from $x $::rail($net)
    contact via2 $x $::rail($net) 0.32
}
set bottom [expr {$switch_y - 12.5}]
foreach {unit x} $switches {
    set gate [dict get {z vdd a vdd b gb c gcd d gcd} $unit]
    set gate_b [dict get {z vss a vss b gb_b c gcd_b d gcd_b} $unit]
    drop [expr {$x - 2.0}] $bottom vcm
    drop [expr {$x + 2.0}] $bottom vdd
    drop [expr {$x + 4.5}] $bottom vss
    drop [expr {$x + 6.2}] $bottom $gate_b
    drop [expr {$x + 8.0}] $bottom $gate
}
foreach {x gate} [list $gx gb_b $gx2 gcd_b $gx4 gcd] {
    drop $x [expr {$gy - 3.0}] vcm
    drop [expr {$x + 1.2}] [expr {$gy - 5.5}] $gate
    drop [expr {$x - 2.0}] $gy vss
}

# Tie the array's tap ring to vss
# It drops on metal2 beyond the gain-4 switch, because a metal3 drop would cross the vcm rail.
mcon $ring_x $array_y
wire m1 0.3 $ring_x $array_y 60.5 $array_y
vias 60.5 $array_y 2
drop 60.5 $array_y vss

# Label the ports in the schematic's order
name x metal1 -10.0 $x_y 1
name z metal1 -20.0 $z_y 2
foreach net {vcm gb gb_b gcd gcd_b vdd vss} number {3 4 5 6 7 8 9} {
    name $net metal3 -65.0 $rail($net) $number
}

# Write the cells and the GDS
puts "writing gamux_rarray.mag and gamux_rarray.gds"
writeall force
gds write gamux_rarray
quit -noprompt
