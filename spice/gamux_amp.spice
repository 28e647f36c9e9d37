* GAMUX gain stage, array, buffer and bias
* This is the body of a subcircuit: gamux_channel includes it, and so do the model's block decks.
* Its outer nets are ym, out, vcm, gb, gb_b, gcd, gcd_b, ib, vdd and vss.

* Gain stage, X loop closed here
* Its compensation node needs nothing outside the cell and is left open.
xgain ym x x zg cc_gain ib_gain vdd vss gamux_ccii

* R_X and R_Z array
xarray x zg vcm gb gb_b gcd gcd_b vdd vss gamux_rarray

* Output buffer
xbuffer zg out ib_buf vdd vss gamux_buffer

* Bias distribution
xbias ib ib_gain ib_buf vdd vss gamux_bias

* Estimated wire loads
cw_x x vss 10f
cw_zg zg vss 20f
cw_out out vss 15f
cw_gb gb vss 20f
cw_gb_b gb_b vss 20f
cw_gcd gcd vss 20f
cw_gcd_b gcd_b vss 20f
cw_ib_gain ib_gain vss 20f
cw_ib_buf ib_buf vss 30f
