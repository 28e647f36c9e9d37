* GAMUX change: settling of a full-scale channel change at gain 1
.include spice/gamux_channel.spice
.include benches/lib/harness.sp
.include benches/lib/change.sp

.control
save s0 s1 out
set wr_singlescale
tran 0.1n 900n 0 0.1n
wrdata change.txt v(s0) v(s1) v(out)
.endc
.end
