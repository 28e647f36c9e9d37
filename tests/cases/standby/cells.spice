* Test netlist for the standby post script: fingers of MNX and MPX either way round,
* a Z-stage finger on the same gate, and a device of the same name in another cell
.subckt gamux_other a b vss
X1 nx gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends
.subckt gamux_ccii y x xs z cc ib vdd vss
X1 nx gn vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=1
X2 VSS GN NX VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X3 nz gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X4 px gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
X5 vdd gp px vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
X6 nx gn vss sky130_fd_pr__res_high_po_0p35 l=13.5
C1 x vss 1f
.ends
