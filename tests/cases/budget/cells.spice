* Cells for the offset budget tests
.subckt gamux_ccii y x xs z cc ib vdd vss
XMNI1 cc y tn vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
XMPI1 fn2 y tp tp sky130_fd_pr__pfet_g5v0d10v5 l=1 w=64 nf=4 mult=1 m=1
XRCP cc cpr vss sky130_fd_pr__res_high_po_0p35 l=2.7 mult=1 m=1
.ends gamux_ccii

.subckt gamux_rarray x z vcm gb gb_b gcd gcd_b vdd vss
XRZ1 mid_z z vss sky130_fd_pr__res_high_po_2p85 l=42.64 mult=1 m=1
XRZ2 sw_z mid_z vss sky130_fd_pr__res_high_po_2p85 l=42.64 mult=1 m=1
XMZ sw_z vdd vcm well_z sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=56 nf=8 mult=1 m=1
.ends gamux_rarray
