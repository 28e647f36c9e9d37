* gamux_ccii stab: X-node loop gain by Tian's two injections
.include spice/gamux_buffer.spice

* Supplies and reference
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 10
rcmb mid vcmb 10

* Source through 1 kohm and 2 pF into mux channel 0, the other inputs at vcm
vsource s0 0 {vdd/2}
rsource s0 in0 1k
csource in0 0 2p
rin1 vcm in1 1k
rin2 vcm in2 1k
rin3 vcm in3 1k

* Mux control pins through 1 kohm, channel 0 on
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

* Gain stage with the loop broken between x and xs
iibg vdd ibg 10u
xdut ym x xs zg ccg ibg vdd 0 gamux_ccii
vprobe x xs dc 0 ac 0
iprobe 0 x dc 0 ac 0

* Resistor array, gain pins through 1 kohm
vgb gbsrc 0 0
vgbb gbbsrc 0 {vdd}
vgcd gcdsrc 0 0
vgcdb gcdbsrc 0 {vdd}
rgb gbsrc gb 1k
rgbb gbbsrc gb_b 1k
rgcd gcdsrc gcd 1k
rgcdb gcdbsrc gcd_b 1k
xarray x zg vcm gb gb_b gcd gcd_b vdd 0 gamux_rarray

* Output buffer on zg, loaded and compensated as in the channel
iibb vdd ibb 15u
xbuffer zg out ibb vdd 0 gamux_buffer
rload out vcm 10k
cload out vcm 2p

* Buffer alone, y from a source through 10 kohm and 0.3 pF, loop broken at xs
vbsource bs 0 {vdd/2}
rbsource bs by 10k
cbsource by 0 0.3p
iibo vdd ibo 15u
xbuf by bout bxs bout ccbo ibo vdd 0 gamux_ccii
xccbo ccbo bout sky130_fd_pr__cap_mim_m3_1 W={buffer_cc_side} L={buffer_cc_side} MF=1 m=1
vbprobe bout bxs dc 0 ac 0
ibprobe 0 bout dc 0 ac 0
rbload bout vcmb 10k
cbload bout vcmb 2p

* Sweep the gain stage at each gain over its full scale
.include benches/lib/xloop_sweep.sp

.control
save v(by) v(bout) i(vbprobe)

* Sweep the buffer input over vcm +- 1.2 V
let const.k = 0
foreach tag m1p2 m0p6 p0 p0p6 p1p2
  let level = const.supply/2 + const.levels[const.k]
  alter vbsource dc = $&level
  op
  wrdata stab_buf_{$tag}_op.txt v(vdd) v(by) v(bout)
  alter vbprobe acmag = 1
  alter ibprobe acmag = 0
  set previous = $curplot
  ac dec 20 1k 10g
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the voltage-injection sweep of case buf_{$tag} made no plot"
    quit 1
  end
  let vv = v(bout)
  let iv = i(vbprobe)
  set runv = $curplot
  alter vbprobe acmag = 0
  alter ibprobe acmag = 1
  ac dec 20 1k 10g
  strcmp same $curplot $runv
  if $same = 0
    echo "Error: the current-injection sweep of case buf_{$tag} made no plot"
    quit 1
  end
  wrdata stab_buf_{$tag}.txt {$runv}.vv {$runv}.iv v(bout) i(vbprobe)
  alter ibprobe acmag = 0
  let const.k = const.k + 1
end
echo "buffer swept"
.endc
.end
