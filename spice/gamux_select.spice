* GAMUX decoder and multiplexer
* This is the body of a subcircuit: gamux_channel includes it, and so does the model's
* multiplexer deck. Its outer nets are in0 to in3, ym, sel0, sel1, gain0, gain1, gb, gb_b, gcd,
* gcd_b, vdd and vss.

* Decoder and break-before-make interlock
xctrl sel0 sel1 gain0 gain1 on0 on1 on2 on3 on0_b on1_b on2_b on3_b gb gb_b gcd gcd_b vdd vss gamux_ctrl

* Input multiplexer
xmux in0 in1 in2 in3 ym on0 on1 on2 on3 on0_b on1_b on2_b on3_b vdd vss gamux_mux4

* Estimated wire loads
cw_ym ym vss 25f
cw_on0 on0 vss 15f
cw_on1 on1 vss 15f
cw_on2 on2 vss 15f
cw_on3 on3 vss 15f
cw_on0_b on0_b vss 15f
cw_on1_b on1_b vss 15f
cw_on2_b on2_b vss 15f
cw_on3_b on3_b vss 15f
