* GAMUX channel

.subckt gamux_channel in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss

* Decoder and break-before-make interlock
xctrl sel0 sel1 gain0 gain1 on0 on1 on2 on3 on0_b on1_b on2_b on3_b gb gb_b gcd gcd_b vdd vss gamux_ctrl

* Input multiplexer
xmux in0 in1 in2 in3 ym on0 on1 on2 on3 on0_b on1_b on2_b on3_b vdd vss gamux_mux4

* Gain stage, X loop closed here
* Its compensation node needs nothing outside the cell and is left open.
xgain ym x x zg cc_gain ib_gain vdd vss gamux_ccii

* R_X and R_Z array
xarray x zg vcm gb gb_b gcd gcd_b vdd vss gamux_rarray

* Output buffer, Z copy tied to the output
* The MIM on its compensation node slows its X loop for the 2 pF load.
xbuffer zg out out out cc_buf ib_buf vdd vss gamux_ccii
xcc_buf cc_buf out sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1

* Bias distribution
xbias ib ib_gain ib_buf vdd vss gamux_bias

* Estimated wire loads between the blocks
cw_ym ym vss 25f
cw_x x vss 10f
cw_zg zg vss 20f
cw_out out vss 15f
cw_on0 on0 vss 15f
cw_on1 on1 vss 15f
cw_on2 on2 vss 15f
cw_on3 on3 vss 15f
cw_on0_b on0_b vss 15f
cw_on1_b on1_b vss 15f
cw_on2_b on2_b vss 15f
cw_on3_b on3_b vss 15f
cw_gb gb vss 20f
cw_gb_b gb_b vss 20f
cw_gcd gcd vss 20f
cw_gcd_b gcd_b vss 20f
cw_ib_gain ib_gain vss 20f
cw_ib_buf ib_buf vss 30f

.ends gamux_channel
