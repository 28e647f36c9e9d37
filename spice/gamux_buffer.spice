* GAMUX output buffer

* Side of the buffer's compensation MIM, also used by the stab bench's open-loop copy
.param buffer_cc_side = 16.5

* Conveyor with its Z copy tied to the output
* The MIM on its compensation node slows its X loop for the 2 pF load; at 16.5 um it holds
* the gain-1 overshoot into 2 pF alone under 10% at 3.0 V and -40 C, and a larger one costs
* the gain-1 bandwidth at ss and 125 C.
.subckt gamux_buffer zg out ib_buf vdd vss
xconveyor zg out out out cc ib_buf vdd vss gamux_ccii
xcc cc out sky130_fd_pr__cap_mim_m3_1 W={buffer_cc_side} L={buffer_cc_side} MF=1 m=1
.ends gamux_buffer
