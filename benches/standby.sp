* GAMUX standby: the gain conveyor's X-stage standby current and the conveyor's idle supply current
.include spice/gamux_channel.spice
.include benches/lib/harness.sp

* Whole channel at gain 2, channel 0 selected, its source at vcm; the post script takes the
* drain current of the gain conveyor's X-stage mains (gate gn or gp) from this circuit
vsupply vdd 0 {vdd}
vsource0 s0 0 {vdd/2}
vsource1 s1 0 {vdd/2}
vsource2 s2 0 {vdd/2}
vsource3 s3 0 {vdd/2}
vsel0 d_sel0 0 0
vsel1 d_sel1 0 0
vgain0 d_gain0 0 {vdd}
vgain1 d_gain1 0 0
xbench s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd 0 gamux_harness

* The conveyor alone on its own supply source, for its whole idle current: input at vcm
* through 1 kohm and 2 pF, x and z each into 10 kohm, 10 uA into ib from a separate rail
vcell vdd_cell 0 {vdd}
vbias vb 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm_cell 10
vsource s_cell 0 {vdd/2}
rsource s_cell y 1k
csource y 0 2p
iib vb ib 10u
xcell y x x z cc ib vdd_cell 0 gamux_ccii
rx x vcm_cell 10k
rz z vcm_cell 10k

* Every device's terminal currents, so that the post script can sum the mains' fingers of
* either view by their connections
.option savecurrents

.control
set filetype = ascii

* Operating point at the corner's own supply, then at 3.0, 3.3 and 3.6 V; a point that made
* no plot ends the deck
set previous = $curplot
op
strcmp same $curplot $previous
if $same = 0
  echo "Error: the operating point at the corner's supply made no plot"
  quit 1
end
write standby_corner.op
foreach supply 3.0 3.3 3.6
  alterparam vdd = $supply
  reset
  set previous = $curplot
  op
  strcmp same $curplot $previous
  if $same = 0
    echo "Error: the operating point at $supply V made no plot"
    quit 1
  end
  write standby_{$supply}.op
end
.endc
.end
