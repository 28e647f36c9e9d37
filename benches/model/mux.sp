* GAMUX model block: multiplexer on-resistance and capacitances

* Decoder and multiplexer as the channel wires them
.subckt gamux_select_block in0 in1 in2 in3 ym sel0 sel1 gain0 gain1 vdd vss
.include "$ROOT/spice/gamux_select.spice"
.ends gamux_select_block

* Supply and control pins through 1 kohm, channel 0 selected
vsupply vdd 0 {vdd}
vreference mid 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain d_gain 0 0
rsel0 d_sel0 sel0 1k
rsel1 d_sel1 sel1 1k
rgain0 d_gain gain0 1k
rgain1 d_gain gain1 1k

* On-resistance: 20 uA forced into in0, ym held at mid-rail
xselect_r rin0 rin1 rin2 rin3 rym sel0 sel1 gain0 gain1 vdd 0 gamux_select_block
iforce 0 rin0 20u
rr1 rin1 mid 1k
rr2 rin2 mid 1k
rr3 rin3 mid 1k
vlevel rym 0 {vdd/2}

* Selected pin admittance: in0 probed, ym held
xselect_a ain0 ain1 ain2 ain3 aym sel0 sel1 gain0 gain1 vdd 0 gamux_select_block
vprobe_on ain0 0 dc {vdd/2} ac 1
ra1 ain1 mid 1k
ra2 ain2 mid 1k
ra3 ain3 mid 1k
vhold_a aym mid 0

* Unselected pin admittance: in1 probed, ym held
xselect_b bin0 bin1 bin2 bin3 bym sel0 sel1 gain0 gain1 vdd 0 gamux_select_block
rb0 bin0 mid 1k
vprobe_off bin1 0 dc {vdd/2} ac 1
rb2 bin2 mid 1k
rb3 bin3 mid 1k
vhold_b bym mid 0

* ym admittance with its wiring: inputs held, ym probed
xselect_c mid mid mid mid cym sel0 sel1 gain0 gain1 vdd 0 gamux_select_block
vprobe_ym cym 0 dc {vdd/2} ac 1

.control
save rin0 rym vprobe_on#branch vprobe_off#branch vprobe_ym#branch
set wr_singlescale
op
let ron_ohm = (v(rin0) - v(rym)) / 20u
print ron_ohm
ac lin 11 5meg 15meg
let y_on = -i(vprobe_on)
let y_off = -i(vprobe_off)
let y_ym = -i(vprobe_ym)
wrdata mux_ac.txt y_on y_off y_ym
.endc
.end
