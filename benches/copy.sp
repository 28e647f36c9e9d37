* gamux_ccii copy: Z current against X current at the full scale of each gain

* Supplies and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
* vcm is stiff: the z holders return their current into it, and a soft vcm lets the operating point
* latch with x near vdd and z below vss
vref mid vcm 0

* One ramp sets each input to vcm plus its share over the gain
* A slow transient ramp stands in for a dc sweep, which needs gmin stepping at every point here.
vsweep sweep 0 pwl(0 -1.25 1u -1.25 51u 1.25)
ey1 y1 vcm sweep 0 1
ey2 y2 vcm sweep 0 0.5
ey4 y4 vcm sweep 0 0.25

* Gain 1: x into 10 kohm, z held at the x voltage
iib1 vdd ib1 10u
xdut1 y1 x1 x1 z1 cc1 ib1 vdd 0 gamux_ccii
vx1 x1 xr1 0
rx1 xr1 vcm 10k
ez1 zh1 vcm x1 vcm 1
vz1 z1 zh1 0

* Gain 2: x into 5 kohm, z held at twice the x swing
iib2 vdd ib2 10u
xdut2 y2 x2 x2 z2 cc2 ib2 vdd 0 gamux_ccii
vx2 x2 xr2 0
rx2 xr2 vcm 5k
ez2 zh2 vcm x2 vcm 2
vz2 z2 zh2 0

* Gain 4: x into 2.5 kohm, z held at four times the x swing
iib4 vdd ib4 10u
xdut4 y4 x4 x4 z4 cc4 ib4 vdd 0 gamux_ccii
vx4 x4 xr4 0
rx4 xr4 vcm 2.5k
ez4 zh4 vcm x4 vcm 4
vz4 z4 zh4 0

.control
set wr_singlescale
save i(vx1) i(vz1) i(vx2) i(vz2) i(vx4) i(vz4)

* Ramp z over vcm +- 1.25 V at every gain, 50 mV/us, so Ix passes +-120 uA
tran 50n 51u 1u 50n
wrdata copy.txt i(vx1) i(vz1) i(vx2) i(vz2) i(vx4) i(vz4)
echo "inputs ramped"
.endc
.end
