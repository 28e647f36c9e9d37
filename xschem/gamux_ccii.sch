v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference from ib} -60 -140 0 0 0.4 0.4 {}
T {Class-AB replica stacks} 500 -140 0 0 0.4 0.4 {}
T {Cascode bias} 1060 -140 0 0 0.4 0.4 {}
T {Input pairs} 1620 -140 0 0 0.4 0.4 {}
T {Summing stage} 2180 -140 0 0 0.4 0.4 {}
T {Floating class-AB control} 2740 -140 0 0 0.4 0.4 {}
T {X stage and compensation} 3300 -140 0 0 0.4 0.4 {}
T {Z copy} 3860 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB0 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MB0 W/L 4/2 nf 1} -130 50 0 0 0.25 0.25 {}
T {ib diode at 10 uA, 1.09 to 1.16 V over corners} -130 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 260 0 0 {name=MBVP L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l8 lab=vss}
T {MBVP W/L 4/2 nf 1} -130 310 0 0 0.25 0.25 {}
T {1:1 from ib into the PMOS reference} -130 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MPBVP L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 20 490 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 20 520 0 1 {name=l12 lab=vdd}
T {MPBVP W/L 16/2 nf 2} -130 570 0 0 0.25 0.25 {}
T {PMOS reference diode, 10 uA} -130 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MNBS L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 750 0 1 {name=l14 lab=vbps}
C {lab_pin.sym} 20 810 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l16 lab=vss}
T {MNBS W/L 4/2 nf 1} -130 830 0 0 0.25 0.25 {}
T {1:1 from ib into the summing reference} -130 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MPBS L=4 W=14.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l17 lab=vbps}
C {lab_pin.sym} 20 1010 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l19 lab=vbps}
C {lab_pin.sym} 20 1040 0 1 {name=l20 lab=vdd}
T {MPBS W/L 14.7/4 nf 1} -130 1090 0 0 0.25 0.25 {}
T {summing reference, long L keeps gm/I low} -130 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MNBPA L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 20 1270 0 1 {name=l22 lab=vbpa}
C {lab_pin.sym} 20 1330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l24 lab=vss}
T {MNBPA W/L 4/2 nf 1} -130 1350 0 0 0.25 0.25 {}
T {10 uA through the PMOS replica stack} -130 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=MNBCP L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 20 1530 0 1 {name=l26 lab=vcp}
C {lab_pin.sym} 20 1590 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l28 lab=vss}
T {MNBCP W/L 4/2 nf 1} -130 1610 0 0 0.25 0.25 {}
T {10 uA through the PMOS cascode bias} -130 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1820 0 0 {name=MNBCS L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 20 1790 0 1 {name=l30 lab=vcasp}
C {lab_pin.sym} 20 1850 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l32 lab=vss}
T {MNBCS W/L 2/2 nf 1} -130 1870 0 0 0.25 0.25 {}
T {5 uA through the summing cascode bias} -130 1892 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 0 0 0 {name=MPBNA L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 580 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 580 30 0 1 {name=l35 lab=vbna}
C {lab_pin.sym} 580 0 0 1 {name=l36 lab=vdd}
T {MPBNA W/L 16/2 nf 2} 430 50 0 0 0.25 0.25 {}
T {10 uA through the NMOS replica stack} 430 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 260 0 0 {name=MNR2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 260 0 0 {name=l37 lab=vbna}
C {lab_pin.sym} 580 230 0 1 {name=l38 lab=vbna}
C {lab_pin.sym} 580 290 0 1 {name=l39 lab=nr}
C {lab_pin.sym} 580 260 0 1 {name=l40 lab=nr}
T {MNR2 W/L 4/1 nf 1} 430 310 0 0 0.25 0.25 {}
T {replica of MNF at its 10 uA share} 430 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 520 0 0 {name=MNRC L=1 W=5.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 520 0 0 {name=l41 lab=vcn}
C {lab_pin.sym} 580 490 0 1 {name=l42 lab=nr}
C {lab_pin.sym} 580 550 0 1 {name=l43 lab=nrc}
C {lab_pin.sym} 580 520 0 1 {name=l44 lab=vss}
T {MNRC W/L 5.6/1 nf 1} 430 570 0 0 0.25 0.25 {}
T {MNXC replica, gives MNR1 the stack Vds} 430 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 780 0 0 {name=MNR1 L=0.5 W=2.1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 780 0 0 {name=l45 lab=nr}
C {lab_pin.sym} 580 750 0 1 {name=l46 lab=nrc}
C {lab_pin.sym} 580 810 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 780 0 1 {name=l48 lab=vss}
T {MNR1 W/L 2.1/0.5 nf 1} 430 830 0 0 0.25 0.25 {}
T {MNX replica, 10 uA sets 43 uA standby} 430 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1040 0 0 {name=MPR1 L=0.5 W=8.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1040 0 0 {name=l49 lab=pr}
C {lab_pin.sym} 580 1010 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 580 1070 0 1 {name=l51 lab=prc}
C {lab_pin.sym} 580 1040 0 1 {name=l52 lab=vdd}
T {MPR1 W/L 8.4/0.5 nf 2} 430 1090 0 0 0.25 0.25 {}
T {MPX replica, 10 uA sets 43 uA standby} 430 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1300 0 0 {name=MPRC L=1 W=18.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1300 0 0 {name=l53 lab=vcp}
C {lab_pin.sym} 580 1270 0 1 {name=l54 lab=prc}
C {lab_pin.sym} 580 1330 0 1 {name=l55 lab=pr}
C {lab_pin.sym} 580 1300 0 1 {name=l56 lab=vdd}
T {MPRC W/L 18.7/1 nf 1} 430 1350 0 0 0.25 0.25 {}
T {MPXC replica, gives MPR1 the stack Vds} 430 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1560 0 0 {name=MPR2 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1560 0 0 {name=l57 lab=vbpa}
C {lab_pin.sym} 580 1530 0 1 {name=l58 lab=pr}
C {lab_pin.sym} 580 1590 0 1 {name=l59 lab=vbpa}
C {lab_pin.sym} 580 1560 0 1 {name=l60 lab=pr}
T {MPR2 W/L 12/1 nf 2} 430 1610 0 0 0.25 0.25 {}
T {replica of MPF at its 10 uA share} 430 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 0 0 0 {name=MPBCN L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 1140 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1140 30 0 1 {name=l63 lab=vcn}
C {lab_pin.sym} 1140 0 0 1 {name=l64 lab=vdd}
T {MPBCN W/L 16/2 nf 2} 990 50 0 0 0.25 0.25 {}
T {10 uA through the NMOS cascode bias} 990 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 260 0 0 {name=MNCNT L=1 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 260 0 0 {name=l65 lab=vcn}
C {lab_pin.sym} 1140 230 0 1 {name=l66 lab=vcn}
C {lab_pin.sym} 1140 290 0 1 {name=l67 lab=cna}
C {lab_pin.sym} 1140 260 0 1 {name=l68 lab=vss}
T {MNCNT W/L 2.4/1 nf 1} 990 310 0 0 0.25 0.25 {}
T {MNXC replica at its 100 uA density} 990 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 520 0 0 {name=MNCNB L=0.7 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 520 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 1140 490 0 1 {name=l70 lab=cna}
C {lab_pin.sym} 1140 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1140 520 0 1 {name=l72 lab=vss}
T {MNCNB W/L 0.5/0.7 nf 1} 990 570 0 0 0.25 0.25 {}
T {triode device, sets MNX Vds near 0.35 V} 990 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 780 0 0 {name=MPCPB L=0.5 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 780 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 1140 750 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1140 810 0 1 {name=l75 lab=cpa}
C {lab_pin.sym} 1140 780 0 1 {name=l76 lab=vdd}
T {MPCPB W/L 1.2/0.5 nf 1} 990 830 0 0 0.25 0.25 {}
T {triode device, sets MPX Vds near 0.3 V} 990 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1040 0 0 {name=MPCPT L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1040 0 0 {name=l77 lab=vcp}
C {lab_pin.sym} 1140 1010 0 1 {name=l78 lab=cpa}
C {lab_pin.sym} 1140 1070 0 1 {name=l79 lab=vcp}
C {lab_pin.sym} 1140 1040 0 1 {name=l80 lab=vdd}
T {MPCPT W/L 8/1 nf 1} 990 1090 0 0 0.25 0.25 {}
T {MPXC replica at its 100 uA density} 990 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 1300 0 0 {name=MPCS L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1300 0 0 {name=l81 lab=vcasp}
C {lab_pin.sym} 1140 1270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1140 1330 0 1 {name=l83 lab=vcasp}
C {lab_pin.sym} 1140 1300 0 1 {name=l84 lab=vdd}
T {MPCS W/L 2/4 nf 1} 990 1350 0 0 0.25 0.25 {}
T {long diode, MPS1 and MPS2 get 0.55 V} 990 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 0 0 0 {name=MPTL L=2 W=4.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1700 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l87 lab=tp}
C {lab_pin.sym} 1700 0 0 1 {name=l88 lab=vdd}
T {MPTL W/L 4.8/2 nf 1} 1550 50 0 0 0.25 0.25 {}
T {3 uA tail, short for input range} 1550 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 260 0 0 {name=MPI1 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 260 0 0 {name=l89 lab=y}
C {lab_pin.sym} 1700 230 0 1 {name=l90 lab=tp}
C {lab_pin.sym} 1700 290 0 1 {name=l91 lab=fn2}
C {lab_pin.sym} 1700 260 0 1 {name=l92 lab=tp}
T {MPI1 W/L 24/1 nf 4} 1550 310 0 0 0.25 0.25 {}
T {weak inversion, gm1 and CCP CCN set GBW} 1550 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 520 0 0 {name=MPI2 L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 520 0 0 {name=l93 lab=xs}
C {lab_pin.sym} 1700 490 0 1 {name=l94 lab=tp}
C {lab_pin.sym} 1700 550 0 1 {name=l95 lab=fn1}
C {lab_pin.sym} 1700 520 0 1 {name=l96 lab=tp}
T {MPI2 W/L 24/1 nf 4} 1550 570 0 0 0.25 0.25 {}
T {matched to MPI1, 3.5 mV offset sigma} 1550 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 780 0 0 {name=MNI1 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 780 0 0 {name=l97 lab=y}
C {lab_pin.sym} 1700 750 0 1 {name=l98 lab=fp2}
C {lab_pin.sym} 1700 810 0 1 {name=l99 lab=tn}
C {lab_pin.sym} 1700 780 0 1 {name=l100 lab=vss}
T {MNI1 W/L 12/1 nf 2} 1550 830 0 0 0.25 0.25 {}
T {weak inversion, gm1 and CCP CCN set GBW} 1550 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1040 0 0 {name=MNI2 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1040 0 0 {name=l101 lab=xs}
C {lab_pin.sym} 1700 1010 0 1 {name=l102 lab=fp1}
C {lab_pin.sym} 1700 1070 0 1 {name=l103 lab=tn}
C {lab_pin.sym} 1700 1040 0 1 {name=l104 lab=vss}
T {MNI2 W/L 12/1 nf 2} 1550 1090 0 0 0.25 0.25 {}
T {matched to MNI1, 3.3 mV offset sigma} 1550 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1300 0 0 {name=MNTL L=2 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1660 1300 0 0 {name=l105 lab=ib}
C {lab_pin.sym} 1700 1270 0 1 {name=l106 lab=tn}
C {lab_pin.sym} 1700 1330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1700 1300 0 1 {name=l108 lab=vss}
T {MNTL W/L 1.2/2 nf 1} 1550 1350 0 0 0.25 0.25 {}
T {3 uA tail, short for input range} 1550 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 0 0 0 {name=MPS1 L=4 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l109 lab=vbps}
C {lab_pin.sym} 2260 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2260 30 0 1 {name=l111 lab=fp1}
C {lab_pin.sym} 2260 0 0 1 {name=l112 lab=vdd}
T {MPS1 W/L 32/4 nf 2} 2110 50 0 0 0.25 0.25 {}
T {21.5 uA, long L against offset} 2110 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 260 0 0 {name=MPS2 L=4 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 260 0 0 {name=l113 lab=vbps}
C {lab_pin.sym} 2260 230 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2260 290 0 1 {name=l115 lab=fp2}
C {lab_pin.sym} 2260 260 0 1 {name=l116 lab=vdd}
T {MPS2 W/L 32/4 nf 2} 2110 310 0 0 0.25 0.25 {}
T {matched to MPS1} 2110 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 520 0 0 {name=MPC1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 520 0 0 {name=l117 lab=vcasp}
C {lab_pin.sym} 2260 490 0 1 {name=l118 lab=fp1}
C {lab_pin.sym} 2260 550 0 1 {name=l119 lab=gpl}
C {lab_pin.sym} 2260 520 0 1 {name=l120 lab=vdd}
T {MPC1 W/L 20/0.5 nf 2} 2110 570 0 0 0.25 0.25 {}
T {summing cascode, 20 uA} 2110 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 780 0 0 {name=MPC2 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 780 0 0 {name=l121 lab=vcasp}
C {lab_pin.sym} 2260 750 0 1 {name=l122 lab=fp2}
C {lab_pin.sym} 2260 810 0 1 {name=l123 lab=gp}
C {lab_pin.sym} 2260 780 0 1 {name=l124 lab=vdd}
T {MPC2 W/L 20/0.5 nf 2} 2110 830 0 0 0.25 0.25 {}
T {summing cascode, 20 uA} 2110 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 1040 0 0 {name=MNC1 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1040 0 0 {name=l125 lab=vcn}
C {lab_pin.sym} 2260 1010 0 1 {name=l126 lab=ml}
C {lab_pin.sym} 2260 1070 0 1 {name=l127 lab=fn1}
C {lab_pin.sym} 2260 1040 0 1 {name=l128 lab=vss}
T {MNC1 W/L 5/0.5 nf 1} 2110 1090 0 0 0.25 0.25 {}
T {summing cascode, 20 uA} 2110 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 1300 0 0 {name=MNC2 L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1300 0 0 {name=l129 lab=vcn}
C {lab_pin.sym} 2260 1270 0 1 {name=l130 lab=gn}
C {lab_pin.sym} 2260 1330 0 1 {name=l131 lab=fn2}
C {lab_pin.sym} 2260 1300 0 1 {name=l132 lab=vss}
T {MNC2 W/L 5/0.5 nf 1} 2110 1350 0 0 0.25 0.25 {}
T {summing cascode, 20 uA} 2110 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 1560 0 0 {name=MNS1 L=3 W=13.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1560 0 0 {name=l133 lab=ml}
C {lab_pin.sym} 2260 1530 0 1 {name=l134 lab=fn1}
C {lab_pin.sym} 2260 1590 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2260 1560 0 1 {name=l136 lab=vss}
T {MNS1 W/L 13.5/3 nf 2} 2110 1610 0 0 0.25 0.25 {}
T {mirror, long L against offset} 2110 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 1820 0 0 {name=MNS2 L=3 W=13.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1820 0 0 {name=l137 lab=ml}
C {lab_pin.sym} 2260 1790 0 1 {name=l138 lab=fn2}
C {lab_pin.sym} 2260 1850 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2260 1820 0 1 {name=l140 lab=vss}
T {MNS2 W/L 13.5/3 nf 2} 2110 1870 0 0 0.25 0.25 {}
T {matched to MNS1} 2110 1892 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MPF2 L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l141 lab=vbpa}
C {lab_pin.sym} 2820 -30 0 1 {name=l142 lab=gpl}
C {lab_pin.sym} 2820 30 0 1 {name=l143 lab=ml}
C {lab_pin.sym} 2820 0 0 1 {name=l144 lab=gpl}
T {MPF2 W/L 12/1 nf 2} 2670 50 0 0 0.25 0.25 {}
T {left-branch copy of MPF} 2670 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 260 0 0 {name=MNF2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 260 0 0 {name=l145 lab=vbna}
C {lab_pin.sym} 2820 230 0 1 {name=l146 lab=gpl}
C {lab_pin.sym} 2820 290 0 1 {name=l147 lab=ml}
C {lab_pin.sym} 2820 260 0 1 {name=l148 lab=ml}
T {MNF2 W/L 4/1 nf 1} 2670 310 0 0 0.25 0.25 {}
T {left-branch copy of MNF, isolated p-well} 2670 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 520 0 0 {name=MPF L=1 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 520 0 0 {name=l149 lab=vbpa}
C {lab_pin.sym} 2820 490 0 1 {name=l150 lab=gp}
C {lab_pin.sym} 2820 550 0 1 {name=l151 lab=gn}
C {lab_pin.sym} 2820 520 0 1 {name=l152 lab=gp}
T {MPF W/L 12/1 nf 2} 2670 570 0 0 0.25 0.25 {}
T {floating class-AB PMOS, 10 uA, ov 0.15 V at ss_cold} 2670 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 780 0 0 {name=MNF L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2780 780 0 0 {name=l153 lab=vbna}
C {lab_pin.sym} 2820 750 0 1 {name=l154 lab=gp}
C {lab_pin.sym} 2820 810 0 1 {name=l155 lab=gn}
C {lab_pin.sym} 2820 780 0 1 {name=l156 lab=gn}
T {MNF W/L 4/1 nf 1} 2670 830 0 0 0.25 0.25 {}
T {floating class-AB NMOS, 10 uA, isolated p-well} 2670 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 0 0 0 {name=MPX L=0.5 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 0 0 0 {name=l157 lab=gp}
C {lab_pin.sym} 3380 -30 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3380 30 0 1 {name=l159 lab=px}
C {lab_pin.sym} 3380 0 0 1 {name=l160 lab=vdd}
T {MPX W/L 36/0.5 nf 4} 3230 50 0 0 0.25 0.25 {}
T {43 uA standby, ov 0.1 V at the cold corners} 3230 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 260 0 0 {name=MPXC L=1 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 260 0 0 {name=l161 lab=vcp}
C {lab_pin.sym} 3380 230 0 1 {name=l162 lab=px}
C {lab_pin.sym} 3380 290 0 1 {name=l163 lab=x}
C {lab_pin.sym} 3380 260 0 1 {name=l164 lab=vdd}
T {MPXC W/L 80/1 nf 4} 3230 310 0 0 0.25 0.25 {}
T {L=1 keeps Z output resistance high} 3230 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 520 0 0 {name=MNXC L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 520 0 0 {name=l165 lab=vcn}
C {lab_pin.sym} 3380 490 0 1 {name=l166 lab=x}
C {lab_pin.sym} 3380 550 0 1 {name=l167 lab=nx}
C {lab_pin.sym} 3380 520 0 1 {name=l168 lab=vss}
T {MNXC W/L 24/1 nf 4} 3230 570 0 0 0.25 0.25 {}
T {L=1 keeps Z output resistance high} 3230 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 780 0 0 {name=MNX L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3340 780 0 0 {name=l169 lab=gn}
C {lab_pin.sym} 3380 750 0 1 {name=l170 lab=nx}
C {lab_pin.sym} 3380 810 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3380 780 0 1 {name=l172 lab=vss}
T {MNX W/L 9/0.5 nf 2} 3230 830 0 0 0.25 0.25 {}
T {43 uA standby, ov 0.1 V at the cold corners} 3230 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 0 0 0 {name=MPZ L=0.5 W=36 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 0 0 0 {name=l173 lab=gp}
C {lab_pin.sym} 3940 -30 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 3940 30 0 1 {name=l175 lab=pz}
C {lab_pin.sym} 3940 0 0 1 {name=l176 lab=vdd}
T {MPZ W/L 36/0.5 nf 4} 3790 50 0 0 0.25 0.25 {}
T {identical to MPX} 3790 72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3920 260 0 0 {name=MPZC L=1 W=80 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 260 0 0 {name=l177 lab=vcp}
C {lab_pin.sym} 3940 230 0 1 {name=l178 lab=pz}
C {lab_pin.sym} 3940 290 0 1 {name=l179 lab=z}
C {lab_pin.sym} 3940 260 0 1 {name=l180 lab=vdd}
T {MPZC W/L 80/1 nf 4} 3790 310 0 0 0.25 0.25 {}
T {identical to MPXC} 3790 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 520 0 0 {name=MNZC L=1 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 520 0 0 {name=l181 lab=vcn}
C {lab_pin.sym} 3940 490 0 1 {name=l182 lab=z}
C {lab_pin.sym} 3940 550 0 1 {name=l183 lab=nz}
C {lab_pin.sym} 3940 520 0 1 {name=l184 lab=vss}
T {MNZC W/L 24/1 nf 4} 3790 570 0 0 0.25 0.25 {}
T {identical to MNXC} 3790 592 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 780 0 0 {name=MNZ L=0.5 W=9 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3900 780 0 0 {name=l185 lab=gn}
C {lab_pin.sym} 3940 750 0 1 {name=l186 lab=nz}
C {lab_pin.sym} 3940 810 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3940 780 0 1 {name=l188 lab=vss}
T {MNZ W/L 9/0.5 nf 2} 3790 830 0 0 0.25 0.25 {}
T {identical to MNX} 3790 852 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 1040 0 0 {name=CCP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 1010 0 1 {name=l189 lab=x}
C {lab_pin.sym} 3360 1070 0 1 {name=l190 lab=cpr}
T {CCP MIM 8 x 8 um} 3230 1090 0 0 0.25 0.25 {}
T {130 fF, cascode compensation into FP2} 3230 1112 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 1300 0 0 {name=CCN model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 1270 0 1 {name=l191 lab=x}
C {lab_pin.sym} 3360 1330 0 1 {name=l192 lab=cnr}
T {CCN MIM 8 x 8 um} 3230 1350 0 0 0.25 0.25 {}
T {130 fF, cascode compensation into FN2} 3230 1372 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3360 1560 0 0 {name=RCP L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 1530 0 1 {name=l193 lab=cpr}
C {lab_pin.sym} 3360 1590 0 1 {name=l194 lab=fp2}
C {lab_pin.sym} 3340 1560 0 0 {name=l195 lab=vss}
T {RCP res_high_po_0p35 L 4.6 um} 3230 1610 0 0 0.25 0.25 {}
T {5 kohm, lead zero for the 2 pF buffer load} 3230 1632 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3360 1820 0 0 {name=RCN L=4.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3360 1790 0 1 {name=l196 lab=cnr}
C {lab_pin.sym} 3360 1850 0 1 {name=l197 lab=fn2}
C {lab_pin.sym} 3340 1820 0 0 {name=l198 lab=vss}
T {RCN res_high_po_0p35 L 4.6 um} 3230 1870 0 0 0.25 0.25 {}
T {5 kohm, lead zero for the 2 pF buffer load} 3230 1892 0 0 0.2 0.2 {}
C {capa.sym} 2800 1820 0 0 {name=CWGP m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 1790 0 1 {name=l205 lab=gp}
C {lab_pin.sym} 2800 1850 0 1 {name=l206 lab=vss}
T {CWGP 10f} 2670 1870 0 0 0.25 0.25 {}
T {estimated wire load, gp runs to both stacks} 2670 1892 0 0 0.2 0.2 {}
C {capa.sym} 2800 2080 0 0 {name=CWGN m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 2800 2050 0 1 {name=l207 lab=gn}
C {lab_pin.sym} 2800 2110 0 1 {name=l208 lab=vss}
T {CWGN 10f} 2670 2130 0 0 0.25 0.25 {}
T {estimated wire load, gn runs to both stacks} 2670 2152 0 0 0.2 0.2 {}
C {ipin.sym} -700 0 0 0 {name=p209 lab=y}
C {opin.sym} -700 40 0 0 {name=p210 lab=x}
C {ipin.sym} -700 80 0 0 {name=p211 lab=xs}
C {opin.sym} -700 120 0 0 {name=p212 lab=z}
C {iopin.sym} -700 160 0 0 {name=p213 lab=ib}
C {iopin.sym} -700 200 0 0 {name=p214 lab=vdd}
C {iopin.sym} -700 240 0 0 {name=p215 lab=vss}
