v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ib}
C {opin.sym} -400 -370 0 0 {name=p2 lab=ib_gain}
C {opin.sym} -400 -340 0 0 {name=p3 lab=ib_buf}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MN0C L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=n_ref}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MN0 L=8 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l5 lab=n_ref}
C {lab_pin.sym} -20 420 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MN1C L=2 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=n_in}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 420 0 0 {name=MN1 L=8 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l13 lab=n_in}
C {lab_pin.sym} 180 420 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 220 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 420 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MP1 L=6 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=s_in}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=MP1C L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 90 0 1 {name=l21 lab=s_in}
C {lab_pin.sym} 180 120 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 220 150 0 1 {name=l23 lab=vbp}
C {lab_pin.sym} 220 120 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP2 L=6 W=48 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=s_gain}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 120 0 0 {name=MP2C L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l29 lab=s_gain}
C {lab_pin.sym} 380 120 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 420 150 0 1 {name=l31 lab=ib_gain}
C {lab_pin.sym} 420 120 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP3 L=6 W=72 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=s_buf}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 120 0 0 {name=MP3C L=1 W=36 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l37 lab=s_buf}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=vcp}
C {lab_pin.sym} 620 150 0 1 {name=l39 lab=ib_buf}
C {lab_pin.sym} 620 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP4 L=6 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 820 30 0 1 {name=l43 lab=s_loop}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 120 0 0 {name=MP4C L=1 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l45 lab=s_loop}
C {lab_pin.sym} 780 120 0 0 {name=l46 lab=vcp}
C {lab_pin.sym} 820 150 0 1 {name=l47 lab=vloop}
C {lab_pin.sym} 820 120 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 420 0 0 {name=MN4 L=2 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l49 lab=vloop}
C {lab_pin.sym} 780 420 0 0 {name=l50 lab=vloop}
C {lab_pin.sym} 820 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPB L=3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=vcp}
C {lab_pin.sym} 1020 30 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 420 0 0 {name=MN5 L=2 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l57 lab=vcp}
C {lab_pin.sym} 980 420 0 0 {name=l58 lab=vloop}
C {lab_pin.sym} 1020 450 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 420 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPK L=6 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1220 30 0 1 {name=l63 lab=kick}
C {lab_pin.sym} 1220 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 420 0 0 {name=MNK L=2 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l65 lab=kick}
C {lab_pin.sym} 1180 420 0 0 {name=l66 lab=vloop}
C {lab_pin.sym} 1220 450 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 420 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MS L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l69 lab=vcp}
C {lab_pin.sym} 1380 300 0 0 {name=l70 lab=kick}
C {lab_pin.sym} 1420 330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l72 lab=vss}
T {MN0, MN1 20/8 for 0.6% mismatch between
them. ib is their gate, one Vgs up: 1.07 V
at tt, 1.13 V at ss_cold. MN0C, MN1C 20/2
on vcn hold both drains at the same 0.4 to
0.6 V, so MN1 copies MN0 exactly.} -100 500 0 0 0.25 0.25 {}
T {MP1, MP2 48/6: 0.2 V of Vdsat, 0.7%
mismatch. Cascodes 24/1 at 0.12 V Vdsat
keep ib_gain within 0.1% of 10 uA from
0.6 to 2.0 V at 3.0 V. MP3 72/6 and MP3C
36/1 give the buffer 15 uA, for its
1.4 mA budget against 0.9 mA.} 150 -250 0 0 0.25 0.25 {}
T {Cascode bias loop: MP4 copies a quarter
(2.5 uA) into MN4, MN5 returns it through
the long diode MPB 1/3, which sets vcp
one Vdsat plus margin below the mirror
gate drop. With no current, vcp rises to
vdd and the loop stays off.} 780 -250 0 0 0.25 0.25 {}
T {Start-up: with vcn at vss the cascodes
are off, so ib rises until MSU 2/1 feeds
vcn and turns them on. Running, ib sits
0.4 to 0.6 V under vcn, so MSU is off. MN1C then
pulls vbp to vss, so MPK 2/6 lifts kick
and MS 1/1 pulls vcp down. Once MN4
conducts, MNK (1.25/2, 2.5 uA) holds kick
at 30 mV and the leg draws the 0.5 uA of
MPK.} 1180 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MP5 L=6 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1620 30 0 1 {name=l75 lab=vcn}
C {lab_pin.sym} 1620 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MNCB L=2 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l77 lab=vcn}
C {lab_pin.sym} 1580 300 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1620 330 0 1 {name=l79 lab=n_cas}
C {lab_pin.sym} 1620 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 420 0 0 {name=MNCR L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l81 lab=n_cas}
C {lab_pin.sym} 1580 420 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1620 450 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=MSU L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l85 lab=ib}
C {lab_pin.sym} 1780 300 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1820 330 0 1 {name=l87 lab=vcn}
C {lab_pin.sym} 1820 300 0 1 {name=l88 lab=vss}
T {Cascode line: MP5 12/6 gives 2.5 uA into
MNCB 5/2, MN0C at a quarter, stacked on
MNCR 1/8 in triode. vcn then sits a
cascode Vgs over 0.4 to 0.6 V, which
clears MN0's 0.2 to 0.3 V of Vdsat at
every corner.} 1580 -250 0 0 0.25 0.25 {}
