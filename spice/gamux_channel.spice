* GAMUX channel

.include gamux_buffer.spice

.subckt gamux_channel in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss
.include gamux_select.spice
.include gamux_amp.spice
.ends gamux_channel
