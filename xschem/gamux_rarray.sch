v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=x}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=z}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=gb}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=gb_b}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=gcd}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=gcd_b}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -200 0 0 0 {name=RDL1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -200 160 0 0 {name=RDL2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 130 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -200 190 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -220 160 0 0 {name=l6 lab=vss}
T {dummy unit} -260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RZ1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l7 lab=z}
C {lab_pin.sym} 0 30 0 1 {name=l8 lab=mid_z}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 160 0 0 {name=RZ2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l10 lab=mid_z}
C {lab_pin.sym} 0 190 0 1 {name=l11 lab=sw_z}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 330 0 0 {name=MZ L=0.5 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 300 0 1 {name=l13 lab=sw_z}
C {lab_pin.sym} 20 330 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 60 360 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 60 330 0 1 {name=l16 lab=well_z}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 480 0 0 {name=MZH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 450 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} 20 480 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 60 510 0 1 {name=l19 lab=well_z}
C {lab_pin.sym} 60 480 0 1 {name=l20 lab=well_z}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 620 0 0 {name=MZL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 590 0 1 {name=l21 lab=well_z}
C {lab_pin.sym} 20 620 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 60 650 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 60 620 0 1 {name=l24 lab=vss}
T {RZ} 30 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 0 0 0 {name=RA1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 -30 0 1 {name=l27 lab=x}
C {lab_pin.sym} 420 30 0 1 {name=l28 lab=mid_a}
C {lab_pin.sym} 400 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 420 160 0 0 {name=RA2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 420 130 0 1 {name=l30 lab=mid_a}
C {lab_pin.sym} 420 190 0 1 {name=l31 lab=sw_a}
C {lab_pin.sym} 400 160 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 330 0 0 {name=MA L=0.5 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 300 0 1 {name=l33 lab=sw_a}
C {lab_pin.sym} 440 330 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 480 360 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 480 330 0 1 {name=l36 lab=well_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 480 0 0 {name=MAH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 450 0 1 {name=l37 lab=vcm}
C {lab_pin.sym} 440 480 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 480 510 0 1 {name=l39 lab=well_a}
C {lab_pin.sym} 480 480 0 1 {name=l40 lab=well_a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 620 0 0 {name=MAL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 480 590 0 1 {name=l41 lab=well_a}
C {lab_pin.sym} 440 620 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 480 650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 480 620 0 1 {name=l44 lab=vss}
T {RA} 450 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 0 0 0 {name=RB1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -30 0 1 {name=l47 lab=x}
C {lab_pin.sym} 840 30 0 1 {name=l48 lab=mid_b}
C {lab_pin.sym} 820 0 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 160 0 0 {name=RB2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 130 0 1 {name=l50 lab=mid_b}
C {lab_pin.sym} 840 190 0 1 {name=l51 lab=sw_b}
C {lab_pin.sym} 820 160 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 330 0 0 {name=MB L=0.5 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 300 0 1 {name=l53 lab=sw_b}
C {lab_pin.sym} 860 330 0 0 {name=l54 lab=gb}
C {lab_pin.sym} 900 360 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 900 330 0 1 {name=l56 lab=well_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 480 0 0 {name=MBH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l57 lab=vcm}
C {lab_pin.sym} 860 480 0 0 {name=l58 lab=gb}
C {lab_pin.sym} 900 510 0 1 {name=l59 lab=well_b}
C {lab_pin.sym} 900 480 0 1 {name=l60 lab=well_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 620 0 0 {name=MBL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 590 0 1 {name=l61 lab=well_b}
C {lab_pin.sym} 860 620 0 0 {name=l62 lab=gb_b}
C {lab_pin.sym} 900 650 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 900 620 0 1 {name=l64 lab=vss}
T {RB} 870 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 0 0 0 {name=RC1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l67 lab=x}
C {lab_pin.sym} 1260 30 0 1 {name=l68 lab=mid_c}
C {lab_pin.sym} 1240 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1260 160 0 0 {name=RC2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 130 0 1 {name=l70 lab=mid_c}
C {lab_pin.sym} 1260 190 0 1 {name=l71 lab=sw_c}
C {lab_pin.sym} 1240 160 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 330 0 0 {name=MC L=0.5 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 300 0 1 {name=l73 lab=sw_c}
C {lab_pin.sym} 1280 330 0 0 {name=l74 lab=gcd}
C {lab_pin.sym} 1320 360 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 1320 330 0 1 {name=l76 lab=well_c}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 480 0 0 {name=MCH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 1280 480 0 0 {name=l78 lab=gcd}
C {lab_pin.sym} 1320 510 0 1 {name=l79 lab=well_c}
C {lab_pin.sym} 1320 480 0 1 {name=l80 lab=well_c}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 620 0 0 {name=MCL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l81 lab=well_c}
C {lab_pin.sym} 1280 620 0 0 {name=l82 lab=gcd_b}
C {lab_pin.sym} 1320 650 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1320 620 0 1 {name=l84 lab=vss}
T {RC} 1290 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 0 0 0 {name=RD1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l87 lab=x}
C {lab_pin.sym} 1680 30 0 1 {name=l88 lab=mid_d}
C {lab_pin.sym} 1660 0 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1680 160 0 0 {name=RD2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1680 130 0 1 {name=l90 lab=mid_d}
C {lab_pin.sym} 1680 190 0 1 {name=l91 lab=sw_d}
C {lab_pin.sym} 1660 160 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 330 0 0 {name=MD L=0.5 W=56 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 300 0 1 {name=l93 lab=sw_d}
C {lab_pin.sym} 1700 330 0 0 {name=l94 lab=gcd}
C {lab_pin.sym} 1740 360 0 1 {name=l95 lab=vcm}
C {lab_pin.sym} 1740 330 0 1 {name=l96 lab=well_d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 480 0 0 {name=MDH L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 450 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 1700 480 0 0 {name=l98 lab=gcd}
C {lab_pin.sym} 1740 510 0 1 {name=l99 lab=well_d}
C {lab_pin.sym} 1740 480 0 1 {name=l100 lab=well_d}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 620 0 0 {name=MDL L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1740 590 0 1 {name=l101 lab=well_d}
C {lab_pin.sym} 1700 620 0 0 {name=l102 lab=gcd_b}
C {lab_pin.sym} 1740 650 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1740 620 0 1 {name=l104 lab=vss}
T {RD} 1710 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 0 0 0 {name=RDR1
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2100 30 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2100 160 0 0 {name=RDR2
L=42.64
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 130 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2100 190 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2080 160 0 0 {name=l112 lab=vss}
T {dummy unit} 2040 240 0 0 0.25 0.25 {}
T {Each unit is two halves of l = 42.64 um,
2.85 um wide: 10.00 kohm at tt with
both heads (12.0 kohm at res high, 125 C).
Width for 0.5% 3-sigma on the ratio.} -260 -330 0 0 0.25 0.25 {}
T {Switch 56/0.5, 8 fingers: 83 ohm at ss_cold,
133 at ss_hot. Chord spread 1.7% from 30
to 120 uA with vcm moving under load, 22 fF
at the unit end when off. 44 um gave 2.05%.} 200 -330 0 0 0.25 0.25 {}
T {Body switches 1/0.5: they carry only
junction leakage. Well to vcm when on,
to vss when off, so the well never
forward-biases against sw_* or vcm.} 640 -330 0 0 0.25 0.25 {}
T {Isolated p-well per switch (switch, body
switch, tap) over deep n-well at vdd. The
well junctions carry no device here,
because Magic extracts none from the
layout; their capacitance comes with the
extracted netlist.} 1080 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CG model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l117 lab=z}
C {lab_pin.sym} 2600 30 0 1 {name=l118 lab=bot_g1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2580 160 0 0 {name=MG L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2600 130 0 1 {name=l119 lab=bot_g1}
C {lab_pin.sym} 2560 160 0 0 {name=l120 lab=gb_b}
C {lab_pin.sym} 2600 190 0 1 {name=l121 lab=vcm}
C {lab_pin.sym} 2600 160 0 1 {name=l122 lab=vss}
T {Gain-1 capacitor, CG's side (W = L) is the
value to retune: 23.5 um (about 1.1 pF), with
CG2, sets R_Z C_Z to R_X C_X at gain 1 on the
extracted core: 21.1 MHz at ss_hot and 3.6 V
against a ratio of 0.80 at ff, 3.0 V, 125 C (bench ac).
The layout script draws the same side. MG 14/0.5, two
fingers on one drain: 0.5 kohm at tt,
0.9 kohm at ss_hot, and about 7 fF on z
when off. Its source is vcm, so the
floating plate swings about vcm at gains
2 and 4 and never forward-biases.} 2500 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=CX4 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 1 {name=l123 lab=x}
C {lab_pin.sym} 2900 30 0 1 {name=l124 lab=bot_g4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 160 0 0 {name=MG4 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2900 130 0 1 {name=l125 lab=bot_g4}
C {lab_pin.sym} 2860 160 0 0 {name=l126 lab=gcd}
C {lab_pin.sym} 2900 190 0 1 {name=l127 lab=vcm}
C {lab_pin.sym} 2900 160 0 1 {name=l128 lab=vss}
T {Gain-4 capacitor at x, switched in by gcd.
With it R_X C_X equals R_Z C_Z at gain 4,
so the Z pole is cancelled by the zero of
the X current, as CG does at gain 1. At 23 um
it also lifts gain 4 where the X loop is slow
(125 C). Retune its side (W = L) with the
layout script's cap4_side. MG4 as MG.} 2800 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CG2 model=cap_mim_m3_1 W=15.25 L=15.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l129 lab=z}
C {lab_pin.sym} 3200 30 0 1 {name=l130 lab=bot_g2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 160 0 0 {name=MG2 L=0.5 W=14 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 130 0 1 {name=l131 lab=bot_g2}
C {lab_pin.sym} 3160 160 0 0 {name=l132 lab=gcd_b}
C {lab_pin.sym} 3200 190 0 1 {name=l133 lab=vcm}
C {lab_pin.sym} 3200 160 0 1 {name=l134 lab=vss}
T {Capacitor at z for gains 1 and 2, switched
by gcd_b. At 15.25 um it holds Y to Z at gain 2
within 0.78 dB up to 20 MHz (bench yz); CG
adds the rest at gain 1. Retune
with the layout script's cap2_side. MG2 as MG.} 3100 -330 0 0 0.25 0.25 {}
