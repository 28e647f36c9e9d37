* GAMUX core: X-loop margin of the gain conveyor with the resistor array
.include spice/gamux_buffer.spice

* Supplies and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 10

* Source through 1 kohm and 2 pF into y
vsource s0 0 {vdd/2}
rsource s0 ym 1k
csource ym 0 2p

* Gain stage with the loop broken between x and xs
iibg vdd ibg 10u
xdut ym x xs zg ccg ibg vdd 0 gamux_ccii
vprobe x xs dc 0 ac 0
iprobe 0 x dc 0 ac 0

* Resistor array, gain pins through 1 kohm
vgb gbsrc 0 0
vgbb gbbsrc 0 {vdd}
vgcd gcdsrc 0 0
vgcdb gcdbsrc 0 {vdd}
rgb gbsrc gb 1k
rgbb gbbsrc gb_b 1k
rgcd gcdsrc gcd 1k
rgcdb gcdbsrc gcd_b 1k
xarray x zg vcm gb gb_b gcd gcd_b vdd 0 gamux_rarray

* Output buffer on zg, compensated and loaded as in the channel
iibb vdd ibb 15u
xbuffer zg out ibb vdd 0 gamux_buffer
rload out vcm 10k
cload out vcm 2p

.include benches/lib/xloop_sweep.sp
.end
