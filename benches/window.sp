* GAMUX window: bandwidth over the input range at each gain
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

vsupply vdd 0 {vdd}
vsource0 s0 0 dc {vdd/2} ac 1
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 0
vgain1 d_gain1 0 0
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

.control
save vdd out
set wr_singlescale

* Take mid-rail and the supply
op
let mid = v(vdd) / 2
let rail = v(vdd)
set mid_level = "$&mid"
set rail_level = "$&rail"

* Sweep each gain at five input levels across 0.9 V over the gain either side of mid-rail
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
  foreach level -1 -0.5 0 0.5 1
    let input = $mid_level + $level * 0.9 / $gain
    set input_level = "$&input"
    alter vsource0 dc = $input_level
    set previous = $curplot
    ac dec 20 100k 300meg
    strcmp same $curplot $previous
    if $same = 0
      echo "Error: the gain-$gain ac sweep at level $level made no plot"
      quit 1
    end
    wrdata window_g{$gain}_{$level}.txt v(out)
  end
end
.endc
.end
