* GAMUX channel harness

* Ports s0..s3 are the ideal sources ahead of the input networks and d_* the ideal
* control drives; the deck sets both. vdd is the supply node. load_r is the ADC input's
* resistance; a deck takes 1T for the 2 pF alone (1 pA per volt, no load at all).
.subckt gamux_harness s0 s1 s2 s3 d_sel0 d_sel1 d_gain0 d_gain1 out vdd vss load_r=10k

* Input source networks
rsource0 s0 in0 1k
csource0 in0 vss 2p
rsource1 s1 in1 1k
csource1 in1 vss 2p
rsource2 s2 in2 1k
csource2 in2 vss 2p
rsource3 s3 in3 1k
csource3 in3 vss 2p

* Control pin drives
rdrive_sel0 d_sel0 sel0 1k
rdrive_sel1 d_sel1 sel1 1k
rdrive_gain0 d_gain0 gain0 1k
rdrive_gain1 d_gain1 gain1 1k

* Mid-rail reference through 10 ohm, with a probe for its current
vreference reference vss {vdd/2}
vvcm_probe reference vcm_source 0
rreference vcm_source vcm 10

* Bias reference, 10 uA into the pin
ireference vss ib 10u

* Load of an ADC input
rload out vcm {load_r}
cload out vcm 2p

xdut in0 in1 in2 in3 out sel0 sel1 gain0 gain1 vcm ib vdd vss gamux_channel

.ends gamux_harness
