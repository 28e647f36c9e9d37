* gamux_ccii headroom: X-stage overdrive at standby and the Z range at full-scale current
.include spice/gamux_buffer.spice

* Supplies and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 10

* Source at vcm through 1 kohm and 2 pF into mux channel 0
vsource s0 0 {vdd/2}
rsource s0 in0 1k
csource in0 0 2p
rin1 vcm in1 1k
rin2 vcm in2 1k
rin3 vcm in3 1k
von onsrc 0 {vdd}
voff offsrc 0 0
ron0 onsrc on0 1k
ron1 offsrc on1 1k
ron2 offsrc on2 1k
ron3 offsrc on3 1k
ron0b offsrc on0_b 1k
ron1b onsrc on1_b 1k
ron2b onsrc on2_b 1k
ron3b onsrc on3_b 1k
xmux in0 in1 in2 in3 ym on0 on1 on2 on3 on0_b on1_b on2_b on3_b vdd 0 gamux_mux4

* Gain stage into the array at gain 2 and the buffer
iibg vdd ibg 10u
xdut ym x x zg ccg ibg vdd 0 gamux_ccii
vgb gbsrc 0 {vdd}
vgbb gbbsrc 0 0
vgcd gcdsrc 0 0
vgcdb gcdbsrc 0 {vdd}
rgb gbsrc gb 1k
rgbb gbbsrc gb_b 1k
rgcd gcdsrc gcd 1k
rgcdb gcdbsrc gcd_b 1k
xarray x zg vcm gb gb_b gcd gcd_b vdd 0 gamux_rarray
iibb vdd ibb 15u
xbuffer zg out ibb vdd 0 gamux_buffer
rload out vcm 10k
cload out vcm 2p

* Probe copies of the X-stage devices. Each kit device here sees, through unity-gain sources,
* the terminal voltages of the device of the same name in xdut, and reports the threshold,
* overdrive and drain current of that device's size at that bias. The extracted netlist renumbers the cell's devices, so
* they can't be probed by name. Sizes and finger counts follow gamux_ccii, whose nf equals the
* drawn fingers. At tt the copies of a stack's main and cascode carry the same current within
* 0.01%, but at ss_hot, ss_cold and ff_cold they disagree by up to 3.4%, on the schematic as on
* the extracted core, so a copy is not an exact model of its device there (the cause was not
* found, and copying the schematic's junction and stress parameters did not close it).
.subckt probe_n d g s b w=1 l=1 nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__nfet_g5v0d10v5 W={w} L={l} nf={nf}
.ends
.subckt probe_p d g s b w=1 l=1 nf=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sky130_fd_pr__pfet_g5v0d10v5 W={w} L={l} nf={nf}
.ends
xpmnx xdut.nx xdut.gn 0 0 probe_n w=200 l=1 nf=20
xpmpx xdut.px xdut.gp vdd vdd probe_p w=480 l=1 nf=24
xpmnxc x xdut.vcn xdut.nx 0 probe_n w=160 l=0.75 nf=8
xpmpxc x xdut.vcp xdut.px vdd probe_p w=360 l=0.5 nf=24
xpmnf xdut.gp xdut.vbna xdut.gn xdut.gn probe_n w=16 l=1 nf=2
xpmpf xdut.gn xdut.vbpa xdut.gp xdut.gp probe_p w=48 l=1 nf=4

* Second gain stage at the gain-2 full scale, x into 5 kohm and z ramped by a source
* y sources 120 uA from x for the first 20 us and sinks it after. z ramps from mid-rail to vdd
* in the first half and from vss to mid-rail in the second, at 100 mV/us. A dc sweep cannot
* replace the ramp here because it needs gmin stepping at every point.
iibz vdd ibz 10u
vys ys 0 pwl(0 {vdd/2+0.6} 19.5u {vdd/2+0.6} 20u {vdd/2-0.6})
xz ys xs xs zs ccs ibz vdd 0 gamux_ccii
vxs xs xr 0
rxs xr vcm 5k
vzs zs 0 pwl(0 {vdd/2} 1u {vdd/2} {1u+5u*vdd} {vdd} 19.5u {vdd} 20u 0 21u 0 {21u+5u*vdd} {vdd/2})

.control
set wr_singlescale
op

* Overdrive, threshold and drain current of each X-stage device
let ov_mnx = abs(@m.xpmnx.xm.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xpmnx.xm.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov_mpx = abs(@m.xpmpx.xm.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xpmpx.xm.msky130_fd_pr__pfet_g5v0d10v5[vth])
let ov_mnxc = abs(@m.xpmnxc.xm.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xpmnxc.xm.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov_mpxc = abs(@m.xpmpxc.xm.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xpmpxc.xm.msky130_fd_pr__pfet_g5v0d10v5[vth])
let ov_mnf = abs(@m.xpmnf.xm.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xpmnf.xm.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ov_mpf = abs(@m.xpmpf.xm.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xpmpf.xm.msky130_fd_pr__pfet_g5v0d10v5[vth])
let vth_mnf = abs(@m.xpmnf.xm.msky130_fd_pr__nfet_g5v0d10v5[vth])
let vth_mpf = abs(@m.xpmpf.xm.msky130_fd_pr__pfet_g5v0d10v5[vth])
let id_mnx = abs(@m.xpmnx.xm.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_mpx = abs(@m.xpmpx.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_mnxc = abs(@m.xpmnxc.xm.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_mpxc = abs(@m.xpmpxc.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
let id_mnf = abs(@m.xpmnf.xm.msky130_fd_pr__nfet_g5v0d10v5[id])
let id_mpf = abs(@m.xpmpf.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
wrdata headroom.txt ov_mnx ov_mpx ov_mnxc ov_mpxc ov_mnf ov_mpf vth_mnf vth_mpf id_mnx id_mpx id_mnxc id_mpxc id_mnf id_mpf v(ym) v(x) v(zg)
echo "operating point written"

* Ramp z up at +120 uA, then down at -120 uA
tran 10n 40u 0 10n
wrdata headroom_z.txt v(vdd) v(zs) i(vxs) i(vzs)
echo "z ramped at +-120 uA"
.endc
.end
