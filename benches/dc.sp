* GAMUX dc: gain error at gains 1, 2 and 4
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

vsupply vdd 0 {vdd}
vsource0 s0 0 {vdd/2}
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 0
vgain1 d_gain1 0 0
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

.control
save vdd out xbench.in0 xbench.vcm v.xbench.vvcm_probe#branch
set wr_singlescale

* Take the input levels 0.3 V either side of mid-rail
op
let low = v(vdd) / 2 - 0.3
let high = v(vdd) / 2 + 0.3
let span = high - low
let rail = v(vdd)
set low_level = "$&low"
set high_level = "$&high"
set step_size = "$&span"
set rail_level = "$&rail"

* Step the input at each gain; a sweep that made no plot ends the run
foreach gain 1 2 4
  if $gain = 1
    alter vgain0 dc = 0
    alter vgain1 dc = 0
  end
  if $gain = 2
    alter vgain0 dc = $rail_level
    alter vgain1 dc = 0
  end
  if $gain = 4
    alter vgain0 dc = 0
    alter vgain1 dc = $rail_level
  end
  set previous = $curplot
  dc vsource0 $low_level $high_level $step_size
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the gain-$gain dc sweep made no plot"
    quit 1
  end
  wrdata dc_g{$gain}.txt v(xbench.in0) v(out) v(xbench.vcm) i(v.xbench.vvcm_probe)
end
.endc
.end
