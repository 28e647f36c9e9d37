* GAMUX offset: input offset, stage offsets and slopes of one sample
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

.param gain0=0 gain1=1
vsupply vdd 0 {vdd}
vsource0 s0 0 {vdd/2}
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 {gain0*vdd}
vgain1 d_gain1 0 {gain1*vdd}
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

.control
save vdd out xbench.in0 xbench.vcm xbench.xdut.ym xbench.xdut.x xbench.xdut.zg
set wr_singlescale

* Gain 4 with the input at mid-rail
op
let mid = v(vdd) / 2
let small = 0.01
set previous = $curplot
dc vsource0 $&mid $&mid $&small
strcmp same $curplot $previous
if $same = 0
  echo "Error: the gain-4 offset point made no plot"
  quit 1
end
wrdata offset_g4.txt v(xbench.in0) v(out) v(xbench.vcm)

* Gain 2, 0.3 V either side of mid-rail
alterparam gain0=1
alterparam gain1=0
reset
op
let low = v(vdd) / 2 - 0.3
let high = v(vdd) / 2 + 0.3
let span = high - low
set previous = $curplot
dc vsource0 $&low $&high $&span
strcmp same $curplot $previous
if $same = 0
  echo "Error: the gain-2 sweep made no plot"
  quit 1
end
wrdata offset_g2.txt v(xbench.in0) v(out) v(xbench.vcm) v(xbench.xdut.ym) v(xbench.xdut.x) v(xbench.xdut.zg)

* Gain 1 from 0.2 to 0.8 V above mid-rail, clear of both conveyors' pair handover
alterparam gain0=0
alterparam gain1=0
reset
op
let low = v(vdd) / 2 + 0.2
let high = v(vdd) / 2 + 0.8
let span = high - low
set previous = $curplot
dc vsource0 $&low $&high $&span
strcmp same $curplot $previous
if $same = 0
  echo "Error: the gain-1 sweep made no plot"
  quit 1
end
wrdata offset_g1.txt v(xbench.in0) v(out) v(xbench.vcm)
.endc
.end
