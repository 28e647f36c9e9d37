* GAMUX ac: bandwidth at each gain
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

.param gain0=0 gain1=0
vsupply vdd 0 {vdd}
vsource0 s0 0 dc {vdd/2} ac 1
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 {gain0*vdd}
vgain1 d_gain1 0 {gain1*vdd}
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

.control
save out
set wr_singlescale

* Sweep each gain from the source at in0; an analysis that made no plot ends the run
foreach gain 1 2 4
  if $gain = 1
    alterparam gain0=0
    alterparam gain1=0
  end
  if $gain = 2
    alterparam gain0=1
    alterparam gain1=0
  end
  if $gain = 4
    alterparam gain0=0
    alterparam gain1=1
  end
  reset
  set previous = $curplot
  ac dec 40 10k 1g
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the gain-$gain ac sweep made no plot"
    quit 1
  end
  wrdata ac_g{$gain}.txt v(out)
end
.endc
.end
