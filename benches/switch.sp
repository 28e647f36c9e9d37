* gamux_rarray switch and X-pin bench

* supply the array and the vcm reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref 0 {vdd/2}

* drive the gain controls through 1 kohm, gain 1 to start
vgb gb_src 0 0
rgb gb_src gb 1k
vgbb gb_b_src 0 {vdd}
rgbb gb_b_src gb_b 1k
vgcd gcd_src 0 0
rgcd gcd_src gcd 1k
vgcdb gcd_b_src 0 {vdd}
rgcdb gcd_b_src gcd_b 1k

* push current into x or z for the chord resistance
xdut x z vcm gb gb_b gcd gcd_b vdd vss gamux_rarray
rvcm ref vcm 10
ix 0 x dc 0
iz 0 z dc 0

* drive x and z as voltages for the pin admittance
xadm xa za vcma gb gb_b gcd gcd_b vdd vss gamux_rarray
rvcma ref vcma 10
vxa xa 0 dc {vdd/2} ac 1
vza za 0 dc {vdd/2} ac 0

* swing x and z together over vcm +- 1.2 V
xswing xz xz vcmz gb gb_b gcd gcd_b vdd vss gamux_rarray
rvcmz ref vcmz 10
vmid mid 0 {vdd/2}
vxz xz mid dc 0

.control
set wr_singlescale
save v(vdd) v(vcm) v(x) v(z) v(xdut.sw_z) v(xdut.sw_a) v(xdut.sw_b) v(xdut.sw_c) v(xdut.sw_d)
+ v(xa) v(za) v(vcma) i(vxa) i(vza) v(vcmz)
+ v(xswing.well_z) v(xswing.well_a) v(xswing.well_b) v(xswing.well_c) v(xswing.well_d)
+ v(xswing.sw_z) v(xswing.sw_a) v(xswing.sw_b) v(xswing.sw_c) v(xswing.sw_d)

* read the supply for the control levels
op
let supply = v(vdd)
set level = $&supply

* sweep R_Z alone, then x at gain 1 for unit A
* The unit ends are written instead of device currents, so that an extracted array, whose
* devices are renumbered, runs the same deck.
dc iz -130u 130u 2u
wrdata switch_chord_z.txt v(z) v(xdut.sw_z) v(vcm)
dc ix -130u 130u 2u
wrdata switch_chord_a.txt v(x) v(xdut.sw_a) v(vcm)
dc vxz -1.2 1.2 0.02
wrdata switch_well_g1.txt v(vcmz)
+ v(xswing.well_z) v(xswing.well_a) v(xswing.well_b) v(xswing.well_c) v(xswing.well_d)
+ v(xswing.sw_z) v(xswing.sw_a) v(xswing.sw_b) v(xswing.sw_c) v(xswing.sw_d)
ac lin 3 1 20meg
wrdata switch_x_g1.txt v(xa) i(vxa) v(vcma)

* sweep x at gain 2 for unit B
alter vgb dc = $level
alter vgbb dc = 0
dc ix -260u 260u 4u
wrdata switch_chord_g2.txt v(x) v(xdut.sw_a) v(xdut.sw_b) v(vcm)
ac lin 3 1 20meg
wrdata switch_x_g2.txt v(xa) i(vxa) v(vcma)

* sweep x at gain 4 for units C and D
alter vgcd dc = $level
alter vgcdb dc = 0
dc ix -520u 520u 8u
wrdata switch_chord_g4.txt v(x) v(xdut.sw_a) v(xdut.sw_b) v(xdut.sw_c) v(xdut.sw_d) v(vcm)
dc vxz -1.2 1.2 0.02
wrdata switch_well_g4.txt v(vcmz)
+ v(xswing.well_z) v(xswing.well_a) v(xswing.well_b) v(xswing.well_c) v(xswing.well_d)
+ v(xswing.sw_z) v(xswing.sw_a) v(xswing.sw_b) v(xswing.sw_c) v(xswing.sw_d)
ac lin 3 1 20meg
wrdata switch_x_g4.txt v(xa) i(vxa) v(vcma)
echo "switches, wells and x swept"

* drive z with x held at vcm
alter vxa acmag = 0
alter vza acmag = 1
ac lin 3 1 20meg
wrdata switch_z.txt v(za) i(vza) v(vcma)

* drive z again at gain 1, with the gain-1 capacitor in
alter vgb dc = 0
alter vgbb dc = $level
alter vgcd dc = 0
alter vgcdb dc = $level
ac lin 3 1 20meg
wrdata switch_z_g1.txt v(za) i(vza) v(vcma)
echo "z driven at gains 4 and 1"
.endc
