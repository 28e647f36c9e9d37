* gamux_ccii standby: idle supply current at 3.0, 3.3 and 3.6 V

* Cell supply on its own source, ib fed from a separate rail
vcell vdd 0 {vdd}
vbias vb 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 10

* Input at vcm through 1 kohm and 2 pF, x and z each into 10 kohm
vsource s0 0 {vdd/2}
rsource s0 y 1k
csource y 0 2p
iib vb ib 10u
xdut y x x z cc ib vdd 0 gamux_ccii
rx x vcm 10k
rz z vcm 10k

.control
set wr_singlescale
save v(vdd) i(vcell)

* Take the current at the corner's own supply first
tran 10n 2u
let current = -i(vcell)
wrdata standby_corner.txt v(vdd) current

* Step the supply and take the current at the end of an idle transient
foreach supply 3.0 3.3 3.6
  let half = $supply / 2
  alter vcell dc = $supply
  alter vbias dc = $supply
  alter vmid dc = $&half
  alter vsource dc = $&half
  tran 10n 2u
  let current = -i(vcell)
  wrdata standby_{$supply}.txt v(vdd) current
  echo "supply $supply done"
end
.endc
.end
