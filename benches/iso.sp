* GAMUX iso: off-channel isolation at 10 MHz, gain 4
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

.param sel0=0 sel1=0 drive0=0 drive1=0 drive2=0 drive3=0
vsupply vdd 0 {vdd}
vsource0 s0 0 dc {vdd/2} ac {drive0}
vsource1 s1 0 dc {vdd/2} ac {drive1}
vsource2 s2 0 dc {vdd/2} ac {drive2}
vsource3 s3 0 dc {vdd/2} ac {drive3}
vsel0 d_sel0 0 {sel0*vdd}
vsel1 d_sel1 0 {sel1*vdd}
vgain0 d_gain0 0 0
vgain1 d_gain1 0 {vdd}
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

.control
save out
set wr_singlescale
let channel = 0
while channel < 4
  let bit0 = channel % 2
  let bit1 = floor(channel / 2)
  alterparam sel0 = $&bit0
  alterparam sel1 = $&bit1

  * Drive the selected channel alone
  let k = 0
  while k < 4
    let on = k eq channel
    alterparam drive{$&k} = $&on
    let k = k + 1
  end
  reset
  set previous = $curplot
  ac lin 1 10meg 10meg
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the ac run with channel $&channel driven made no plot"
    quit 1
  end
  wrdata iso_on{$&channel}.txt v(out)

  * Drive the other three together
  let k = 0
  while k < 4
    let off = k ne channel
    alterparam drive{$&k} = $&off
    let k = k + 1
  end
  reset
  set previous = $curplot
  ac lin 1 10meg 10meg
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the ac run with the channels beside $&channel driven made no plot"
    quit 1
  end
  wrdata iso_off{$&channel}.txt v(out)
  let channel = channel + 1
end
.endc
.end
