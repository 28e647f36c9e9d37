* GAMUX yz: Y to Z response per gain with the buffer as load
.include spice/gamux_buffer.spice
.param gain0=0 gain1=0 drive=1 inject=0
vsupply vdd 0 {vdd}
vreference reference 0 {vdd/2}
rreference reference vcm 10
vy y 0 dc {vdd/2} ac {drive}
iz 0 zg dc 0 ac {inject}
igain 0 ib_gain 10u
ibuffer 0 ib_buf 15u
vgb gb 0 {max(gain0, gain1)*vdd}
vgb_b gb_b 0 {(1 - max(gain0, gain1))*vdd}
vgcd gcd 0 {gain1*vdd}
vgcd_b gcd_b 0 {(1 - gain1)*vdd}

xgain y x x zg cc_gain ib_gain vdd 0 gamux_ccii
xarray x zg vcm gb gb_b gcd gcd_b vdd 0 gamux_rarray
xbuffer zg out ib_buf vdd 0 gamux_buffer
rload out vcm 10k
cload out vcm 2p

.control
save zg
set wr_singlescale

* Y to Z at each gain; a sweep that made no plot ends the run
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
    echo "Error: the gain-$gain Y to Z sweep made no plot"
    quit 1
  end
  wrdata yz_g{$gain}.txt v(zg)
end

* Z node impedance with Y held, for the Z pole
alterparam drive=0
alterparam inject=1
reset
set previous = $curplot
ac dec 40 10k 1g
strcmp same $curplot $previous
if $same = 0
  echo "Error: the Z impedance sweep made no plot"
  quit 1
end
wrdata yz_pole.txt v(zg)
.endc
.end
