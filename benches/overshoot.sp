* GAMUX overshoot: gain-1 small steps at vcm and near the top of the window
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

* 20 mV steps up and down at vcm, then near the window's top (vcm + 1.1 V), with 1 ns edges.
* The move to the top is held 200 ns, which brings its slow residue under 0.05 mV. The time
* step of 0.25 ns reads the peak 0.06 % of the step higher than 0.1 ns does.
* The load is 2 pF alone (load_r 1T), the lightest of the specification's loads.
.param mid={vdd/2}
.param load_r=1T
vsupply vdd 0 {vdd}
vsource0 s0 0 pwl(0 {mid-0.01} 50n {mid-0.01} 51n {mid+0.01} 200n {mid+0.01} 201n {mid-0.01}
+ 350n {mid-0.01} 351n {mid+1.08} 550n {mid+1.08} 551n {mid+1.10} 700n {mid+1.10} 701n {mid+1.08}
+ 850n {mid+1.08})
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 0
vgain1 d_gain1 0 0
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness load_r={load_r}

.control
save out
set wr_singlescale
tran 0.25n 850n 0 0.25n
wrdata overshoot.txt v(out)
.endc
.end
