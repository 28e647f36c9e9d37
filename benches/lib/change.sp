* Full-scale channel change at gain 1
* in0 sits at vcm - 1.2 V and in1 at vcm + 1.2 V. sel0 rises at 100 ns and falls at 500 ns,
* so out steps up by 2.4 V and back. The deck that includes this names the supply vsupply
* and runs the transient to 900 ns.

.param change_up=100n change_down=500n change_end=900n
vsupply vdd 0 {vdd}
vsource0 s0 0 {vdd/2 - 1.2}
vsource1 s1 0 {vdd/2 + 1.2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 pwl(0 0 {change_up} 0 {change_up + 2n} {vdd} {change_down} {vdd} {change_down + 2n} 0)
vsel1 d_sel1 0 0
vgain0 d_gain0 0 0
vgain1 d_gain1 0 0
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness
