* GAMUX idd: idle supply current at each gain
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

.param gain0=0 gain1=0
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
save vsupply#branch
set wr_singlescale

* Idle transient at each gain; the current is read at its end, and a run that stopped short ends the deck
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
  tran 2n 2u 0 2n
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the gain-$gain transient made no plot"
    quit 1
  end
  if time[length(time) - 1] < 1.999e-6
    echo "Error: the gain-$gain transient stopped short"
    quit 1
  end
  let supply = -i(vsupply)
  wrdata idd_g{$gain}.txt supply
end
.endc
.end
