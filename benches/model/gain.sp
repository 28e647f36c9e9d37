* GAMUX model block: gain stage and buffer
.param gain0=0 gain1=0 ramp=0 swing=0

* Gain stage, array, buffer and bias as the channel wires them
.include "$ROOT/spice/gamux_buffer.spice"
.subckt gamux_amp_block ym out vcm gb gb_b gcd gcd_b ib vdd vss
.include "$ROOT/spice/gamux_amp.spice"
.ends gamux_amp_block

* Supply, mid-rail reference and bias reference, as the channel sees them
vsupply vdd 0 {vdd}
vreference reference 0 {vdd/2}
rreference reference vcm 10
ireference 0 ib 10u

* Y through 1 kohm; vdelta sweeps the input about mid-rail, vramp ramps it and vstep steps it
* from -swing to +swing at 20 ns and back at 420 ns
vsource source 0 dc {vdd/2} ac 1
vdelta swept source dc 0
vramp ramped swept dc 0 pwl(0 0 100n {-0.7*ramp} 1100n {0.7*ramp})
vstep stepped ramped dc {-swing} pwl(0 {-swing} 20n {-swing} 21n {swing} 420n {swing} 421n {-swing})
rsource stepped ysense 1k
vsense ysense y 0

* Control pins through 1 kohm
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 {gain0*vdd}
vgain1 d_gain1 0 {gain1*vdd}
rsel0 d_sel0 sel0 1k
rsel1 d_sel1 sel1 1k
rgain0 d_gain0 gain0 1k
rgain1 d_gain1 gain1 1k

* Decoder for the array's gain lines
xctrl sel0 sel1 gain0 gain1 on0 on1 on2 on3 on0_b on1_b on2_b on3_b gb gb_b gcd gcd_b vdd 0 gamux_ctrl
xamp y out vcm gb gb_b gcd gcd_b ib vdd 0 gamux_amp_block

* Output buffer alone into its load, with a bias block and a supply of its own
* Its own supply keeps its current out of the channel's idd. The capacitors stand in for the
* wiring of zg and of the bias outputs.
vsupply_b vdd_b 0 {vdd}
ireference_b 0 ib_b 10u
rsource_b source ybuf 1k
xbuffer_b ybuf out_b ib_buf_b vdd_b 0 gamux_buffer
xbias_b ib_b ib_gain_b ib_buf_b vdd_b 0 gamux_bias
cw_ybuf ybuf 0 20f
cw_out_b out_b 0 15f
cw_ib_buf_b ib_buf_b 0 30f
cw_ib_gain_b ib_gain_b 0 20f
rload_b out_b vcm 10k
cload_b out_b vcm 2p

* Load of an ADC input
rload out vcm 10k
cload out vcm 2p

.control
save y xamp.zg out vcm ib ybuf out_b vsupply#branch vsense#branch
set wr_singlescale

* Idle supply current and bias pin at gain 2, from the end of a transient
alterparam gain0=1
alterparam gain1=0
reset
tran 2n 2u 0 2n
let supply = -i(vsupply)
wrdata idle.txt supply v(ib)

* Gain, offset and response at each gain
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
  dc vdelta -0.15 0.15 0.15
  wrdata dc_g{$gain}.txt v(y) v(out) v(vcm)
  ac dec 40 100k 1g
  wrdata ac_g{$gain}.txt v(y) v(xamp.zg) v(out) i(vsense)
end
wrdata ac_buffer.txt v(ybuf) v(out_b)

* Swing at gain 4, input ramped well past full scale
* A slow ramp stands in for a DC sweep, which needs gmin stepping at each point here.
alterparam ramp=1
reset
tran 1n 1100n 100n 2n
wrdata swing.txt v(y) v(out) v(vcm)
alterparam ramp=0

* Full-scale steps of 2.4 V at the output at each gain, up and back down
foreach gain 1 2 4
  if $gain = 1
    alterparam gain0=0
    alterparam gain1=0
    alterparam swing=1.2
  end
  if $gain = 2
    alterparam gain0=1
    alterparam gain1=0
    alterparam swing=0.6
  end
  if $gain = 4
    alterparam gain0=0
    alterparam gain1=1
    alterparam swing=0.3
  end
  reset
  tran 0.5n 820n 0 0.5n
  wrdata step_g{$gain}.txt v(out) v(vcm)
end
.endc
.end
