* gamux_bias start-up bench
.param ramp_fast=10u ramp_slow=1m

* supply ramps
vfast sup_fast 0 pwl(0 0 {ramp_fast} {vdd})
vslow sup_slow 0 pwl(0 0 {ramp_slow} {vdd})

* fast ramp
vmeter_fast sup_fast vdd_fast 0
iib_fast sup_fast ib_fast 10u
xfast ib_fast gain_fast buf_fast vdd_fast 0 gamux_bias
vgain_fast gain_fast load_gain_fast 0
xload_gain_fast load_gain_fast load_gain_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
cgain_fast gain_fast 0 0.5p
vbuf_fast buf_fast load_buf_fast 0
xload_buf_fast load_buf_fast load_buf_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
cbuf_fast buf_fast 0 0.5p

* slow ramp
vmeter_slow sup_slow vdd_slow 0
iib_slow sup_slow ib_slow 10u
xslow ib_slow gain_slow buf_slow vdd_slow 0 gamux_bias
vgain_slow gain_slow load_gain_slow 0
xload_gain_slow load_gain_slow load_gain_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
cgain_slow gain_slow 0 0.5p
vbuf_slow buf_slow load_buf_slow 0
xload_buf_slow load_buf_slow load_buf_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
cbuf_slow buf_slow 0 0.5p

.control
set wr_singlescale
save v(sup_fast) i(vgain_fast) i(vbuf_fast) i(vmeter_fast) v(ib_fast)
+ @m.xfast.xmpk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xfast.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(sup_slow) i(vgain_slow) i(vbuf_slow) i(vmeter_slow) v(ib_slow)
+ @m.xslow.xmpk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xslow.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]

* run each ramp with 4000 steps at most
let stop = 60e-6
let step = stop / 4000
tran $&step $&stop 0 $&step
wrdata startup_fast.txt v(sup_fast) i(vgain_fast) i(vbuf_fast) @m.xfast.xmpk.msky130_fd_pr__pfet_g5v0d10v5[id] i(vmeter_fast)
+ v(ib_fast) @m.xfast.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "fast ramp done"

let stop = 1.06e-3
let step = stop / 8000
tran $&step $&stop 0 $&step
wrdata startup_slow.txt v(sup_slow) i(vgain_slow) i(vbuf_slow) @m.xslow.xmpk.msky130_fd_pr__pfet_g5v0d10v5[id] i(vmeter_slow)
+ v(ib_slow) @m.xslow.xmsu.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "slow ramp done"
.endc
