* gamux_ccii copy: Z current against X current

* Supplies and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 10
rcm2 mid vcm2 10

* Input through 1 kohm and 2 pF
vsource s0 0 {vdd/2}
rsource s0 y 1k
csource y 0 2p

* Gain stage with its X loop closed, x into 10 kohm
iib vdd ib 10u
xdut y xpin xpin zpin cc ib vdd 0 gamux_ccii
vx xpin x 0
rx x vcm 10k

* Hold z at the voltage of x so both stacks see the same drain voltage
ez zhold 0 xpin 0 1
vz zpin zhold 0

* Second cell as at gain 2 in the channel, x into 5 kohm and z at twice the x swing
iib2 vdd ib2 10u
xdut2 y xpin2 xpin2 zpin2 cc2 ib2 vdd 0 gamux_ccii
vx2 xpin2 x2 0
rx2 x2 vcm2 5k
ez2 zhold2 vcm2 xpin2 vcm2 2
vz2 zpin2 zhold2 0

.control
set wr_singlescale
save v(vdd) i(vx) i(vz) i(vx2) i(vz2)

* Sweep the input so that Ix passes 0, +-60 and +-120 uA
op
let low = v(vdd)/2 - 1.35
let high = v(vdd)/2 + 1.35
dc vsource $&low $&high 5m
wrdata copy.txt i(vx) i(vz)
echo "input swept"

* Sweep the gain-2 copy over +-60 uA, where z spans vcm +- 0.6 V
let low = v(vdd)/2 - 0.35
let high = v(vdd)/2 + 0.35
dc vsource $&low $&high 5m
wrdata copy_g2.txt i(vx2) i(vz2)
echo "gain-2 copy swept"
.endc
.end
